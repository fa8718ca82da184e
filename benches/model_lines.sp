* model bench lines: currents, capacitances and sense of the word, and the header
.include ../spice/tcam_word.sp
.include ../spice/tcam_digit.sp

.param vdd=1.8
.csparam supply={vdd}

* SUPPLIES
vdd VDD 0 {vdd}
vddp VDDP 0 {vdd}
vssa VSSA 0 0
vss VSS 0 0

* SWEEPS
* Every current curve is a slow ramp of one source in a transient, not a DC sweep: under the HSPICE compatibility
* mode that the kit's models need, ngspice solves each point of a DC sweep from scratch, where a transient starts
* each step from the last. A ramp of t_sweep moves a node so slowly that its capacitance draws under 0.1 % of the
* smallest current read (about 35 nA against 174 uA for the header's 1.9 pF, 0.5 nA against 6 uA on the match
* line), and a maximum step of t_sweep/180 keeps the 181 points of a DC sweep. A source that has been given a
* wave follows it in every transient, so the levels of those sources are set as flat waves while another ramps;
* DC values set the biases of the AC runs and the sources that carry no wave.

* FORCED WORD
* The wordline is held high and the bit lines write digit 0 as a stored 0 and every other digit as X, so the
* latches hold their state through the sweeps. ML sits on two sources in series: mlsweep for the slow sweeps and
* mlramp, a fast triangle that gives the ML capacitance. The triangle tops out a little above VDDP so that both
* of its slopes cover the whole swing.
vsearch sl_forced 0 0
vprecharge pch_forced 0 {vdd}
vmlsweep ml_sweep 0 0
vmlramp ml_forced ml_sweep pwl(0 0 2n 0 4n {1.05*vdd} 5n {1.05*vdd} 7n 0)
xforced VDD
+ VDD VSS VSS VDD VSS VDD VSS VDD VSS VDD VSS VDD VSS VDD VSS VDD
+ VSS VDD VSS VDD VSS VDD VSS VDD VSS VDD VSS VDD VSS VDD VSS VDD
+ sl_forced VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ pch_forced ml_forced miss_forced VDD VDDP VSSA VSS tcam_word
xforced_load miss_forced strobe_forced VDDP VSS strobe_delay
xforced_flag miss_forced VSS VSS flag_forced VDDP VSS match_flag

* HELD WORD
* The same data, with ML and MISS on sources: the sense current into a held MISS, and the small-signal capacitance
* of MISS. MISS carries the replica's load, the strobe delay and a flag register that is never clocked.
vmlheld ml_held 0 {vdd}
vmissheld miss_held 0 0 ac 1
xheld VDD
+ VDD VSS VSS VDD VSS VDD VSS VDD VSS VDD VSS VDD VSS VDD VSS VDD
+ VSS VDD VSS VDD VSS VDD VSS VDD VSS VDD VSS VDD VSS VDD VSS VDD
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ pch_forced ml_held miss_held VDD VDDP VSSA VSS tcam_word
xheld_load miss_held strobe_held VDDP VSS strobe_delay
xheld_flag miss_held VSS VSS flag_held VDDP VSS match_flag

* HEADER
* VDDP of the header is a bench source of its own, swept for the currents of each step and ramped for the
* capacitance.
vweak weak_on 0 0
vstrong strong_on 0 0
vheader vddp_header 0 pwl(0 0 2n 0 4n {vdd} 5n {vdd} 7n 0)
xheader weak_on strong_on VDD vddp_header VSS power_header

.save v(miss_forced) i(vmlsweep) v(ml_forced) i(vmlramp) v(vddp_header) i(vheader) i(vmissheld)
.save v(ml_sweep) v(sl_forced) v(ml_held)

.control
set wr_singlescale
set wr_vecnames
let frequency_ac = 1e9
let ml_level = 0.75*supply
let miss_level = supply/2
let t_sweep = 100e-6
let t_step = t_sweep/180
let ramp_top = 1.05*supply

