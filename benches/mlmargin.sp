* match-line margin bench: one word matching and one word with a single digit mismatched, judged at the strobe
.include ../spice/tcam_word.sp
.include ../spice/tcam_digit.sp
.include ../spice/match_timing.sp

.param vdd=1.8

* SUPPLIES
* VDDP comes from the bench here, so the header and its decoupling are left out of this one-word bench.
vdd VDD 0 {vdd}
vddp VDDP 0 {vdd}
vssa VSSA 0 0
vss VSS 0 0
vdrv VDRV 0 {vdd}

* BENCH DRIVERS
vhigh high 0 {vdd}
vlow low 0 0
vsrc_clk src_clk 0 pwl(0 0 1n 0 1.1n {vdd})
xdrv_clk src_clk VSS VSS VDRV VDRV CLK sky130_fd_sc_hd__buf_2
xdrv_sel high VSS VSS VDRV VDRV SEL sky130_fd_sc_hd__buf_2
xdrv_wel low VSS VSS VDRV VDRV WEL sky130_fd_sc_hd__buf_2
xdrv_rdyl high VSS VSS VDRV VDRV RDYL sky130_fd_sc_hd__buf_2
xdrv_clamp low VSS VSS VDRV VDRV CLAMP sky130_fd_sc_hd__buf_2

* KEY 0 1 0 0 1 1 0 1 ON DIGITS 7 TO 0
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
xdrv_key7 low VSS VSS VDRV VDRV KEY7 sky130_fd_sc_hd__buf_2
xdrv_keyn7 high VSS VSS VDRV VDRV KEYN7 sky130_fd_sc_hd__buf_2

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
* The other 14 words of the array are one wide stack device per line, gate on the line. The lines of digits 1 to 7
* also carry the replica word and the tie row of match_timing, 17 words in all, as in the array; the lines of digit 0
* stop at the tie row and carry 16. The miss word misses on SLB7, so its line is the heaviest of the array.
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

* Wire of the other 14 words, estimated from the extracted word's 1.35 fF a line and rounded up.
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
* Both words hold the key in care digits, so every digit leaves one stack with only its data device off and one with
* only its search device off, the most leakage a matching word can have. The miss word has digit 7 flipped and
* discharges through cell B of that digit alone. Every single-digit mismatch is the same stack on a lumped ML in
* the schematic, so this one stands for all of them, and mismatch varies its strength from sample to sample.
xmatch VSS
+ VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP
+ VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7
+ PCH_N ml_match miss_match VDD VDDP VSSA VSS tcam_word
xmiss VSS
+ VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP
+ VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7
+ PCH_N ml_miss miss_miss VDD VDDP VSSA VSS tcam_word

* STORED DATA
.ic v(xmatch.xd0.xa.d)=0 v(xmatch.xd0.xa.db)={vdd} v(xmatch.xd0.xb.d)={vdd} v(xmatch.xd0.xb.db)=0
.ic v(xmatch.xd1.xa.d)={vdd} v(xmatch.xd1.xa.db)=0 v(xmatch.xd1.xb.d)=0 v(xmatch.xd1.xb.db)={vdd}
.ic v(xmatch.xd2.xa.d)=0 v(xmatch.xd2.xa.db)={vdd} v(xmatch.xd2.xb.d)={vdd} v(xmatch.xd2.xb.db)=0
.ic v(xmatch.xd3.xa.d)=0 v(xmatch.xd3.xa.db)={vdd} v(xmatch.xd3.xb.d)={vdd} v(xmatch.xd3.xb.db)=0
.ic v(xmatch.xd4.xa.d)={vdd} v(xmatch.xd4.xa.db)=0 v(xmatch.xd4.xb.d)=0 v(xmatch.xd4.xb.db)={vdd}
.ic v(xmatch.xd5.xa.d)={vdd} v(xmatch.xd5.xa.db)=0 v(xmatch.xd5.xb.d)=0 v(xmatch.xd5.xb.db)={vdd}
.ic v(xmatch.xd6.xa.d)=0 v(xmatch.xd6.xa.db)={vdd} v(xmatch.xd6.xb.d)={vdd} v(xmatch.xd6.xb.db)=0
.ic v(xmatch.xd7.xa.d)={vdd} v(xmatch.xd7.xa.db)=0 v(xmatch.xd7.xb.d)=0 v(xmatch.xd7.xb.db)={vdd}

