* setup, hold and CLK to MATCH: input stage, clock gate, phases and two drawn words
.include ../../spice/input_stage.sp
.include ../../spice/match_timing.sp
.include ../../spice/tcam_word.sp
.include ../../spice/tcam_digit.sp

.param vdd=1.8
.option trtol=2

* SUPPLIES
* Bench drivers and flag loads sit on VDRV, so VDD carries the macro's blocks alone.
vdd VDD 0 {vdd}
vss VSS 0 0
vdrv VDRV 0 {vdd}

* POWER SWITCHES, ON
xheader VDD VDD VDD VDDP VSS power_header
xfooter VDD VSSA VDD VSS power_footer

* ALWAYS-ON CLOCK GATE, AS IN THE MACRO
* WEAK_ON is held high, as the sequencer holds it while awake.
xclock_awake CLK VDD VSS VSS VDD VDD clk_awake sky130_fd_sc_hd__and2_1
xclock_gate clk_awake READY VSS VSS VDD VDD CLK_CORE sky130_fd_sc_hd__dlclkp_2

* INPUT STAGE AND PHASES
xinput SE WE KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 ADDR0 ADDR1 ADDR2 ADDR3 WDATA0 WDATA1 WDATA2
+ WDATA3 WDATA4 WDATA5 WDATA6 WDATA7 WCARE0 WCARE1 WCARE2 WCARE3 WCARE4 WCARE5 WCARE6 WCARE7 READY
+ CLAMP LATCH_N SEL WEL RDYL KEYL0 KEYL1 KEYL2 KEYL3 KEYL4 KEYL5 KEYL6 KEYL7 KEYN0 KEYN1 KEYN2 KEYN3
+ KEYN4 KEYN5 KEYN6 KEYN7 ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13
+ ROW14 ROW15 DA0 DA1 DA2 DA3 DA4 DA5 DA6 DA7 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 VDDP VSS input_stage
xphase CLK_CORE SEL WEL RDYL STROBE EV WPH PCH_N LATCH_N VDDP VSS clock_phase
xtiming EV PCH_N STROBE CLAMP SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7
+ VDD VDDP VSSA VSS match_timing

* SEARCH LINES
xsl0 KEYL0 EV SL0 VDDP VSS sl_driver
xslb0 KEYN0 EV SLB0 VDDP VSS sl_driver
xsl1 KEYL1 EV SL1 VDDP VSS sl_driver
xslb1 KEYN1 EV SLB1 VDDP VSS sl_driver
xsl2 KEYL2 EV SL2 VDDP VSS sl_driver
xslb2 KEYN2 EV SLB2 VDDP VSS sl_driver
xsl3 KEYL3 EV SL3 VDDP VSS sl_driver
xslb3 KEYN3 EV SLB3 VDDP VSS sl_driver
xsl4 KEYL4 EV SL4 VDDP VSS sl_driver
xslb4 KEYN4 EV SLB4 VDDP VSS sl_driver
xsl5 KEYL5 EV SL5 VDDP VSS sl_driver
xslb5 KEYN5 EV SLB5 VDDP VSS sl_driver
xsl6 KEYL6 EV SL6 VDDP VSS sl_driver
xslb6 KEYN6 EV SLB6 VDDP VSS sl_driver
xsl7 KEYL7 EV SL7 VDDP VSS sl_driver
xslb7 KEYN7 EV SLB7 VDDP VSS sl_driver

* The other 14 words of the array are one wide stack device and 20 fF of wire per line, as in the
* match-line margin bench.
xgates_sl0 VSS SL0 VSS VSS sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xgates_slb0 VSS SLB0 VSS VSS sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xgates_sl1 VSS SL1 VSS VSS sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xgates_slb1 VSS SLB1 VSS VSS sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xgates_sl2 VSS SL2 VSS VSS sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xgates_slb2 VSS SLB2 VSS VSS sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xgates_sl3 VSS SL3 VSS VSS sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xgates_slb3 VSS SLB3 VSS VSS sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xgates_sl4 VSS SL4 VSS VSS sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xgates_slb4 VSS SLB4 VSS VSS sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xgates_sl5 VSS SL5 VSS VSS sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xgates_slb5 VSS SLB5 VSS VSS sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xgates_sl6 VSS SL6 VSS VSS sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xgates_slb6 VSS SLB6 VSS VSS sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xgates_sl7 VSS SL7 VSS VSS sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xgates_slb7 VSS SLB7 VSS VSS sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
cwire_sl0 SL0 VSS 20f
cwire_slb0 SLB0 VSS 20f
cwire_sl1 SL1 VSS 20f
cwire_slb1 SLB1 VSS 20f
cwire_sl2 SL2 VSS 20f
cwire_slb2 SLB2 VSS 20f
cwire_sl3 SL3 VSS 20f
cwire_slb3 SLB3 VSS 20f
cwire_sl4 SL4 VSS 20f
cwire_slb4 SLB4 VSS 20f
cwire_sl5 SL5 VSS 20f
cwire_slb5 SLB5 VSS 20f
cwire_sl6 SL6 VSS 20f
cwire_slb6 SLB6 VSS 20f
cwire_sl7 SL7 VSS 20f
cwire_slb7 SLB7 VSS 20f

