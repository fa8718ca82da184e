* easematch search energy bench: every word mismatches the key and its complement
.param vdd=1.8

* SUPPLIES
* Bench drivers and flag loads sit on their own supply, so VDD carries the macro alone.
vdd VDD 0 {vdd}
vss VSS 0 0
vdrv VDRV 0 {vdd}

.include macro.sp
.include reset_state.sp
.include pattern_energy.sp

* CLOCK AND CONTROL
* CLK at 100 MHz with rising edges at 10, 20, ... ns. The macro starts from the reset state, powered down,
* and wakes up before the first search, so no operating point is solved. RST_N rises at 2 ns and WAKE at
* 5.5 ns, so READY rises at 40 ns and the first search is at 50 ns.
vsrc_clk src_clk 0 pulse(0 {vdd} 9.95n 0.1n 0.1n 4.9n 10n)
vsrc_rst_n src_rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
vsrc_wake src_wake 0 pwl(0 0 5.45n 0 5.55n {vdd})

* SEARCHES
* SE is high throughout. The key changes 2.45 ns after each rising edge, while the input latches are
* closed, between 0x0F and 0xF0.
vsrc_se src_se 0 {vdd}
vsrc_we src_we 0 0
vsrc_key0 src_key0 0 pulse(0 {vdd} 2.45n 0.1n 0.1n 9.9n 20n)
vsrc_key1 src_key1 0 pulse(0 {vdd} 2.45n 0.1n 0.1n 9.9n 20n)
vsrc_key2 src_key2 0 pulse(0 {vdd} 2.45n 0.1n 0.1n 9.9n 20n)
vsrc_key3 src_key3 0 pulse(0 {vdd} 2.45n 0.1n 0.1n 9.9n 20n)
vsrc_key4 src_key4 0 pulse({vdd} 0 2.45n 0.1n 0.1n 9.9n 20n)
vsrc_key5 src_key5 0 pulse({vdd} 0 2.45n 0.1n 0.1n 9.9n 20n)
vsrc_key6 src_key6 0 pulse({vdd} 0 2.45n 0.1n 0.1n 9.9n 20n)
vsrc_key7 src_key7 0 pulse({vdd} 0 2.45n 0.1n 0.1n 9.9n 20n)
.include write_idle.sp

* The step is limited to tmax; doc/failures.md records the run with a tenth of it.
.param tmax=0.5n
.tran 0.5n 160n 0 {tmax} uic

* SAVED NODES
.save i(vdd) v(VDD) v(xdut.xcore.strobe) v(MATCH0) v(MATCH1) v(MATCH2) v(MATCH3) v(MATCH4) v(MATCH5) v(MATCH6) v(MATCH7) v(MATCH8) v(MATCH9) v(MATCH10) v(MATCH11) v(MATCH12) v(MATCH13) v(MATCH14) v(MATCH15)

* ENERGY
* Eight searches from 78 to 158 ns, four with each key, after the first searches at 50 to 70 ns.
.control
run
let power = -i(vdd) * v(vdd)
meas tran e_window integ power from=78n to=158n
let e_search_pj = e_window / 8 * 1e12
print e_search_pj
let half = v(vdd)[0] / 2
meas tran t_strobe_first when v(xdut.xcore.strobe)=$&half rise=1 td=78n
meas tran t_strobe_last when v(xdut.xcore.strobe)=$&half rise=8 td=78n
let strobe_span_ns = (t_strobe_last - t_strobe_first) * 1e9
print strobe_span_ns
let flags_high = 0
meas tran match_max0 max v(MATCH0) from=78n to=158n
if match_max0 > half
  let flags_high = flags_high + 1
end
meas tran match_max1 max v(MATCH1) from=78n to=158n
if match_max1 > half
  let flags_high = flags_high + 1
end
meas tran match_max2 max v(MATCH2) from=78n to=158n
if match_max2 > half
  let flags_high = flags_high + 1
end
meas tran match_max3 max v(MATCH3) from=78n to=158n
if match_max3 > half
  let flags_high = flags_high + 1
end
meas tran match_max4 max v(MATCH4) from=78n to=158n
if match_max4 > half
  let flags_high = flags_high + 1
end
meas tran match_max5 max v(MATCH5) from=78n to=158n
if match_max5 > half
  let flags_high = flags_high + 1
end
meas tran match_max6 max v(MATCH6) from=78n to=158n
if match_max6 > half
  let flags_high = flags_high + 1
end
meas tran match_max7 max v(MATCH7) from=78n to=158n
if match_max7 > half
  let flags_high = flags_high + 1
end
meas tran match_max8 max v(MATCH8) from=78n to=158n
if match_max8 > half
  let flags_high = flags_high + 1
end
meas tran match_max9 max v(MATCH9) from=78n to=158n
if match_max9 > half
  let flags_high = flags_high + 1
end
meas tran match_max10 max v(MATCH10) from=78n to=158n
if match_max10 > half
  let flags_high = flags_high + 1
end
meas tran match_max11 max v(MATCH11) from=78n to=158n
if match_max11 > half
  let flags_high = flags_high + 1
end
meas tran match_max12 max v(MATCH12) from=78n to=158n
if match_max12 > half
  let flags_high = flags_high + 1
end
meas tran match_max13 max v(MATCH13) from=78n to=158n
if match_max13 > half
  let flags_high = flags_high + 1
end
meas tran match_max14 max v(MATCH14) from=78n to=158n
if match_max14 > half
  let flags_high = flags_high + 1
end
meas tran match_max15 max v(MATCH15) from=78n to=158n
if match_max15 > half
  let flags_high = flags_high + 1
end
print flags_high
.endc
.end
