* match_timing: replica word with one digit always mismatched, timing the flag strobe
.include tcam_word.sp

.subckt match_timing EV PCH_N STROBE CLAMP
+ SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7
+ VDD VDDP VSSA VSS

* REPLICA WORD
* The wordline and bit lines are tied, so the cells hold their data for as long as VDDP is up. Digit 0 stores 0
* (cell A d = 1) and mismatches when the dummy line sl0 rises; its cell B sits on VSS. Digits 1 to 7 store X on the
* array's own search lines, so seven of the replica's lines rise in every search as a matching word's do.
xw VDDP
+ VDDP VSS VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP
+ VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP
+ sl0 VSS SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7
+ PCH_N ml miss VDD VDDP VSSA VSS tcam_word

* DUMMY SEARCH LINE
* Driven from the foot by the array's driver with its key high, and clamped as the array's lines are.
xsl VDDP EV sl0 VDDP VSS sl_driver
xclamp_sl0 sl0 CLAMP VSS power_clamp

* DUMMY COLUMN AND TIE ROW
* Every dummy gate sees a channel on VSS, as a stack with its data device on, and the tie row adds one more gate,
* so the dummy line is never lighter than an array line of digits 1 to 7.
xdummy0 sl0 VSS tcam_dummy
xdummy1 sl0 VSS tcam_dummy
xdummy2 sl0 VSS tcam_dummy
xdummy3 sl0 VSS tcam_dummy
xdummy4 sl0 VSS tcam_dummy
xdummy5 sl0 VSS tcam_dummy
xdummy6 sl0 VSS tcam_dummy
xdummy7 sl0 VSS tcam_dummy
xdummy8 sl0 VSS tcam_dummy
xdummy9 sl0 VSS tcam_dummy
xdummy10 sl0 VSS tcam_dummy
xdummy11 sl0 VSS tcam_dummy
xdummy12 sl0 VSS tcam_dummy
xdummy13 sl0 VSS tcam_dummy
xdummy14 sl0 VSS tcam_dummy
xdummy15 sl0 VSS tcam_dummy
xtie SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7 sl0 VDDP VSS tcam_tie

* MISS LOAD
* A flag register as in the array, never clocked, so MISS sees an array MISS's flag input beside strobe_delay.
xload miss VSS CLAMP load_match VDDP VSS match_flag

* STROBE
xdelay miss STROBE VDDP VSS strobe_delay

.ends match_timing
