* model bench transistor search: a matching and a one-digit-miss word searched twice through the header
.include ../spice/tcam_word.sp
.include ../spice/tcam_digit.sp
.include ../spice/match_timing.sp

.param vdd=1.8
* The search bench found the strobe chain's edges late with ngspice's default truncation-error tolerance.
.option trtol=2

* SUPPLIES
* VDDP comes through the header with both steps on, as after a wake-up.
vdd VDD 0 {vdd}
vssa VSSA 0 0
vss VSS 0 0
vdrv VDRV 0 {vdd}

* BENCH DRIVERS
vhigh high 0 {vdd}
vlow low 0 0
* CLK rises at 3 ns and 13 ns with 5 ns high times. CLAMP presets the flags until 1 ns, so both MATCH pins
* start at 0. The key changes digit 7 between the searches, while CLK is low.
vsrc_clk src_clk 0 pwl(0 0 3n 0 3.1n {vdd} 8n {vdd} 8.1n 0 13n 0 13.1n {vdd} 18n {vdd} 18.1n 0)
vsrc_clamp src_clamp 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vsrc_key7 src_key7 0 pwl(0 0 10n 0 10.1n {vdd})
vsrc_keyn7 src_keyn7 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xdrv_clk src_clk VSS VSS VDRV VDRV CLK sky130_fd_sc_hd__buf_2
xdrv_sel high VSS VSS VDRV VDRV SEL sky130_fd_sc_hd__buf_2
xdrv_wel low VSS VSS VDRV VDRV WEL sky130_fd_sc_hd__buf_2
xdrv_rdyl high VSS VSS VDRV VDRV RDYL sky130_fd_sc_hd__buf_2
xdrv_clamp src_clamp VSS VSS VDRV VDRV CLAMP sky130_fd_sc_hd__buf_2
xdrv_weak high VSS VSS VDRV VDRV WEAK_ON sky130_fd_sc_hd__buf_2
xdrv_strong high VSS VSS VDRV VDRV STRONG_ON sky130_fd_sc_hd__buf_2

* HEADER
xheader WEAK_ON STRONG_ON VDD VDDP VSS power_header

* KEY 0 1 0 0 1 1 0 1 ON DIGITS 7 TO 0, THEN 1 1 0 0 1 1 0 1
xdrv_key0 high VSS VSS VDRV VDRV KEY0 sky130_fd_sc_hd__buf_2
xdrv_keyn0 low VSS VSS VDRV VDRV KEYN0 sky130_fd_sc_hd__buf_2
xdrv_key1 low VSS VSS VDRV VDRV KEY1 sky130_fd_sc_hd__buf_2
xdrv_keyn1 high VSS VSS VDRV VDRV KEYN1 sky130_fd_sc_hd__buf_2
xdrv_key2 high VSS VSS VDRV VDRV KEY2 sky130_fd_sc_hd__buf_2
xdrv_keyn2 low VSS VSS VDRV VDRV KEYN2 sky130_fd_sc_hd__buf_2
xdrv_key3 high VSS VSS VDRV VDRV KEY3 sky130_fd_sc_hd__buf_2
xdrv_keyn3 low VSS VSS VDRV VDRV KEYN3 sky130_fd_sc_hd__buf_2
xdrv_key4 low VSS VSS VDRV VDRV KEY4 sky130_fd_sc_hd__buf_2
xdrv_keyn4 high VSS VSS VDRV VDRV KEYN4 sky130_fd_sc_hd__buf_2
xdrv_key5 low VSS VSS VDRV VDRV KEY5 sky130_fd_sc_hd__buf_2
xdrv_keyn5 high VSS VSS VDRV VDRV KEYN5 sky130_fd_sc_hd__buf_2
xdrv_key6 high VSS VSS VDRV VDRV KEY6 sky130_fd_sc_hd__buf_2
xdrv_keyn6 low VSS VSS VDRV VDRV KEYN6 sky130_fd_sc_hd__buf_2
xdrv_key7 src_key7 VSS VSS VDRV VDRV KEY7 sky130_fd_sc_hd__buf_2
xdrv_keyn7 src_keyn7 VSS VSS VDRV VDRV KEYN7 sky130_fd_sc_hd__buf_2

* PHASES AND STROBE
xphase CLK SEL WEL RDYL STROBE EV WPH PCH_N LATCH_N VDDP VSS clock_phase
xtiming EV PCH_N STROBE CLAMP SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7
+ VDD VDDP VSSA VSS match_timing

