* model bench gates: clock phases, search-line driver, strobe delay and flag, each at its next-stage load
.include ../spice/tcam_word.sp
.include ../spice/tcam_digit.sp
.include ../spice/match_timing.sp

.param vdd=1.8
.csparam supply={vdd}
* The search bench found the strobe chain's edges late with ngspice's default truncation-error tolerance.
.option trtol=2

* SUPPLIES
vdd VDD 0 {vdd}
vddp VDDP 0 {vdd}
vssa VSSA 0 0
vss VSS 0 0
vdrv VDRV 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* CLOCK AND MODE
* CLK rises once at 2 ns. CLAMP presets the flags and RDYL is low until 1 ns, which clears an EV latch that
* powers up high.
vsrc_clk src_clk 0 pwl(0 0 2n 0 2.1n {vdd})
vsrc_clamp src_clamp 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vsrc_rdyl src_rdyl 0 pwl(0 0 1n 0 1.1n {vdd})
xdrv_clk src_clk VSS VSS VDRV VDRV CLK sky130_fd_sc_hd__buf_2
xdrv_sel high VSS VSS VDRV VDRV SEL sky130_fd_sc_hd__buf_2
xdrv_wel low VSS VSS VDRV VDRV WEL sky130_fd_sc_hd__buf_2
xdrv_rdyl src_rdyl VSS VSS VDRV VDRV RDYL sky130_fd_sc_hd__buf_2
xdrv_clamp src_clamp VSS VSS VDRV VDRV CLAMP sky130_fd_sc_hd__buf_2

* CLOCK PHASES
* STROBE resets EV here as in the macro, after EV has risen.
xphase CLK SEL WEL RDYL STROBE EV WPH PCH_N LATCH_N VDDP VSS clock_phase
xclamp_ev EV CLAMP VSS power_clamp

* EV LOAD: 16 SEARCH-LINE DRIVERS AND THE REPLICA'S
* Half the keys are high, as in a search. SL0 carries the load of its array line, 16 words and a clamp, so that
* the NAND of xsl0 sees its inverter as in the array; c_sl_array is the model bench's figure from the word.
xsl0 high EV SL0 VDDP VSS sl_driver
xslb0 low EV SLB0 VDDP VSS sl_driver
xsl1 high EV SL1 VDDP VSS sl_driver
xslb1 low EV SLB1 VDDP VSS sl_driver
xsl2 high EV SL2 VDDP VSS sl_driver
xslb2 low EV SLB2 VDDP VSS sl_driver
xsl3 high EV SL3 VDDP VSS sl_driver
xslb3 low EV SLB3 VDDP VSS sl_driver
xsl4 high EV SL4 VDDP VSS sl_driver
xslb4 low EV SLB4 VDDP VSS sl_driver
xsl5 high EV SL5 VDDP VSS sl_driver
xslb5 low EV SLB5 VDDP VSS sl_driver
xsl6 high EV SL6 VDDP VSS sl_driver
xslb6 low EV SLB6 VDDP VSS sl_driver
xsl7 high EV SL7 VDDP VSS sl_driver
xslb7 low EV SLB7 VDDP VSS sl_driver
xsl_replica VDDP EV SL_REPLICA VDDP VSS sl_driver
cload_sl0 SL0 VSS {c_sl_array}
xclamp_sl0 SL0 CLAMP VSS power_clamp

* DRIVER CURRENT AND OUTPUT CAPACITANCE
* The pull-up with its NAND on is swept at the output; idle, the output and its clamp give their capacitance.
vpull_ev pull_ev 0 {vdd}
vpull_sl pull_sl 0 0 ac 1
xpull high pull_ev pull_sl VDDP VSS sl_driver
xclamp_pull pull_sl low VSS power_clamp

* REPLICA SEARCH LINE AND A LINE THAT RUNS ON
* An idle replica with its ML precharged. A source on its dummy line gives that line's capacitance, and one on SL1
* what the replica word and the tie row add to an array line of digits 1 to 7.
xtiming low low replica_strobe low sl_runon VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VDD VDDP VSSA VSS match_timing
vreplica_sl xtiming.sl0 0 0 ac 1
vrunon_sl sl_runon 0 0 ac 1

* STROBE DELAY
* The input rises and falls in miss_edge, about as fast as MISS of the replica; the strobe pulses at 4 and 8 ns.
vsrc_miss src_miss 0 pwl(0 0 4n 0 {4e-9+miss_edge} {vdd} 6n {vdd} {6e-9+miss_edge} 0 8n 0 {8e-9+miss_edge} {vdd}
+ 10n {vdd} {10e-9+miss_edge} 0)
xdelay src_miss STROBE VDDP VSS strobe_delay
xclamp_strobe STROBE CLAMP VSS power_clamp

