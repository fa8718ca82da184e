* easematch retention core: powered-down tcam_core at DC, solved VSSA
.include ../spice/tcam_core.sp
.include ../spice/tcam_array.sp
.include ../spice/tcam_word.sp
.include ../spice/tcam_digit.sp
.include ../spice/match_timing.sp
.include ../spice/input_stage.sp

.param vdd=1.62

* SUPPLIES
* Bench drivers and flag loads sit on their own supply.
vdd VDD 0 {vdd}
vss VSS 0 0
vdrv VDRV 0 {vdd}

* CORE, POWERED DOWN
xcore CLK SE WE KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 ADDR0 ADDR1 ADDR2 ADDR3
+ WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7
+ WCARE0 WCARE1 WCARE2 WCARE3 WCARE4 WCARE5 WCARE6 WCARE7
+ READY WEAK_ON STRONG_ON FOOT_ON CLAMP
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 VDD VSS tcam_core

* INPUT DRIVERS
vsrc_low src_low 0 0
vsrc_high src_high 0 {vdd}
xdrv_clk src_low VSS VSS VDRV VDRV CLK sky130_fd_sc_hd__buf_2
xdrv_se src_low VSS VSS VDRV VDRV SE sky130_fd_sc_hd__buf_2
xdrv_we src_low VSS VSS VDRV VDRV WE sky130_fd_sc_hd__buf_2
xdrv_key0 src_low VSS VSS VDRV VDRV KEY0 sky130_fd_sc_hd__buf_2
xdrv_key1 src_low VSS VSS VDRV VDRV KEY1 sky130_fd_sc_hd__buf_2
xdrv_key2 src_low VSS VSS VDRV VDRV KEY2 sky130_fd_sc_hd__buf_2
xdrv_key3 src_low VSS VSS VDRV VDRV KEY3 sky130_fd_sc_hd__buf_2
xdrv_key4 src_low VSS VSS VDRV VDRV KEY4 sky130_fd_sc_hd__buf_2
xdrv_key5 src_low VSS VSS VDRV VDRV KEY5 sky130_fd_sc_hd__buf_2
xdrv_key6 src_low VSS VSS VDRV VDRV KEY6 sky130_fd_sc_hd__buf_2
xdrv_key7 src_low VSS VSS VDRV VDRV KEY7 sky130_fd_sc_hd__buf_2
xdrv_addr0 src_low VSS VSS VDRV VDRV ADDR0 sky130_fd_sc_hd__buf_2
xdrv_addr1 src_low VSS VSS VDRV VDRV ADDR1 sky130_fd_sc_hd__buf_2
xdrv_addr2 src_low VSS VSS VDRV VDRV ADDR2 sky130_fd_sc_hd__buf_2
xdrv_addr3 src_low VSS VSS VDRV VDRV ADDR3 sky130_fd_sc_hd__buf_2
xdrv_wdata0 src_low VSS VSS VDRV VDRV WDATA0 sky130_fd_sc_hd__buf_2
xdrv_wdata1 src_low VSS VSS VDRV VDRV WDATA1 sky130_fd_sc_hd__buf_2
xdrv_wdata2 src_low VSS VSS VDRV VDRV WDATA2 sky130_fd_sc_hd__buf_2
xdrv_wdata3 src_low VSS VSS VDRV VDRV WDATA3 sky130_fd_sc_hd__buf_2
xdrv_wdata4 src_low VSS VSS VDRV VDRV WDATA4 sky130_fd_sc_hd__buf_2
xdrv_wdata5 src_low VSS VSS VDRV VDRV WDATA5 sky130_fd_sc_hd__buf_2
xdrv_wdata6 src_low VSS VSS VDRV VDRV WDATA6 sky130_fd_sc_hd__buf_2
xdrv_wdata7 src_low VSS VSS VDRV VDRV WDATA7 sky130_fd_sc_hd__buf_2
xdrv_wcare0 src_low VSS VSS VDRV VDRV WCARE0 sky130_fd_sc_hd__buf_2
xdrv_wcare1 src_low VSS VSS VDRV VDRV WCARE1 sky130_fd_sc_hd__buf_2
xdrv_wcare2 src_low VSS VSS VDRV VDRV WCARE2 sky130_fd_sc_hd__buf_2
xdrv_wcare3 src_low VSS VSS VDRV VDRV WCARE3 sky130_fd_sc_hd__buf_2
xdrv_wcare4 src_low VSS VSS VDRV VDRV WCARE4 sky130_fd_sc_hd__buf_2
xdrv_wcare5 src_low VSS VSS VDRV VDRV WCARE5 sky130_fd_sc_hd__buf_2
xdrv_wcare6 src_low VSS VSS VDRV VDRV WCARE6 sky130_fd_sc_hd__buf_2
xdrv_wcare7 src_low VSS VSS VDRV VDRV WCARE7 sky130_fd_sc_hd__buf_2
xdrv_ready src_low VSS VSS VDRV VDRV READY sky130_fd_sc_hd__buf_2