* WORDLINES
xwl0 ROW0 WPH WL0 VDDP VSS wl_driver
xwl1 ROW1 WPH WL1 VDDP VSS wl_driver
xwl2 ROW2 WPH WL2 VDDP VSS wl_driver
xwl3 ROW3 WPH WL3 VDDP VSS wl_driver
xwl4 ROW4 WPH WL4 VDDP VSS wl_driver
xwl5 ROW5 WPH WL5 VDDP VSS wl_driver
xwl6 ROW6 WPH WL6 VDDP VSS wl_driver
xwl7 ROW7 WPH WL7 VDDP VSS wl_driver
xwl8 ROW8 WPH WL8 VDDP VSS wl_driver
xwl9 ROW9 WPH WL9 VDDP VSS wl_driver
xwl10 ROW10 WPH WL10 VDDP VSS wl_driver
xwl11 ROW11 WPH WL11 VDDP VSS wl_driver
xwl12 ROW12 WPH WL12 VDDP VSS wl_driver
xwl13 ROW13 WPH WL13 VDDP VSS wl_driver
xwl14 ROW14 WPH WL14 VDDP VSS wl_driver
xwl15 ROW15 WPH WL15 VDDP VSS wl_driver

* Rows 2 to 15 have no drawn word here: 32 access gates as one device and 5 fF of wire each.
xgates_wl2 VSS WL2 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.5 ps=27.5
cwire_wl2 WL2 VSS 5f
xgates_wl3 VSS WL3 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.5 ps=27.5
cwire_wl3 WL3 VSS 5f
xgates_wl4 VSS WL4 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.5 ps=27.5
cwire_wl4 WL4 VSS 5f
xgates_wl5 VSS WL5 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.5 ps=27.5
cwire_wl5 WL5 VSS 5f
xgates_wl6 VSS WL6 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.5 ps=27.5
cwire_wl6 WL6 VSS 5f
xgates_wl7 VSS WL7 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.5 ps=27.5
cwire_wl7 WL7 VSS 5f
xgates_wl8 VSS WL8 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.5 ps=27.5
cwire_wl8 WL8 VSS 5f
xgates_wl9 VSS WL9 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.5 ps=27.5
cwire_wl9 WL9 VSS 5f
xgates_wl10 VSS WL10 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.5 ps=27.5
cwire_wl10 WL10 VSS 5f
xgates_wl11 VSS WL11 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.5 ps=27.5
cwire_wl11 WL11 VSS 5f
xgates_wl12 VSS WL12 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.5 ps=27.5
cwire_wl12 WL12 VSS 5f
xgates_wl13 VSS WL13 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.5 ps=27.5
cwire_wl13 WL13 VSS 5f
xgates_wl14 VSS WL14 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.5 ps=27.5
cwire_wl14 WL14 VSS 5f
xgates_wl15 VSS WL15 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.5 ps=27.5
cwire_wl15 WL15 VSS 5f