* SEARCH LINES
xsl0 KEY0 EV SL0 VDDP VSS sl_driver
xslb0 KEYN0 EV SLB0 VDDP VSS sl_driver
xsl1 KEY1 EV SL1 VDDP VSS sl_driver
xslb1 KEYN1 EV SLB1 VDDP VSS sl_driver
xsl2 KEY2 EV SL2 VDDP VSS sl_driver
xslb2 KEYN2 EV SLB2 VDDP VSS sl_driver
xsl3 KEY3 EV SL3 VDDP VSS sl_driver
xslb3 KEYN3 EV SLB3 VDDP VSS sl_driver
xsl4 KEY4 EV SL4 VDDP VSS sl_driver
xslb4 KEYN4 EV SLB4 VDDP VSS sl_driver
xsl5 KEY5 EV SL5 VDDP VSS sl_driver
xslb5 KEYN5 EV SLB5 VDDP VSS sl_driver
xsl6 KEY6 EV SL6 VDDP VSS sl_driver
xslb6 KEYN6 EV SLB6 VDDP VSS sl_driver
xsl7 KEY7 EV SL7 VDDP VSS sl_driver
xslb7 KEYN7 EV SLB7 VDDP VSS sl_driver

* SEARCH LINE LOADS
* The other 14 words of the array load each line with c_sl_others, 14 times the search-line capacitance of the
* extracted word from the model bench's line deck. Fourteen more extracted words cost ten times this deck's run.
* The lines of digits 1 to 7 also carry the replica word and the tie row of match_timing, 17 words in all.
cothers_sl0 SL0 VSS {c_sl_others}
cothers_slb0 SLB0 VSS {c_sl_others}
cothers_sl1 SL1 VSS {c_sl_others}
cothers_slb1 SLB1 VSS {c_sl_others}
cothers_sl2 SL2 VSS {c_sl_others}
cothers_slb2 SLB2 VSS {c_sl_others}
cothers_sl3 SL3 VSS {c_sl_others}
cothers_slb3 SLB3 VSS {c_sl_others}
cothers_sl4 SL4 VSS {c_sl_others}
cothers_slb4 SLB4 VSS {c_sl_others}
cothers_sl5 SL5 VSS {c_sl_others}
cothers_slb5 SLB5 VSS {c_sl_others}
cothers_sl6 SL6 VSS {c_sl_others}
cothers_slb6 SLB6 VSS {c_sl_others}
cothers_sl7 SL7 VSS {c_sl_others}
cothers_slb7 SLB7 VSS {c_sl_others}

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

* WORDS
* Word xfirst holds the first key and word xsecond the second, both in care digits, so each word matches one search
* and misses the other by digit 7 alone.
xfirst VSS
+ VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP
+ VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7
+ PCH_N ml_first miss_first VDD VDDP VSSA VSS tcam_word
xsecond VSS
+ VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP
+ VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7
+ PCH_N ml_second miss_second VDD VDDP VSSA VSS tcam_word

* STORED DATA
.ic v(xfirst.xd0.xa.d)=0 v(xfirst.xd0.xa.db)={vdd} v(xfirst.xd0.xb.d)={vdd} v(xfirst.xd0.xb.db)=0
.ic v(xfirst.xd1.xa.d)={vdd} v(xfirst.xd1.xa.db)=0 v(xfirst.xd1.xb.d)=0 v(xfirst.xd1.xb.db)={vdd}
.ic v(xfirst.xd2.xa.d)=0 v(xfirst.xd2.xa.db)={vdd} v(xfirst.xd2.xb.d)={vdd} v(xfirst.xd2.xb.db)=0
.ic v(xfirst.xd3.xa.d)=0 v(xfirst.xd3.xa.db)={vdd} v(xfirst.xd3.xb.d)={vdd} v(xfirst.xd3.xb.db)=0
.ic v(xfirst.xd4.xa.d)={vdd} v(xfirst.xd4.xa.db)=0 v(xfirst.xd4.xb.d)=0 v(xfirst.xd4.xb.db)={vdd}
.ic v(xfirst.xd5.xa.d)={vdd} v(xfirst.xd5.xa.db)=0 v(xfirst.xd5.xb.d)=0 v(xfirst.xd5.xb.db)={vdd}
.ic v(xfirst.xd6.xa.d)=0 v(xfirst.xd6.xa.db)={vdd} v(xfirst.xd6.xb.d)={vdd} v(xfirst.xd6.xb.db)=0
.ic v(xfirst.xd7.xa.d)={vdd} v(xfirst.xd7.xa.db)=0 v(xfirst.xd7.xb.d)=0 v(xfirst.xd7.xb.db)={vdd}

