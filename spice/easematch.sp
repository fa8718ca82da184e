* easematch: sequencer gates and the powered core
.subckt easematch VDD VSS CLK RST_N WAKE READY SE WE
+ KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 ADDR0 ADDR1 ADDR2 ADDR3
+ WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7
+ WCARE0 WCARE1 WCARE2 WCARE3 WCARE4 WCARE5 WCARE6 WCARE7
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7
+ MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15

* SEQUENCER
xseq CLK RST_N WAKE WEAK_ON STRONG_ON FOOT_ON CLAMP READY VDD VSS wake_seq

* CLOCK GATE
* Always on, beside the sequencer. CLK reaches clock_phase in the periphery only while READY is high, so a
* running CLK charges no gate of the powered-off periphery. The enable is latched while CLK is low, so the
* edge on which READY rises is held back and the first edge with READY high passes whole. The latch itself
* is clocked only while the sequencer is awake (WEAK_ON), so its clock inverters stand still in power-down.
xclock_awake CLK WEAK_ON VSS VSS VDD VDD clk_awake sky130_fd_sc_hd__and2_1
xclock_gate clk_awake READY VSS VSS VDD VDD CLK_CORE sky130_fd_sc_hd__dlclkp_2

* CORE
xcore CLK_CORE SE WE KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 ADDR0 ADDR1 ADDR2 ADDR3
+ WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7
+ WCARE0 WCARE1 WCARE2 WCARE3 WCARE4 WCARE5 WCARE6 WCARE7
+ READY WEAK_ON STRONG_ON FOOT_ON CLAMP
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7
+ MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 VDD VSS tcam_core
.ends easematch