* POWER CONTROLS: HEADERS AND FOOTER OFF, CLAMPS ON
xdrv_weak_on src_low VSS VSS VDRV VDRV WEAK_ON sky130_fd_sc_hd__buf_2
xdrv_strong_on src_low VSS VSS VDRV VDRV STRONG_ON sky130_fd_sc_hd__buf_2
xdrv_foot_on src_low VSS VSS VDRV VDRV FOOT_ON sky130_fd_sc_hd__buf_2
xdrv_clamp src_high VSS VSS VDRV VDRV CLAMP sky130_fd_sc_hd__buf_2

* FOUR STANDARD-CELL LOADS ON EVERY FLAG
xload0_0 MATCH0 VSS VSS VDRV VDRV load0_0 sky130_fd_sc_hd__inv_1
xload0_1 MATCH0 VSS VSS VDRV VDRV load0_1 sky130_fd_sc_hd__inv_1
xload0_2 MATCH0 VSS VSS VDRV VDRV load0_2 sky130_fd_sc_hd__inv_1
xload0_3 MATCH0 VSS VSS VDRV VDRV load0_3 sky130_fd_sc_hd__inv_1
xload1_0 MATCH1 VSS VSS VDRV VDRV load1_0 sky130_fd_sc_hd__inv_1
xload1_1 MATCH1 VSS VSS VDRV VDRV load1_1 sky130_fd_sc_hd__inv_1
xload1_2 MATCH1 VSS VSS VDRV VDRV load1_2 sky130_fd_sc_hd__inv_1
xload1_3 MATCH1 VSS VSS VDRV VDRV load1_3 sky130_fd_sc_hd__inv_1
xload2_0 MATCH2 VSS VSS VDRV VDRV load2_0 sky130_fd_sc_hd__inv_1
xload2_1 MATCH2 VSS VSS VDRV VDRV load2_1 sky130_fd_sc_hd__inv_1
xload2_2 MATCH2 VSS VSS VDRV VDRV load2_2 sky130_fd_sc_hd__inv_1
xload2_3 MATCH2 VSS VSS VDRV VDRV load2_3 sky130_fd_sc_hd__inv_1
xload3_0 MATCH3 VSS VSS VDRV VDRV load3_0 sky130_fd_sc_hd__inv_1
xload3_1 MATCH3 VSS VSS VDRV VDRV load3_1 sky130_fd_sc_hd__inv_1
xload3_2 MATCH3 VSS VSS VDRV VDRV load3_2 sky130_fd_sc_hd__inv_1
xload3_3 MATCH3 VSS VSS VDRV VDRV load3_3 sky130_fd_sc_hd__inv_1
xload4_0 MATCH4 VSS VSS VDRV VDRV load4_0 sky130_fd_sc_hd__inv_1
xload4_1 MATCH4 VSS VSS VDRV VDRV load4_1 sky130_fd_sc_hd__inv_1
xload4_2 MATCH4 VSS VSS VDRV VDRV load4_2 sky130_fd_sc_hd__inv_1
xload4_3 MATCH4 VSS VSS VDRV VDRV load4_3 sky130_fd_sc_hd__inv_1
xload5_0 MATCH5 VSS VSS VDRV VDRV load5_0 sky130_fd_sc_hd__inv_1
xload5_1 MATCH5 VSS VSS VDRV VDRV load5_1 sky130_fd_sc_hd__inv_1
xload5_2 MATCH5 VSS VSS VDRV VDRV load5_2 sky130_fd_sc_hd__inv_1
xload5_3 MATCH5 VSS VSS VDRV VDRV load5_3 sky130_fd_sc_hd__inv_1
xload6_0 MATCH6 VSS VSS VDRV VDRV load6_0 sky130_fd_sc_hd__inv_1
xload6_1 MATCH6 VSS VSS VDRV VDRV load6_1 sky130_fd_sc_hd__inv_1
xload6_2 MATCH6 VSS VSS VDRV VDRV load6_2 sky130_fd_sc_hd__inv_1
xload6_3 MATCH6 VSS VSS VDRV VDRV load6_3 sky130_fd_sc_hd__inv_1
xload7_0 MATCH7 VSS VSS VDRV VDRV load7_0 sky130_fd_sc_hd__inv_1
xload7_1 MATCH7 VSS VSS VDRV VDRV load7_1 sky130_fd_sc_hd__inv_1
xload7_2 MATCH7 VSS VSS VDRV VDRV load7_2 sky130_fd_sc_hd__inv_1
xload7_3 MATCH7 VSS VSS VDRV VDRV load7_3 sky130_fd_sc_hd__inv_1
xload8_0 MATCH8 VSS VSS VDRV VDRV load8_0 sky130_fd_sc_hd__inv_1
xload8_1 MATCH8 VSS VSS VDRV VDRV load8_1 sky130_fd_sc_hd__inv_1
xload8_2 MATCH8 VSS VSS VDRV VDRV load8_2 sky130_fd_sc_hd__inv_1
xload8_3 MATCH8 VSS VSS VDRV VDRV load8_3 sky130_fd_sc_hd__inv_1
xload9_0 MATCH9 VSS VSS VDRV VDRV load9_0 sky130_fd_sc_hd__inv_1
xload9_1 MATCH9 VSS VSS VDRV VDRV load9_1 sky130_fd_sc_hd__inv_1
xload9_2 MATCH9 VSS VSS VDRV VDRV load9_2 sky130_fd_sc_hd__inv_1
xload9_3 MATCH9 VSS VSS VDRV VDRV load9_3 sky130_fd_sc_hd__inv_1
xload10_0 MATCH10 VSS VSS VDRV VDRV load10_0 sky130_fd_sc_hd__inv_1
xload10_1 MATCH10 VSS VSS VDRV VDRV load10_1 sky130_fd_sc_hd__inv_1
xload10_2 MATCH10 VSS VSS VDRV VDRV load10_2 sky130_fd_sc_hd__inv_1
xload10_3 MATCH10 VSS VSS VDRV VDRV load10_3 sky130_fd_sc_hd__inv_1
xload11_0 MATCH11 VSS VSS VDRV VDRV load11_0 sky130_fd_sc_hd__inv_1
xload11_1 MATCH11 VSS VSS VDRV VDRV load11_1 sky130_fd_sc_hd__inv_1
xload11_2 MATCH11 VSS VSS VDRV VDRV load11_2 sky130_fd_sc_hd__inv_1
xload11_3 MATCH11 VSS VSS VDRV VDRV load11_3 sky130_fd_sc_hd__inv_1
xload12_0 MATCH12 VSS VSS VDRV VDRV load12_0 sky130_fd_sc_hd__inv_1
xload12_1 MATCH12 VSS VSS VDRV VDRV load12_1 sky130_fd_sc_hd__inv_1
xload12_2 MATCH12 VSS VSS VDRV VDRV load12_2 sky130_fd_sc_hd__inv_1
xload12_3 MATCH12 VSS VSS VDRV VDRV load12_3 sky130_fd_sc_hd__inv_1
xload13_0 MATCH13 VSS VSS VDRV VDRV load13_0 sky130_fd_sc_hd__inv_1
xload13_1 MATCH13 VSS VSS VDRV VDRV load13_1 sky130_fd_sc_hd__inv_1
xload13_2 MATCH13 VSS VSS VDRV VDRV load13_2 sky130_fd_sc_hd__inv_1
xload13_3 MATCH13 VSS VSS VDRV VDRV load13_3 sky130_fd_sc_hd__inv_1
xload14_0 MATCH14 VSS VSS VDRV VDRV load14_0 sky130_fd_sc_hd__inv_1
xload14_1 MATCH14 VSS VSS VDRV VDRV load14_1 sky130_fd_sc_hd__inv_1
xload14_2 MATCH14 VSS VSS VDRV VDRV load14_2 sky130_fd_sc_hd__inv_1
xload14_3 MATCH14 VSS VSS VDRV VDRV load14_3 sky130_fd_sc_hd__inv_1
xload15_0 MATCH15 VSS VSS VDRV VDRV load15_0 sky130_fd_sc_hd__inv_1
xload15_1 MATCH15 VSS VSS VDRV VDRV load15_1 sky130_fd_sc_hd__inv_1
xload15_2 MATCH15 VSS VSS VDRV VDRV load15_2 sky130_fd_sc_hd__inv_1
xload15_3 MATCH15 VSS VSS VDRV VDRV load15_3 sky130_fd_sc_hd__inv_1

