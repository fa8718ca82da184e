* easematch search bench: pattern written through the write path, sixteen searches
.include ../spice/easematch.sp
.include ../spice/tcam_core.sp
.include ../spice/tcam_array.sp
.include ../spice/tcam_word.sp
.include ../spice/tcam_digit.sp
.include ../spice/match_timing.sp
.include ../spice/input_stage.sp
.include ../build/sequencer/wake_seq.spice

.param vdd=1.8

* SUPPLIES
* Bench drivers and flag loads sit on their own supply, so VDD carries the macro alone.
vdd VDD 0 {vdd}
vss VSS 0 0
vdrv VDRV 0 {vdd}

* MACRO
xdut VDD VSS CLK RST_N WAKE READY SE WE
+ KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 ADDR0 ADDR1 ADDR2 ADDR3
+ WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7
+ WCARE0 WCARE1 WCARE2 WCARE3 WCARE4 WCARE5 WCARE6 WCARE7
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7
+ MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 easematch

* STIMULUS, LOADS AND PROBES
.include search_stimulus.sp
.end