* BIT LINES
xbla0 DA0 BLA0 BLNA0 VDDP VSS bl_driver
xblb0 DB0 BLB0 BLNB0 VDDP VSS bl_driver
xbla1 DA1 BLA1 BLNA1 VDDP VSS bl_driver
xblb1 DB1 BLB1 BLNB1 VDDP VSS bl_driver
xbla2 DA2 BLA2 BLNA2 VDDP VSS bl_driver
xblb2 DB2 BLB2 BLNB2 VDDP VSS bl_driver
xbla3 DA3 BLA3 BLNA3 VDDP VSS bl_driver
xblb3 DB3 BLB3 BLNB3 VDDP VSS bl_driver
xbla4 DA4 BLA4 BLNA4 VDDP VSS bl_driver
xblb4 DB4 BLB4 BLNB4 VDDP VSS bl_driver
xbla5 DA5 BLA5 BLNA5 VDDP VSS bl_driver
xblb5 DB5 BLB5 BLNB5 VDDP VSS bl_driver
xbla6 DA6 BLA6 BLNA6 VDDP VSS bl_driver
xblb6 DB6 BLB6 BLNB6 VDDP VSS bl_driver
xbla7 DA7 BLA7 BLNA7 VDDP VSS bl_driver
xblb7 DB7 BLB7 BLNB7 VDDP VSS bl_driver

* The access drains of the other 14 words as one off device, and their wire, per line.
xdrains_bla0 BLA0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_bla0 BLA0 VSS 20f
xdrains_blna0 BLNA0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_blna0 BLNA0 VSS 20f
xdrains_blb0 BLB0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_blb0 BLB0 VSS 20f
xdrains_blnb0 BLNB0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_blnb0 BLNB0 VSS 20f
xdrains_bla1 BLA1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_bla1 BLA1 VSS 20f
xdrains_blna1 BLNA1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_blna1 BLNA1 VSS 20f
xdrains_blb1 BLB1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_blb1 BLB1 VSS 20f
xdrains_blnb1 BLNB1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_blnb1 BLNB1 VSS 20f
xdrains_bla2 BLA2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_bla2 BLA2 VSS 20f
xdrains_blna2 BLNA2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_blna2 BLNA2 VSS 20f
xdrains_blb2 BLB2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_blb2 BLB2 VSS 20f
xdrains_blnb2 BLNB2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_blnb2 BLNB2 VSS 20f
xdrains_bla3 BLA3 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_bla3 BLA3 VSS 20f
xdrains_blna3 BLNA3 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_blna3 BLNA3 VSS 20f
xdrains_blb3 BLB3 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_blb3 BLB3 VSS 20f
xdrains_blnb3 BLNB3 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_blnb3 BLNB3 VSS 20f
xdrains_bla4 BLA4 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_bla4 BLA4 VSS 20f
xdrains_blna4 BLNA4 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_blna4 BLNA4 VSS 20f
xdrains_blb4 BLB4 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_blb4 BLB4 VSS 20f
xdrains_blnb4 BLNB4 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_blnb4 BLNB4 VSS 20f
xdrains_bla5 BLA5 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_bla5 BLA5 VSS 20f
xdrains_blna5 BLNA5 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_blna5 BLNA5 VSS 20f
xdrains_blb5 BLB5 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_blb5 BLB5 VSS 20f
xdrains_blnb5 BLNB5 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_blnb5 BLNB5 VSS 20f
xdrains_bla6 BLA6 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_bla6 BLA6 VSS 20f
xdrains_blna6 BLNA6 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_blna6 BLNA6 VSS 20f
xdrains_blb6 BLB6 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_blb6 BLB6 VSS 20f
xdrains_blnb6 BLNB6 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_blnb6 BLNB6 VSS 20f
xdrains_bla7 BLA7 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_bla7 BLA7 VSS 20f
xdrains_blna7 BLNA7 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_blna7 BLNA7 VSS 20f
xdrains_blb7 BLB7 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_blb7 BLB7 VSS 20f
xdrains_blnb7 BLNB7 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3
cwire_blnb7 BLNB7 VSS 20f

* WORDS 0 AND 1
xw0 WL0
+ BLA0 BLNA0 BLB0 BLNB0 BLA1 BLNA1 BLB1 BLNB1 BLA2 BLNA2 BLB2 BLNB2 BLA3 BLNA3 BLB3 BLNB3
+ BLA4 BLNA4 BLB4 BLNB4 BLA5 BLNA5 BLB5 BLNB5 BLA6 BLNA6 BLB6 BLNB6 BLA7 BLNA7 BLB7 BLNB7
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7
+ PCH_N ml0 MISS0 VDD VDDP VSSA VSS tcam_word
xw1 WL1
+ BLA0 BLNA0 BLB0 BLNB0 BLA1 BLNA1 BLB1 BLNB1 BLA2 BLNA2 BLB2 BLNB2 BLA3 BLNA3 BLB3 BLNB3
+ BLA4 BLNA4 BLB4 BLNB4 BLA5 BLNA5 BLB5 BLNB5 BLA6 BLNA6 BLB6 BLNB6 BLA7 BLNA7 BLB7 BLNB7
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7
+ PCH_N ml1 MISS1 VDD VDDP VSSA VSS tcam_word

