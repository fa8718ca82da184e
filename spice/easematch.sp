* easematch: sequencer gates and the powered core
.subckt easematch VDD VSS CLK RST_N WAKE READY SE WE
+ KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 ADDR0 ADDR1 ADDR2 ADDR3
+ WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7
+ WCARE0 WCARE1 WCARE2 WCARE3 WCARE4 WCARE5 WCARE6 WCARE7
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7
+ MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15

* SEQUENCER
xseq CLK RST_N WAKE WEAK_ON STRONG_ON FOOT_ON CLAMP READY VDD VSS wake_seq

* CORE
xcore CLK SE WE KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 ADDR0 ADDR1 ADDR2 ADDR3
+ WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7
+ WCARE0 WCARE1 WCARE2 WCARE3 WCARE4 WCARE5 WCARE6 WCARE7
+ READY WEAK_ON STRONG_ON FOOT_ON CLAMP
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7
+ MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 VDD VSS tcam_core
.ends easematch