.ic v(xsecond.xd0.xa.d)=0 v(xsecond.xd0.xa.db)={vdd} v(xsecond.xd0.xb.d)={vdd} v(xsecond.xd0.xb.db)=0
.ic v(xsecond.xd1.xa.d)={vdd} v(xsecond.xd1.xa.db)=0 v(xsecond.xd1.xb.d)=0 v(xsecond.xd1.xb.db)={vdd}
.ic v(xsecond.xd2.xa.d)=0 v(xsecond.xd2.xa.db)={vdd} v(xsecond.xd2.xb.d)={vdd} v(xsecond.xd2.xb.db)=0
.ic v(xsecond.xd3.xa.d)=0 v(xsecond.xd3.xa.db)={vdd} v(xsecond.xd3.xb.d)={vdd} v(xsecond.xd3.xb.db)=0
.ic v(xsecond.xd4.xa.d)={vdd} v(xsecond.xd4.xa.db)=0 v(xsecond.xd4.xb.d)=0 v(xsecond.xd4.xb.db)={vdd}
.ic v(xsecond.xd5.xa.d)={vdd} v(xsecond.xd5.xa.db)=0 v(xsecond.xd5.xb.d)=0 v(xsecond.xd5.xb.db)={vdd}
.ic v(xsecond.xd6.xa.d)=0 v(xsecond.xd6.xa.db)={vdd} v(xsecond.xd6.xb.d)={vdd} v(xsecond.xd6.xb.db)=0
.ic v(xsecond.xd7.xa.d)=0 v(xsecond.xd7.xa.db)={vdd} v(xsecond.xd7.xb.d)={vdd} v(xsecond.xd7.xb.db)=0

* PRECHARGE LOAD
* Precharge gates of the other 14 words of the array, as one device.
xgates_pch VDDP PCH_N VDDP VDDP sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* FLAGS
xflag_first miss_first STROBE CLAMP MATCH_FIRST VDDP VSS match_flag
xflag_second miss_second STROBE CLAMP MATCH_SECOND VDDP VSS match_flag
xload_first0 MATCH_FIRST VSS VSS VDRV VDRV load_first0 sky130_fd_sc_hd__inv_1
xload_first1 MATCH_FIRST VSS VSS VDRV VDRV load_first1 sky130_fd_sc_hd__inv_1
xload_first2 MATCH_FIRST VSS VSS VDRV VDRV load_first2 sky130_fd_sc_hd__inv_1
xload_first3 MATCH_FIRST VSS VSS VDRV VDRV load_first3 sky130_fd_sc_hd__inv_1
xload_second0 MATCH_SECOND VSS VSS VDRV VDRV load_second0 sky130_fd_sc_hd__inv_1
xload_second1 MATCH_SECOND VSS VSS VDRV VDRV load_second1 sky130_fd_sc_hd__inv_1
xload_second2 MATCH_SECOND VSS VSS VDRV VDRV load_second2 sky130_fd_sc_hd__inv_1
xload_second3 MATCH_SECOND VSS VSS VDRV VDRV load_second3 sky130_fd_sc_hd__inv_1

* STROBE LOAD
* Clock inputs of the other 14 flag registers, sized as the dfstp_1 clock inverter times 14.
xclocks_p clocks_n STROBE VDDP VDDP sky130_fd_pr__pfet_01v8_hvt w=8.96 l=0.15 ad=2.6 as=2.6 pd=18.5 ps=18.5
xclocks_n clocks_n STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3

.tran 50p 22n
.save v(VDDP) v(CLK) v(EV) v(SL7) v(SLB7) v(xtiming.sl0) v(xtiming.ml) v(xtiming.miss) v(STROBE)
+ v(MATCH_FIRST) v(MATCH_SECOND)

.control
set wr_singlescale
set wr_vecnames
run
* The pins go first, so that their flags can be read where a probe of the replica is missing.
wrdata model_search.txt v(VDDP) v(CLK) v(MATCH_FIRST) v(MATCH_SECOND)
wrdata model_replica.txt v(CLK) v(EV) v(SL7) v(SLB7) v(xtiming.sl0) v(xtiming.ml) v(xtiming.miss) v(STROBE) v(MATCH_FIRST) v(MATCH_SECOND)
.endc
.end