* Precharge gates of the other 14 words, as one device.
xgates_pch VDDP PCH_N VDDP VDDP sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* FLAGS WITH FOUR STANDARD-CELL LOADS EACH
xflag0 MISS0 STROBE CLAMP MATCH0 VDDP VSS match_flag
xload0_0 MATCH0 VSS VSS VDRV VDRV load0_0 sky130_fd_sc_hd__inv_1
xload0_1 MATCH0 VSS VSS VDRV VDRV load0_1 sky130_fd_sc_hd__inv_1
xload0_2 MATCH0 VSS VSS VDRV VDRV load0_2 sky130_fd_sc_hd__inv_1
xload0_3 MATCH0 VSS VSS VDRV VDRV load0_3 sky130_fd_sc_hd__inv_1
xflag1 MISS1 STROBE CLAMP MATCH1 VDDP VSS match_flag
xload1_0 MATCH1 VSS VSS VDRV VDRV load1_0 sky130_fd_sc_hd__inv_1
xload1_1 MATCH1 VSS VSS VDRV VDRV load1_1 sky130_fd_sc_hd__inv_1
xload1_2 MATCH1 VSS VSS VDRV VDRV load1_2 sky130_fd_sc_hd__inv_1
xload1_3 MATCH1 VSS VSS VDRV VDRV load1_3 sky130_fd_sc_hd__inv_1

* Clock inputs of the other 14 flag registers, as in the match-line margin bench.
xclocks_p clocks_n STROBE VDDP VDDP sky130_fd_pr__pfet_01v8_hvt w=8.96 l=0.15 ad=2.6 as=2.6 pd=18.5 ps=18.5
xclocks_n clocks_n STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3

* CLAMPS
xclamp_wl0 WL0 CLAMP VSS power_clamp
xclamp_wl1 WL1 CLAMP VSS power_clamp
xclamp_wl2 WL2 CLAMP VSS power_clamp
xclamp_wl3 WL3 CLAMP VSS power_clamp
xclamp_wl4 WL4 CLAMP VSS power_clamp
xclamp_wl5 WL5 CLAMP VSS power_clamp
xclamp_wl6 WL6 CLAMP VSS power_clamp
xclamp_wl7 WL7 CLAMP VSS power_clamp
xclamp_wl8 WL8 CLAMP VSS power_clamp
xclamp_wl9 WL9 CLAMP VSS power_clamp
xclamp_wl10 WL10 CLAMP VSS power_clamp
xclamp_wl11 WL11 CLAMP VSS power_clamp
xclamp_wl12 WL12 CLAMP VSS power_clamp
xclamp_wl13 WL13 CLAMP VSS power_clamp
xclamp_wl14 WL14 CLAMP VSS power_clamp
xclamp_wl15 WL15 CLAMP VSS power_clamp
xclamp_sl0 SL0 CLAMP VSS power_clamp
xclamp_slb0 SLB0 CLAMP VSS power_clamp
xclamp_sl1 SL1 CLAMP VSS power_clamp
xclamp_slb1 SLB1 CLAMP VSS power_clamp
xclamp_sl2 SL2 CLAMP VSS power_clamp
xclamp_slb2 SLB2 CLAMP VSS power_clamp
xclamp_sl3 SL3 CLAMP VSS power_clamp
xclamp_slb3 SLB3 CLAMP VSS power_clamp
xclamp_sl4 SL4 CLAMP VSS power_clamp
xclamp_slb4 SLB4 CLAMP VSS power_clamp
xclamp_sl5 SL5 CLAMP VSS power_clamp
xclamp_slb5 SLB5 CLAMP VSS power_clamp
xclamp_sl6 SL6 CLAMP VSS power_clamp
xclamp_slb6 SLB6 CLAMP VSS power_clamp
xclamp_sl7 SL7 CLAMP VSS power_clamp
xclamp_slb7 SLB7 CLAMP VSS power_clamp
xclamp_ev EV CLAMP VSS power_clamp
xclamp_wph WPH CLAMP VSS power_clamp
xclamp_pch_n PCH_N CLAMP VSS power_clamp
xclamp_strobe STROBE CLAMP VSS power_clamp