* MATCH LINE: STACK ON, KEEPER ALONE, PRECHARGE
alter @vmlramp[pwl] = [ 0 0 1 0 ]
alter @vheader[pwl] = [ 0 0 1 0 ]
alter @vmlsweep[pwl] = [ 0 0 $&t_sweep $&supply ]
alter @vsearch[pwl] = [ 0 $&supply 1 $&supply ]
tran $&t_step $&t_sweep 0 $&t_step
wrdata model_ml_stack.txt v(ml_sweep) v(miss_forced) i(vmlsweep)
alter @vsearch[pwl] = [ 0 0 1 0 ]
tran $&t_step $&t_sweep 0 $&t_step
wrdata model_ml_keeper.txt v(ml_sweep) v(miss_forced) i(vmlsweep)
alter @vprecharge[pwl] = [ 0 0 1 0 ]
tran $&t_step $&t_sweep 0 $&t_step
wrdata model_ml_precharge.txt v(ml_sweep) v(miss_forced) i(vmlsweep)
alter @vprecharge[pwl] = [ 0 $&supply 1 $&supply ]

* STACK AGAINST ITS SEARCH LINE, ML AT THREE QUARTERS OF VDDP
alter @vmlsweep[pwl] = [ 0 $&ml_level 1 $&ml_level ]
alter @vsearch[pwl] = [ 0 0 $&t_sweep $&supply ]
tran $&t_step $&t_sweep 0 $&t_step
wrdata model_sl_stack.txt v(sl_forced) i(vmlsweep)
alter @vsearch[pwl] = [ 0 0 1 0 ]
alter @vmlsweep[pwl] = [ 0 0 1 0 ]

* SENSE CURRENT INTO MISS HELD AT HALF VDDP
alter @vmissheld[pwl] = [ 0 $&miss_level 1 $&miss_level ]
alter @vmlheld[pwl] = [ 0 0 $&t_sweep $&supply ]
tran $&t_step $&t_sweep 0 $&t_step
wrdata model_sense.txt v(ml_held) i(vmissheld)
alter @vmissheld[pwl] = [ 0 0 1 0 ]
alter @vmlheld[pwl] = [ 0 $&supply 1 $&supply ]

* MISS CAPACITANCE, ML AT HALF VDDP
* The small-signal capacitance at 1 GHz, MISS at three levels; the sources' conductances fall in the real part.
alter vmlheld dc = $&miss_level
foreach share 0.25 0.5 0.75
  let bias = $share * supply
  alter vmissheld dc = $&bias
  ac lin 1 $&frequency_ac $&frequency_ac
  let c_miss = real(-imag(i(vmissheld))/(2*pi*frequency))
  print c_miss
end

* HEADER: WEAK STEP, BOTH STEPS, HOLD DEVICE
alter @vheader[pwl] = [ 0 0 $&t_sweep $&supply ]
alter vweak dc = $&supply
tran $&t_step $&t_sweep 0 $&t_step
wrdata model_header_weak.txt v(vddp_header) i(vheader)
alter vstrong dc = $&supply
tran $&t_step $&t_sweep 0 $&t_step
wrdata model_header_both.txt v(vddp_header) i(vheader)
alter vweak dc = 0
alter vstrong dc = 0
tran $&t_step $&t_sweep 0 $&t_step
wrdata model_header_hold.txt v(vddp_header) i(vheader)

* CAPACITANCE RAMPS
* Triangles on ML and on VDDP of the header, each topping out a little above the supply.
alter @vmlramp[pwl] = [ 0 0 2e-9 0 4e-9 $&ramp_top 5e-9 $&ramp_top 7e-9 0 ]
alter @vheader[pwl] = [ 0 0 2e-9 0 4e-9 $&supply 5e-9 $&supply 7e-9 0 ]
tran 10p 7n
wrdata model_ramps.txt v(ml_forced) i(vmlramp) v(vddp_header) i(vheader)
.endc
.end
