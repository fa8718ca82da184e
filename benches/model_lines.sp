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

* FORCED WORD
* The wordline is held high and the bit lines write digit 0 as a stored 0 and every other digit as X, so the
* latches hold their state in a DC sweep. ML sits on two sources in series: mlsweep for the DC sweeps and
* mlramp, a triangle that gives the ML capacitance from the transient. The triangle tops out a little above VDDP
* so that both of its slopes cover the whole swing.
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

.tran 10p 7n
.save v(miss_forced) i(vmlsweep) v(ml_forced) i(vmlramp) v(vddp_header) i(vheader) i(vmissheld)

.control
set wr_singlescale
set wr_vecnames
let step = supply/180
let frequency_ac = 1e9
let ml_level = 0.75*supply
let miss_level = supply/2

* MATCH LINE: STACK ON, KEEPER ALONE, PRECHARGE
alter vsearch dc = $&supply
dc vmlsweep 0 $&supply $&step
wrdata model_ml_stack.txt v(miss_forced) i(vmlsweep)
alter vsearch dc = 0
dc vmlsweep 0 $&supply $&step
wrdata model_ml_keeper.txt v(miss_forced) i(vmlsweep)
alter vprecharge dc = 0
dc vmlsweep 0 $&supply $&step
wrdata model_ml_precharge.txt v(miss_forced) i(vmlsweep)
alter vprecharge dc = $&supply

* STACK AGAINST ITS SEARCH LINE, ML AT THREE QUARTERS OF VDDP
alter vmlsweep dc = $&ml_level
dc vsearch 0 $&supply $&step
wrdata model_sl_stack.txt i(vmlsweep)
alter vmlsweep dc = 0

* SENSE CURRENT INTO MISS HELD AT HALF VDDP
alter vmissheld dc = $&miss_level
dc vmlheld 0 $&supply $&step
wrdata model_sense.txt i(vmissheld)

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
alter vweak dc = $&supply
dc vheader 0 $&supply $&step
wrdata model_header_weak.txt i(vheader)
alter vstrong dc = $&supply
dc vheader 0 $&supply $&step
wrdata model_header_both.txt i(vheader)
alter vweak dc = 0
alter vstrong dc = 0
dc vheader 0 $&supply $&step
wrdata model_header_hold.txt i(vheader)

* CAPACITANCE RAMPS
run
wrdata model_ramps.txt v(ml_forced) i(vmlramp) v(vddp_header) i(vheader)
.endc
.end