* STORED PATTERN
* Digit (w + k) mod 3 in word w, digit k: 0, 1 and X in turn. The high node of every latch is held at VDD
* through the operating point, because a latch that the solver leaves at its metastable point draws crowbar
* current into VSSA. Its low node is left to the latch, so no forcing current flows into VSSA.
.ic v(xcore.xarray.xw0.xd0.xa.d)={vdd} v(xcore.xarray.xw0.xd0.xb.db)={vdd} v(xcore.xarray.xw0.xd1.xa.db)={vdd} v(xcore.xarray.xw0.xd1.xb.d)={vdd}
.ic v(xcore.xarray.xw0.xd2.xa.db)={vdd} v(xcore.xarray.xw0.xd2.xb.db)={vdd} v(xcore.xarray.xw0.xd3.xa.d)={vdd} v(xcore.xarray.xw0.xd3.xb.db)={vdd}
.ic v(xcore.xarray.xw0.xd4.xa.db)={vdd} v(xcore.xarray.xw0.xd4.xb.d)={vdd} v(xcore.xarray.xw0.xd5.xa.db)={vdd} v(xcore.xarray.xw0.xd5.xb.db)={vdd}
.ic v(xcore.xarray.xw0.xd6.xa.d)={vdd} v(xcore.xarray.xw0.xd6.xb.db)={vdd} v(xcore.xarray.xw0.xd7.xa.db)={vdd} v(xcore.xarray.xw0.xd7.xb.d)={vdd}
.ic v(xcore.xarray.xw1.xd0.xa.db)={vdd} v(xcore.xarray.xw1.xd0.xb.d)={vdd} v(xcore.xarray.xw1.xd1.xa.db)={vdd} v(xcore.xarray.xw1.xd1.xb.db)={vdd}
.ic v(xcore.xarray.xw1.xd2.xa.d)={vdd} v(xcore.xarray.xw1.xd2.xb.db)={vdd} v(xcore.xarray.xw1.xd3.xa.db)={vdd} v(xcore.xarray.xw1.xd3.xb.d)={vdd}
.ic v(xcore.xarray.xw1.xd4.xa.db)={vdd} v(xcore.xarray.xw1.xd4.xb.db)={vdd} v(xcore.xarray.xw1.xd5.xa.d)={vdd} v(xcore.xarray.xw1.xd5.xb.db)={vdd}
.ic v(xcore.xarray.xw1.xd6.xa.db)={vdd} v(xcore.xarray.xw1.xd6.xb.d)={vdd} v(xcore.xarray.xw1.xd7.xa.db)={vdd} v(xcore.xarray.xw1.xd7.xb.db)={vdd}
.ic v(xcore.xarray.xw2.xd0.xa.db)={vdd} v(xcore.xarray.xw2.xd0.xb.db)={vdd} v(xcore.xarray.xw2.xd1.xa.d)={vdd} v(xcore.xarray.xw2.xd1.xb.db)={vdd}
.ic v(xcore.xarray.xw2.xd2.xa.db)={vdd} v(xcore.xarray.xw2.xd2.xb.d)={vdd} v(xcore.xarray.xw2.xd3.xa.db)={vdd} v(xcore.xarray.xw2.xd3.xb.db)={vdd}
.ic v(xcore.xarray.xw2.xd4.xa.d)={vdd} v(xcore.xarray.xw2.xd4.xb.db)={vdd} v(xcore.xarray.xw2.xd5.xa.db)={vdd} v(xcore.xarray.xw2.xd5.xb.d)={vdd}
.ic v(xcore.xarray.xw2.xd6.xa.db)={vdd} v(xcore.xarray.xw2.xd6.xb.db)={vdd} v(xcore.xarray.xw2.xd7.xa.d)={vdd} v(xcore.xarray.xw2.xd7.xb.db)={vdd}
.ic v(xcore.xarray.xw3.xd0.xa.d)={vdd} v(xcore.xarray.xw3.xd0.xb.db)={vdd} v(xcore.xarray.xw3.xd1.xa.db)={vdd} v(xcore.xarray.xw3.xd1.xb.d)={vdd}
.ic v(xcore.xarray.xw3.xd2.xa.db)={vdd} v(xcore.xarray.xw3.xd2.xb.db)={vdd} v(xcore.xarray.xw3.xd3.xa.d)={vdd} v(xcore.xarray.xw3.xd3.xb.db)={vdd}
.ic v(xcore.xarray.xw3.xd4.xa.db)={vdd} v(xcore.xarray.xw3.xd4.xb.d)={vdd} v(xcore.xarray.xw3.xd5.xa.db)={vdd} v(xcore.xarray.xw3.xd5.xb.db)={vdd}
.ic v(xcore.xarray.xw3.xd6.xa.d)={vdd} v(xcore.xarray.xw3.xd6.xb.db)={vdd} v(xcore.xarray.xw3.xd7.xa.db)={vdd} v(xcore.xarray.xw3.xd7.xb.d)={vdd}
.ic v(xcore.xarray.xw4.xd0.xa.db)={vdd} v(xcore.xarray.xw4.xd0.xb.d)={vdd} v(xcore.xarray.xw4.xd1.xa.db)={vdd} v(xcore.xarray.xw4.xd1.xb.db)={vdd}
.ic v(xcore.xarray.xw4.xd2.xa.d)={vdd} v(xcore.xarray.xw4.xd2.xb.db)={vdd} v(xcore.xarray.xw4.xd3.xa.db)={vdd} v(xcore.xarray.xw4.xd3.xb.d)={vdd}
.ic v(xcore.xarray.xw4.xd4.xa.db)={vdd} v(xcore.xarray.xw4.xd4.xb.db)={vdd} v(xcore.xarray.xw4.xd5.xa.d)={vdd} v(xcore.xarray.xw4.xd5.xb.db)={vdd}
.ic v(xcore.xarray.xw4.xd6.xa.db)={vdd} v(xcore.xarray.xw4.xd6.xb.d)={vdd} v(xcore.xarray.xw4.xd7.xa.db)={vdd} v(xcore.xarray.xw4.xd7.xb.db)={vdd}
.ic v(xcore.xarray.xw5.xd0.xa.db)={vdd} v(xcore.xarray.xw5.xd0.xb.db)={vdd} v(xcore.xarray.xw5.xd1.xa.d)={vdd} v(xcore.xarray.xw5.xd1.xb.db)={vdd}
.ic v(xcore.xarray.xw5.xd2.xa.db)={vdd} v(xcore.xarray.xw5.xd2.xb.d)={vdd} v(xcore.xarray.xw5.xd3.xa.db)={vdd} v(xcore.xarray.xw5.xd3.xb.db)={vdd}
.ic v(xcore.xarray.xw5.xd4.xa.d)={vdd} v(xcore.xarray.xw5.xd4.xb.db)={vdd} v(xcore.xarray.xw5.xd5.xa.db)={vdd} v(xcore.xarray.xw5.xd5.xb.d)={vdd}
.ic v(xcore.xarray.xw5.xd6.xa.db)={vdd} v(xcore.xarray.xw5.xd6.xb.db)={vdd} v(xcore.xarray.xw5.xd7.xa.d)={vdd} v(xcore.xarray.xw5.xd7.xb.db)={vdd}
.ic v(xcore.xarray.xw6.xd0.xa.d)={vdd} v(xcore.xarray.xw6.xd0.xb.db)={vdd} v(xcore.xarray.xw6.xd1.xa.db)={vdd} v(xcore.xarray.xw6.xd1.xb.d)={vdd}
.ic v(xcore.xarray.xw6.xd2.xa.db)={vdd} v(xcore.xarray.xw6.xd2.xb.db)={vdd} v(xcore.xarray.xw6.xd3.xa.d)={vdd} v(xcore.xarray.xw6.xd3.xb.db)={vdd}
.ic v(xcore.xarray.xw6.xd4.xa.db)={vdd} v(xcore.xarray.xw6.xd4.xb.d)={vdd} v(xcore.xarray.xw6.xd5.xa.db)={vdd} v(xcore.xarray.xw6.xd5.xb.db)={vdd}
.ic v(xcore.xarray.xw6.xd6.xa.d)={vdd} v(xcore.xarray.xw6.xd6.xb.db)={vdd} v(xcore.xarray.xw6.xd7.xa.db)={vdd} v(xcore.xarray.xw6.xd7.xb.d)={vdd}
.ic v(xcore.xarray.xw7.xd0.xa.db)={vdd} v(xcore.xarray.xw7.xd0.xb.d)={vdd} v(xcore.xarray.xw7.xd1.xa.db)={vdd} v(xcore.xarray.xw7.xd1.xb.db)={vdd}
.ic v(xcore.xarray.xw7.xd2.xa.d)={vdd} v(xcore.xarray.xw7.xd2.xb.db)={vdd} v(xcore.xarray.xw7.xd3.xa.db)={vdd} v(xcore.xarray.xw7.xd3.xb.d)={vdd}
.ic v(xcore.xarray.xw7.xd4.xa.db)={vdd} v(xcore.xarray.xw7.xd4.xb.db)={vdd} v(xcore.xarray.xw7.xd5.xa.d)={vdd} v(xcore.xarray.xw7.xd5.xb.db)={vdd}
.ic v(xcore.xarray.xw7.xd6.xa.db)={vdd} v(xcore.xarray.xw7.xd6.xb.d)={vdd} v(xcore.xarray.xw7.xd7.xa.db)={vdd} v(xcore.xarray.xw7.xd7.xb.db)={vdd}
.ic v(xcore.xarray.xw8.xd0.xa.db)={vdd} v(xcore.xarray.xw8.xd0.xb.db)={vdd} v(xcore.xarray.xw8.xd1.xa.d)={vdd} v(xcore.xarray.xw8.xd1.xb.db)={vdd}
.ic v(xcore.xarray.xw8.xd2.xa.db)={vdd} v(xcore.xarray.xw8.xd2.xb.d)={vdd} v(xcore.xarray.xw8.xd3.xa.db)={vdd} v(xcore.xarray.xw8.xd3.xb.db)={vdd}
.ic v(xcore.xarray.xw8.xd4.xa.d)={vdd} v(xcore.xarray.xw8.xd4.xb.db)={vdd} v(xcore.xarray.xw8.xd5.xa.db)={vdd} v(xcore.xarray.xw8.xd5.xb.d)={vdd}
.ic v(xcore.xarray.xw8.xd6.xa.db)={vdd} v(xcore.xarray.xw8.xd6.xb.db)={vdd} v(xcore.xarray.xw8.xd7.xa.d)={vdd} v(xcore.xarray.xw8.xd7.xb.db)={vdd}
.ic v(xcore.xarray.xw9.xd0.xa.d)={vdd} v(xcore.xarray.xw9.xd0.xb.db)={vdd} v(xcore.xarray.xw9.xd1.xa.db)={vdd} v(xcore.xarray.xw9.xd1.xb.d)={vdd}
.ic v(xcore.xarray.xw9.xd2.xa.db)={vdd} v(xcore.xarray.xw9.xd2.xb.db)={vdd} v(xcore.xarray.xw9.xd3.xa.d)={vdd} v(xcore.xarray.xw9.xd3.xb.db)={vdd}
.ic v(xcore.xarray.xw9.xd4.xa.db)={vdd} v(xcore.xarray.xw9.xd4.xb.d)={vdd} v(xcore.xarray.xw9.xd5.xa.db)={vdd} v(xcore.xarray.xw9.xd5.xb.db)={vdd}
.ic v(xcore.xarray.xw9.xd6.xa.d)={vdd} v(xcore.xarray.xw9.xd6.xb.db)={vdd} v(xcore.xarray.xw9.xd7.xa.db)={vdd} v(xcore.xarray.xw9.xd7.xb.d)={vdd}
.ic v(xcore.xarray.xw10.xd0.xa.db)={vdd} v(xcore.xarray.xw10.xd0.xb.d)={vdd} v(xcore.xarray.xw10.xd1.xa.db)={vdd} v(xcore.xarray.xw10.xd1.xb.db)={vdd}
.ic v(xcore.xarray.xw10.xd2.xa.d)={vdd} v(xcore.xarray.xw10.xd2.xb.db)={vdd} v(xcore.xarray.xw10.xd3.xa.db)={vdd} v(xcore.xarray.xw10.xd3.xb.d)={vdd}
.ic v(xcore.xarray.xw10.xd4.xa.db)={vdd} v(xcore.xarray.xw10.xd4.xb.db)={vdd} v(xcore.xarray.xw10.xd5.xa.d)={vdd} v(xcore.xarray.xw10.xd5.xb.db)={vdd}
.ic v(xcore.xarray.xw10.xd6.xa.db)={vdd} v(xcore.xarray.xw10.xd6.xb.d)={vdd} v(xcore.xarray.xw10.xd7.xa.db)={vdd} v(xcore.xarray.xw10.xd7.xb.db)={vdd}
.ic v(xcore.xarray.xw11.xd0.xa.db)={vdd} v(xcore.xarray.xw11.xd0.xb.db)={vdd} v(xcore.xarray.xw11.xd1.xa.d)={vdd} v(xcore.xarray.xw11.xd1.xb.db)={vdd}
.ic v(xcore.xarray.xw11.xd2.xa.db)={vdd} v(xcore.xarray.xw11.xd2.xb.d)={vdd} v(xcore.xarray.xw11.xd3.xa.db)={vdd} v(xcore.xarray.xw11.xd3.xb.db)={vdd}
.ic v(xcore.xarray.xw11.xd4.xa.d)={vdd} v(xcore.xarray.xw11.xd4.xb.db)={vdd} v(xcore.xarray.xw11.xd5.xa.db)={vdd} v(xcore.xarray.xw11.xd5.xb.d)={vdd}
.ic v(xcore.xarray.xw11.xd6.xa.db)={vdd} v(xcore.xarray.xw11.xd6.xb.db)={vdd} v(xcore.xarray.xw11.xd7.xa.d)={vdd} v(xcore.xarray.xw11.xd7.xb.db)={vdd}
.ic v(xcore.xarray.xw12.xd0.xa.d)={vdd} v(xcore.xarray.xw12.xd0.xb.db)={vdd} v(xcore.xarray.xw12.xd1.xa.db)={vdd} v(xcore.xarray.xw12.xd1.xb.d)={vdd}
.ic v(xcore.xarray.xw12.xd2.xa.db)={vdd} v(xcore.xarray.xw12.xd2.xb.db)={vdd} v(xcore.xarray.xw12.xd3.xa.d)={vdd} v(xcore.xarray.xw12.xd3.xb.db)={vdd}
.ic v(xcore.xarray.xw12.xd4.xa.db)={vdd} v(xcore.xarray.xw12.xd4.xb.d)={vdd} v(xcore.xarray.xw12.xd5.xa.db)={vdd} v(xcore.xarray.xw12.xd5.xb.db)={vdd}
.ic v(xcore.xarray.xw12.xd6.xa.d)={vdd} v(xcore.xarray.xw12.xd6.xb.db)={vdd} v(xcore.xarray.xw12.xd7.xa.db)={vdd} v(xcore.xarray.xw12.xd7.xb.d)={vdd}
.ic v(xcore.xarray.xw13.xd0.xa.db)={vdd} v(xcore.xarray.xw13.xd0.xb.d)={vdd} v(xcore.xarray.xw13.xd1.xa.db)={vdd} v(xcore.xarray.xw13.xd1.xb.db)={vdd}
.ic v(xcore.xarray.xw13.xd2.xa.d)={vdd} v(xcore.xarray.xw13.xd2.xb.db)={vdd} v(xcore.xarray.xw13.xd3.xa.db)={vdd} v(xcore.xarray.xw13.xd3.xb.d)={vdd}
.ic v(xcore.xarray.xw13.xd4.xa.db)={vdd} v(xcore.xarray.xw13.xd4.xb.db)={vdd} v(xcore.xarray.xw13.xd5.xa.d)={vdd} v(xcore.xarray.xw13.xd5.xb.db)={vdd}
.ic v(xcore.xarray.xw13.xd6.xa.db)={vdd} v(xcore.xarray.xw13.xd6.xb.d)={vdd} v(xcore.xarray.xw13.xd7.xa.db)={vdd} v(xcore.xarray.xw13.xd7.xb.db)={vdd}
.ic v(xcore.xarray.xw14.xd0.xa.db)={vdd} v(xcore.xarray.xw14.xd0.xb.db)={vdd} v(xcore.xarray.xw14.xd1.xa.d)={vdd} v(xcore.xarray.xw14.xd1.xb.db)={vdd}
.ic v(xcore.xarray.xw14.xd2.xa.db)={vdd} v(xcore.xarray.xw14.xd2.xb.d)={vdd} v(xcore.xarray.xw14.xd3.xa.db)={vdd} v(xcore.xarray.xw14.xd3.xb.db)={vdd}
.ic v(xcore.xarray.xw14.xd4.xa.d)={vdd} v(xcore.xarray.xw14.xd4.xb.db)={vdd} v(xcore.xarray.xw14.xd5.xa.db)={vdd} v(xcore.xarray.xw14.xd5.xb.d)={vdd}
.ic v(xcore.xarray.xw14.xd6.xa.db)={vdd} v(xcore.xarray.xw14.xd6.xb.db)={vdd} v(xcore.xarray.xw14.xd7.xa.d)={vdd} v(xcore.xarray.xw14.xd7.xb.db)={vdd}
.ic v(xcore.xarray.xw15.xd0.xa.d)={vdd} v(xcore.xarray.xw15.xd0.xb.db)={vdd} v(xcore.xarray.xw15.xd1.xa.db)={vdd} v(xcore.xarray.xw15.xd1.xb.d)={vdd}
.ic v(xcore.xarray.xw15.xd2.xa.db)={vdd} v(xcore.xarray.xw15.xd2.xb.db)={vdd} v(xcore.xarray.xw15.xd3.xa.d)={vdd} v(xcore.xarray.xw15.xd3.xb.db)={vdd}
.ic v(xcore.xarray.xw15.xd4.xa.db)={vdd} v(xcore.xarray.xw15.xd4.xb.d)={vdd} v(xcore.xarray.xw15.xd5.xa.db)={vdd} v(xcore.xarray.xw15.xd5.xb.db)={vdd}
.ic v(xcore.xarray.xw15.xd6.xa.d)={vdd} v(xcore.xarray.xw15.xd6.xb.db)={vdd} v(xcore.xarray.xw15.xd7.xa.db)={vdd} v(xcore.xarray.xw15.xd7.xb.d)={vdd}

