* flag register setup: the latest MISS edge before STROBE that match_flag still takes

.param vdd=1.8
.param offset=0
.param miss_edge=150p
.csparam supply={vdd}

* SUPPLIES
vdd VDD 0 {vdd}
vddp VDDP 0 {vdd}
vss VSS 0 0
vdrv VDRV 0 {vdd}
vlow low 0 0

* STROBE
* strobe_delay rises at 3 ns and 8 ns, into the clocks of 16 flag registers as in the macro. The first strobe loads
* the old MISS, and the second is the one judged.
vsrc_strobe src_strobe 0 pwl(0 0 3n 0 3.1n {vdd} 5n {vdd} 5.1n 0 8n 0 8.1n {vdd} 10n {vdd} 10.1n 0)
xdelay src_strobe STROBE VDDP VSS strobe_delay

* MISS
* MISS changes once, at 8 ns plus offset, through a bench driver. The falling case is the complement.
vsrc_rise src_rise 0 pwl(0 0 {8e-9+offset} 0 {8e-9+offset+miss_edge} {vdd})
vsrc_fall src_fall 0 pwl(0 {vdd} {8e-9+offset} {vdd} {8e-9+offset+miss_edge} 0)
xdrv_rise src_rise VSS VSS VDRV VDRV miss_rise sky130_fd_sc_hd__buf_2
xdrv_fall src_fall VSS VSS VDRV VDRV miss_fall sky130_fd_sc_hd__buf_2
xflag_rise miss_rise STROBE low MATCH_RISE VDDP VSS match_flag
xflag_fall miss_fall STROBE low MATCH_FALL VDDP VSS match_flag

* FLAG LOADS
* Four inv_1 inputs on each pin, and the clocks of the other 14 registers, sized as the dfstp_1 clock inverter
* times 14.
xload_rise0 MATCH_RISE VSS VSS VDRV VDRV load_rise0 sky130_fd_sc_hd__inv_1
xload_rise1 MATCH_RISE VSS VSS VDRV VDRV load_rise1 sky130_fd_sc_hd__inv_1
xload_rise2 MATCH_RISE VSS VSS VDRV VDRV load_rise2 sky130_fd_sc_hd__inv_1
xload_rise3 MATCH_RISE VSS VSS VDRV VDRV load_rise3 sky130_fd_sc_hd__inv_1
xload_fall0 MATCH_FALL VSS VSS VDRV VDRV load_fall0 sky130_fd_sc_hd__inv_1
xload_fall1 MATCH_FALL VSS VSS VDRV VDRV load_fall1 sky130_fd_sc_hd__inv_1
xload_fall2 MATCH_FALL VSS VSS VDRV VDRV load_fall2 sky130_fd_sc_hd__inv_1
xload_fall3 MATCH_FALL VSS VSS VDRV VDRV load_fall3 sky130_fd_sc_hd__inv_1
xclocks_p clocks_n STROBE VDDP VDDP sky130_fd_pr__pfet_01v8_hvt w=8.96 l=0.15 ad=2.6 as=2.6 pd=18.5 ps=18.5
xclocks_n clocks_n STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3

.tran 10p 12n
.save v(STROBE) v(miss_rise) v(miss_fall) v(MATCH_RISE) v(MATCH_FALL)

.control
set wr_singlescale
set wr_vecnames
let half = supply/2

* SWEEP OF THE MISS EDGE
* From 0.3 ns before the second strobe's input edge to 0.9 ns after it, in 5 ps steps. Every point prints the
* edge's lead over STROBE at half supply and both pins 1.5 ns after the strobe.
let offset_now = -0.3e-9
while offset_now < 0.9e-9
  alterparam offset = $&offset_now
  reset
  run
  meas tran strobe_at when v(strobe)=$&half rise=2
  meas tran rise_at when v(miss_rise)=$&half rise=1
  meas tran fall_at when v(miss_fall)=$&half fall=1
  let judged = strobe_at + 1.5e-9
  meas tran match_rise find v(match_rise) at=$&judged
  meas tran match_fall find v(match_fall) at=$&judged
  let lead_rise = strobe_at - rise_at
  let lead_fall = strobe_at - fall_at
  echo "flag_point rise $&lead_rise $&match_rise $&supply"
  echo "flag_point fall $&lead_fall $&match_fall $&supply"
  let offset_now = offset_now + 5e-12
end
.endc
.end
