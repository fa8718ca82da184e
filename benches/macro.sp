.include ../spice/easematch.sp
.include ../spice/tcam_core.sp
.include ../spice/tcam_words.sp
.include ../spice/tcam_word.sp
.include ../spice/tcam_digit.sp
.include ../spice/match_timing.sp
.include ../spice/input_stage.sp
.include ../build/sequencer/wake_seq.spice

* MACRO
xdut VDD VSS CLK RST_N WAKE READY SE WE
+ KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 ADDR0 ADDR1 ADDR2 ADDR3
+ WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7
+ WCARE0 WCARE1 WCARE2 WCARE3 WCARE4 WCARE5 WCARE6 WCARE7
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7
+ MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 easematch

* INPUT DRIVERS
* Every input is driven from src_<pin> by a kit buffer on the bench supply VDRV. The CLK pin is reached
* through vclk_pin, whose current is the charge that the macro draws through CLK.
xdrv_clk src_clk VSS VSS VDRV VDRV clk_drive sky130_fd_sc_hd__buf_2
vclk_pin clk_drive CLK 0
xdrv_rst_n src_rst_n VSS VSS VDRV VDRV RST_N sky130_fd_sc_hd__buf_2
xdrv_wake src_wake VSS VSS VDRV VDRV WAKE sky130_fd_sc_hd__buf_2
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