* FLAGS
* The observed flag takes 0 at the first strobe and 1 at the second, so its MATCH rises and then falls. The other
* flag clocks are the second register and a stand-in for 14, sized as the dfstp_1 clock inverter times 14.
vsrc_flag src_flag 0 pwl(0 0 7n 0 7.1n {vdd})
xdrv_flag src_flag VSS VSS VDRV VDRV flag_d sky130_fd_sc_hd__buf_2
xflag flag_d STROBE CLAMP MATCH VDDP VSS match_flag
xflag_other high STROBE CLAMP MATCH_OTHER VDDP VSS match_flag
xload0 MATCH VSS VSS VDRV VDRV load0 sky130_fd_sc_hd__inv_1
xload1 MATCH VSS VSS VDRV VDRV load1 sky130_fd_sc_hd__inv_1
xload2 MATCH VSS VSS VDRV VDRV load2 sky130_fd_sc_hd__inv_1
xload3 MATCH VSS VSS VDRV VDRV load3 sky130_fd_sc_hd__inv_1
xload_other0 MATCH_OTHER VSS VSS VDRV VDRV load_other0 sky130_fd_sc_hd__inv_1
xload_other1 MATCH_OTHER VSS VSS VDRV VDRV load_other1 sky130_fd_sc_hd__inv_1
xload_other2 MATCH_OTHER VSS VSS VDRV VDRV load_other2 sky130_fd_sc_hd__inv_1
xload_other3 MATCH_OTHER VSS VSS VDRV VDRV load_other3 sky130_fd_sc_hd__inv_1
xclocks_p clocks_n STROBE VDDP VDDP sky130_fd_pr__pfet_01v8_hvt w=8.96 l=0.15 ad=2.6 as=2.6 pd=18.5 ps=18.5
xclocks_n clocks_n STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.71 as=1.71 pd=12.3 ps=12.3

.param miss_edge=150p
.tran 10p 12n
.save v(CLK) v(EV) v(xsl0.sl_n) v(src_miss) v(STROBE) v(MATCH) i(vpull_sl) i(vreplica_sl) i(vrunon_sl) v(pull_sl)

.control
set wr_singlescale
set wr_vecnames
let frequency_ac = 1e9
let t_sweep = 100e-6
let t_step = t_sweep/180

* TRANSIENT
run
wrdata model_gates.txt v(CLK) v(EV) v(xsl0.sl_n) v(src_miss) v(STROBE) v(MATCH)

* DRIVER PULL-UP
* A slow ramp of the output in a transient, not a DC sweep, as in the line deck: ngspice's HSPICE compatibility
* mode solves every point of a DC sweep from scratch. The output's few femtofarads draw under a nanoampere at
* this rate, and the maximum step keeps 181 points. The deck's other waves are over within its first 12 ns.
alter @vpull_sl[pwl] = [ 0 0 $&t_sweep $&supply ]
tran $&t_step $&t_sweep 0 $&t_step
wrdata model_sl_pull.txt v(pull_sl) i(vpull_sl)

* DRIVER AND REPLICA LINE CAPACITANCE
* The small-signal capacitance at 1 GHz, at five levels of the line; conductances fall in the real part.
alter vpull_ev dc = 0
alter @vreplica_sl[acmag] = 0
alter @vrunon_sl[acmag] = 0
foreach share 0.1 0.3 0.5 0.7 0.9
  let bias = $share * supply
  alter vpull_sl dc = $&bias
  ac lin 1 $&frequency_ac $&frequency_ac
  let c_sl_driver = real(-imag(i(vpull_sl))/(2*pi*frequency))
  print c_sl_driver
end
alter vpull_sl dc = 0
alter @vpull_sl[acmag] = 0
alter @vreplica_sl[acmag] = 1
foreach share 0.1 0.3 0.5 0.7 0.9
  let bias = $share * supply
  alter vreplica_sl dc = $&bias
  ac lin 1 $&frequency_ac $&frequency_ac
  let c_sl_replica = real(-imag(i(vreplica_sl))/(2*pi*frequency))
  print c_sl_replica
end
alter vreplica_sl dc = 0
alter @vreplica_sl[acmag] = 0
alter @vrunon_sl[acmag] = 1
foreach share 0.1 0.3 0.5 0.7 0.9
  let bias = $share * supply
  alter vrunon_sl dc = $&bias
  ac lin 1 $&frequency_ac $&frequency_ac
  let c_sl_runon = real(-imag(i(vrunon_sl))/(2*pi*frequency))
  print c_sl_runon
end
.endc
.end