* REPLICA WORD IN MATCH_TIMING
.ic v(xcore.xtiming.xw.xd0.xa.d)={vdd} v(xcore.xtiming.xw.xd0.xb.db)={vdd} v(xcore.xtiming.xw.xd1.xa.db)={vdd} v(xcore.xtiming.xw.xd1.xb.db)={vdd}
.ic v(xcore.xtiming.xw.xd2.xa.db)={vdd} v(xcore.xtiming.xw.xd2.xb.db)={vdd} v(xcore.xtiming.xw.xd3.xa.db)={vdd} v(xcore.xtiming.xw.xd3.xb.db)={vdd}
.ic v(xcore.xtiming.xw.xd4.xa.db)={vdd} v(xcore.xtiming.xw.xd4.xb.db)={vdd} v(xcore.xtiming.xw.xd5.xa.db)={vdd} v(xcore.xtiming.xw.xd5.xb.db)={vdd}
.ic v(xcore.xtiming.xw.xd6.xa.db)={vdd} v(xcore.xtiming.xw.xd6.xb.db)={vdd} v(xcore.xtiming.xw.xd7.xa.db)={vdd} v(xcore.xtiming.xw.xd7.xb.db)={vdd}

.option gmin=1e-15

* A start near the powered-down supplies lets Newton converge without gmin stepping, in about a third of the time.
.nodeset v(xcore.vssa)=0.3 v(xcore.vddp)=0

.control
set strict_errorhandling
* A plain op ignores .ic, so the operating point is the first point of a short transient.
tran 1p 2p
let vssa_solved = v(xcore.vssa)[0]
let vddp_solved = v(xcore.vddp)[0]
let cell_d = v(xcore.xarray.xw0.xd0.xa.d)[0]
let cell_db = v(xcore.xarray.xw0.xd0.xa.db)[0]
print vssa_solved vddp_solved cell_d cell_db
.endc
.end
