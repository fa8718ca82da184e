* match_timing: replica word with one digit always mismatched, timing the flag strobe
.include tcam_word.sp

.subckt match_timing EV PCH_N STROBE VDD VDDP VSSA VSS

* REPLICA WORD
* The wordline and bit lines are tied, so the cells hold their data for as long as VDDP is up.
* Digit 0 stores 0 (cell A d = 1) and mismatches when SL0 rises; digits 1 to 7 store X.
xw VDDP
+ VDDP VSS VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP
+ VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP
+ sl0 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ PCH_N ml miss VDD VDDP VSSA VSS tcam_word

* SEARCH LINE
xsl VDDP EV sl0 VDDP VSS sl_driver
* Estimated load, not extracted, for the 15 words that an array search line crosses besides the replica's own:
* a read-stack gate of about 1.5 fF and 1.35 fF of extracted column wire for each, rounded up. The replica's line
* is then at least as loaded as an array line, so its match line can only fall late.
csl0 sl0 VSS 43f

* STROBE
xdelay miss STROBE VDDP VSS strobe_delay

.ends match_timing
