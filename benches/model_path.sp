* model bench path: CLK to evaluate, search line, replica trip to strobe, and strobe to MATCH
.include ../spice/tcam_word.sp
.include ../spice/tcam_digit.sp
.include ../spice/match_timing.sp

.param vdd=1.8
* The search bench found the strobe chain's edges late with ngspice's default truncation-error tolerance.
.option trtol=2

* SUPPLIES
vdd VDD 0 {vdd}
vddp VDDP 0 {vdd}
vssa VSSA 0 0
vss VSS 0 0
vdrv VDRV 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* CLOCK AND MODE
* Two searches: CLK rises at 2 ns and 12 ns. CLAMP presets the flags until 1 ns, and the flag input of the
* observed register is 0 at the first strobe and 1 at the second, so its MATCH rises and then falls.
vsrc_clk src_clk 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0)
vsrc_flag src_flag 0 pwl(0 0 9n 0 9.1n {vdd})
vsrc_clamp src_clamp 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xdrv_clk src_clk VSS VSS VDRV VDRV CLK sky130_fd_sc_hd__buf_2
xdrv_sel high VSS VSS VDRV VDRV SEL sky130_fd_sc_hd__buf_2
xdrv_wel low VSS VSS VDRV VDRV WEL sky130_fd_sc_hd__buf_2
xdrv_rdyl high VSS VSS VDRV VDRV RDYL sky130_fd_sc_hd__buf_2
xdrv_clamp src_clamp VSS VSS VDRV VDRV CLAMP sky130_fd_sc_hd__buf_2
xdrv_flag src_flag VSS VSS VDRV VDRV flag_d sky130_fd_sc_hd__buf_2

* PHASES AND REPLICA
xphase CLK SEL WEL RDYL STROBE EV WPH PCH_N LATCH_N VDDP VSS clock_phase
xtiming EV PCH_N STROBE VDD VDDP VSSA VSS match_timing

* EVALUATE LOAD
* Sixteen search-line drivers, the true lines rising, each loaded as in the array: 16 stack gates in one device,
* the estimated wire of 16 words and its clamp.
xsl0 high EV SL0 VDDP VSS sl_driver
xslb0 low EV SLB0 VDDP VSS sl_driver
xsl1 high EV SL1 VDDP VSS sl_driver
xslb1 low EV SLB1 VDDP VSS sl_driver
xsl2 high EV SL2 VDDP VSS sl_driver
xslb2 low EV SLB2 VDDP VSS sl_driver
xsl3 high EV SL3 VDDP VSS sl_driver
xslb3 low EV SLB3 VDDP VSS sl_driver
xsl4 high EV SL4 VDDP VSS sl_driver
xslb4 low EV SLB4 VDDP VSS sl_driver
xsl5 high EV SL5 VDDP VSS sl_driver
xslb5 low EV SLB5 VDDP VSS sl_driver
xsl6 high EV SL6 VDDP VSS sl_driver
xslb6 low EV SLB6 VDDP VSS sl_driver
xsl7 high EV SL7 VDDP VSS sl_driver
xslb7 low EV SLB7 VDDP VSS sl_driver

xgates_sl0 VSS SL0 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
xgates_slb0 VSS SLB0 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
xgates_sl1 VSS SL1 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
xgates_slb1 VSS SLB1 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
xgates_sl2 VSS SL2 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
xgates_slb2 VSS SLB2 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
xgates_sl3 VSS SL3 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
xgates_slb3 VSS SLB3 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
xgates_sl4 VSS SL4 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
xgates_slb4 VSS SLB4 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
xgates_sl5 VSS SL5 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
xgates_slb5 VSS SLB5 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
xgates_sl6 VSS SL6 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
xgates_slb6 VSS SLB6 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
xgates_sl7 VSS SL7 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
xgates_slb7 VSS SLB7 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46

cwire_sl0 SL0 VSS 22f
cwire_slb0 SLB0 VSS 22f
cwire_sl1 SL1 VSS 22f
cwire_slb1 SLB1 VSS 22f
cwire_sl2 SL2 VSS 22f
cwire_slb2 SLB2 VSS 22f
cwire_sl3 SL3 VSS 22f
cwire_slb3 SLB3 VSS 22f
cwire_sl4 SL4 VSS 22f
cwire_slb4 SLB4 VSS 22f
cwire_sl5 SL5 VSS 22f
cwire_slb5 SLB5 VSS 22f
cwire_sl6 SL6 VSS 22f
cwire_slb6 SLB6 VSS 22f
cwire_sl7 SL7 VSS 22f
cwire_slb7 SLB7 VSS 22f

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

* PRECHARGE LOAD
* Precharge gates of the 16 words of the array, as one device.
xgates_pch VDDP PCH_N VDDP VDDP sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* FLAGS
* One flag register is observed; the other's MATCH is held low by a miss.
xflag flag_d STROBE CLAMP MATCH VDDP VSS match_flag
xflag_other high STROBE CLAMP MATCH_OTHER VDDP VSS match_flag
xload0 MATCH VSS VSS VDRV VDRV load0 sky130_fd_sc_hd__inv_1
xload1 MATCH VSS VSS VDRV VDRV load1 sky130_fd_sc_hd__inv_1
xload2 MATCH VSS VSS VDRV VDRV load2 sky130_fd_sc_hd__inv_1
xload3 MATCH VSS VSS VDRV VDRV load3 sky130_fd_sc_hd__inv_1
xload_other0 MATCH_OTHER VSS VSS VDRV VDRV load_other0 sky130_fd_sc_hd__inv_1
xload_other1 MATCH_OTHER VSS VSS VDRV VDRV load_other1 sky130_fd_sc_hd__inv_1
xload_other2 MATCH_OTHER VSS VSS VDRV VDRV load_other2 sky130_fd_sc_hd__inv_1
xload_other3 MATCH_OTHER VSS VSS VDRV VDRV load_other3 sky130_fd_sc_hd__inv_1

* STROBE LOAD
* Clock inputs of the other 14 flag registers, sized as the dfstp_1 clock inverter times 14.
xclocks_p clocks_n STROBE VDDP VDDP sky130_fd_pr__pfet_01v8_hvt w=8.96 l=0.15 ad=2.6 as=2.6 pd=18.5 ps=18.5
xclocks_n clocks_n STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3

.tran 50p 20n
.save v(CLK) v(EV) v(SL0) v(xtiming.ml) v(STROBE) v(MATCH)

.control
set wr_singlescale
set wr_vecnames
run
wrdata model_path.txt v(CLK) v(EV) v(SL0) v(xtiming.ml) v(STROBE) v(MATCH)
.endc
.end