.ic v(xmiss.xd0.xa.d)=0 v(xmiss.xd0.xa.db)={vdd} v(xmiss.xd0.xb.d)={vdd} v(xmiss.xd0.xb.db)=0
.ic v(xmiss.xd1.xa.d)={vdd} v(xmiss.xd1.xa.db)=0 v(xmiss.xd1.xb.d)=0 v(xmiss.xd1.xb.db)={vdd}
.ic v(xmiss.xd2.xa.d)=0 v(xmiss.xd2.xa.db)={vdd} v(xmiss.xd2.xb.d)={vdd} v(xmiss.xd2.xb.db)=0
.ic v(xmiss.xd3.xa.d)=0 v(xmiss.xd3.xa.db)={vdd} v(xmiss.xd3.xb.d)={vdd} v(xmiss.xd3.xb.db)=0
.ic v(xmiss.xd4.xa.d)={vdd} v(xmiss.xd4.xa.db)=0 v(xmiss.xd4.xb.d)=0 v(xmiss.xd4.xb.db)={vdd}
.ic v(xmiss.xd5.xa.d)={vdd} v(xmiss.xd5.xa.db)=0 v(xmiss.xd5.xb.d)=0 v(xmiss.xd5.xb.db)={vdd}
.ic v(xmiss.xd6.xa.d)=0 v(xmiss.xd6.xa.db)={vdd} v(xmiss.xd6.xb.d)={vdd} v(xmiss.xd6.xb.db)=0
.ic v(xmiss.xd7.xa.d)=0 v(xmiss.xd7.xa.db)={vdd} v(xmiss.xd7.xb.d)={vdd} v(xmiss.xd7.xb.db)=0

* PRECHARGE LOAD
* Precharge gates of the other 14 words of the array, as one device.
xgates_pch VDDP PCH_N VDDP VDDP sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* FLAGS
xflag_match miss_match STROBE CLAMP MATCH_HIT VDDP VSS match_flag
xflag_miss miss_miss STROBE CLAMP MATCH_MISS VDDP VSS match_flag
xload_hit0 MATCH_HIT VSS VSS VDRV VDRV load_hit0 sky130_fd_sc_hd__inv_1
xload_hit1 MATCH_HIT VSS VSS VDRV VDRV load_hit1 sky130_fd_sc_hd__inv_1
xload_hit2 MATCH_HIT VSS VSS VDRV VDRV load_hit2 sky130_fd_sc_hd__inv_1
xload_hit3 MATCH_HIT VSS VSS VDRV VDRV load_hit3 sky130_fd_sc_hd__inv_1
xload_miss0 MATCH_MISS VSS VSS VDRV VDRV load_miss0 sky130_fd_sc_hd__inv_1
xload_miss1 MATCH_MISS VSS VSS VDRV VDRV load_miss1 sky130_fd_sc_hd__inv_1
xload_miss2 MATCH_MISS VSS VSS VDRV VDRV load_miss2 sky130_fd_sc_hd__inv_1
xload_miss3 MATCH_MISS VSS VSS VDRV VDRV load_miss3 sky130_fd_sc_hd__inv_1

* STROBE LOAD
* Clock inputs of the other 14 flag registers, sized as the dfstp_1 clock inverter times 14.
xclocks_p clocks_n STROBE VDDP VDDP sky130_fd_pr__pfet_01v8_hvt w=8.96 l=0.15 ad=2.6 as=2.6 pd=18.5 ps=18.5
xclocks_n clocks_n STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3

* TRIP FORCING
* The resistors isolate the force source during the search. For the trip they are altered to 1 Ohm and a second
* transient ramps both MLs up and down through the sense; the trip is the mean of the two crossings, which cancels
* the lag of the ramp. A DC sweep gives the same trip but takes about 50 Newton iterations a point on this deck.
vforce force 0 pwl(0 {0.1*vdd} 3n {0.1*vdd} 18n {0.9*vdd} 33n {0.1*vdd})
rforce_match ml_match force 1e12
rforce_miss ml_miss force 1e12

.tran 10p 4n
.save v(VDDP) v(STROBE) v(ml_match) v(ml_miss) v(miss_match) v(miss_miss) v(EV) v(SL0) v(SLB1)

.control
set wr_singlescale
set wr_vecnames
run

* SEARCH-LINE RISE
* EV at half supply to the slower of a true and a complement line at 90%, against the plan's 0.4 ns.
let half = 0.5*v(vddp)[0]
let high = 0.9*v(vddp)[0]
meas tran sl_rise trig v(ev) val=$&half rise=1 targ v(sl0) val=$&high rise=1
meas tran slb_rise trig v(ev) val=$&half rise=1 targ v(slb1) val=$&high rise=1
let t_sl_ns = 1e9*max(sl_rise, slb_rise)
print t_sl_ns

wrdata margin_search.txt v(VDDP) v(STROBE) v(ml_match) v(ml_miss) v(miss_miss)
alter rforce_match = 1
alter rforce_miss = 1
tran 0.5n 33n
wrdata margin_trip.txt v(VDDP) v(ml_match) v(miss_match) v(ml_miss) v(miss_miss)
.endc
.end