* INPUT DRIVERS
* Every pin is driven from src_<pin> by a kit buffer on VDRV; the sources are added by the bench script.
xdrv_clk src_clk VSS VSS VDRV VDRV CLK sky130_fd_sc_hd__buf_2
xdrv_ready src_ready VSS VSS VDRV VDRV READY sky130_fd_sc_hd__buf_2
xdrv_clamp src_clamp VSS VSS VDRV VDRV CLAMP sky130_fd_sc_hd__buf_2
xdrv_se src_se VSS VSS VDRV VDRV SE sky130_fd_sc_hd__buf_2
xdrv_we src_we VSS VSS VDRV VDRV WE sky130_fd_sc_hd__buf_2
xdrv_key0 src_key0 VSS VSS VDRV VDRV KEY0 sky130_fd_sc_hd__buf_2
xdrv_key1 src_key1 VSS VSS VDRV VDRV KEY1 sky130_fd_sc_hd__buf_2
xdrv_key2 src_key2 VSS VSS VDRV VDRV KEY2 sky130_fd_sc_hd__buf_2
xdrv_key3 src_key3 VSS VSS VDRV VDRV KEY3 sky130_fd_sc_hd__buf_2
xdrv_key4 src_key4 VSS VSS VDRV VDRV KEY4 sky130_fd_sc_hd__buf_2
xdrv_key5 src_key5 VSS VSS VDRV VDRV KEY5 sky130_fd_sc_hd__buf_2
xdrv_key6 src_key6 VSS VSS VDRV VDRV KEY6 sky130_fd_sc_hd__buf_2
xdrv_key7 src_key7 VSS VSS VDRV VDRV KEY7 sky130_fd_sc_hd__buf_2
xdrv_addr0 src_addr0 VSS VSS VDRV VDRV ADDR0 sky130_fd_sc_hd__buf_2
xdrv_addr1 src_addr1 VSS VSS VDRV VDRV ADDR1 sky130_fd_sc_hd__buf_2
xdrv_addr2 src_addr2 VSS VSS VDRV VDRV ADDR2 sky130_fd_sc_hd__buf_2
xdrv_addr3 src_addr3 VSS VSS VDRV VDRV ADDR3 sky130_fd_sc_hd__buf_2
xdrv_wdata0 src_wdata0 VSS VSS VDRV VDRV WDATA0 sky130_fd_sc_hd__buf_2
xdrv_wdata1 src_wdata1 VSS VSS VDRV VDRV WDATA1 sky130_fd_sc_hd__buf_2
xdrv_wdata2 src_wdata2 VSS VSS VDRV VDRV WDATA2 sky130_fd_sc_hd__buf_2
xdrv_wdata3 src_wdata3 VSS VSS VDRV VDRV WDATA3 sky130_fd_sc_hd__buf_2
xdrv_wdata4 src_wdata4 VSS VSS VDRV VDRV WDATA4 sky130_fd_sc_hd__buf_2
xdrv_wdata5 src_wdata5 VSS VSS VDRV VDRV WDATA5 sky130_fd_sc_hd__buf_2
xdrv_wdata6 src_wdata6 VSS VSS VDRV VDRV WDATA6 sky130_fd_sc_hd__buf_2
xdrv_wdata7 src_wdata7 VSS VSS VDRV VDRV WDATA7 sky130_fd_sc_hd__buf_2
xdrv_wcare0 src_wcare0 VSS VSS VDRV VDRV WCARE0 sky130_fd_sc_hd__buf_2
xdrv_wcare1 src_wcare1 VSS VSS VDRV VDRV WCARE1 sky130_fd_sc_hd__buf_2
xdrv_wcare2 src_wcare2 VSS VSS VDRV VDRV WCARE2 sky130_fd_sc_hd__buf_2
xdrv_wcare3 src_wcare3 VSS VSS VDRV VDRV WCARE3 sky130_fd_sc_hd__buf_2
xdrv_wcare4 src_wcare4 VSS VSS VDRV VDRV WCARE4 sky130_fd_sc_hd__buf_2
xdrv_wcare5 src_wcare5 VSS VSS VDRV VDRV WCARE5 sky130_fd_sc_hd__buf_2
xdrv_wcare6 src_wcare6 VSS VSS VDRV VDRV WCARE6 sky130_fd_sc_hd__buf_2
xdrv_wcare7 src_wcare7 VSS VSS VDRV VDRV WCARE7 sky130_fd_sc_hd__buf_2

.end
