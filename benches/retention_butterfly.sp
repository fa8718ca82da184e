* easematch retention butterfly: hold curves of one cell with VSSA at the value the core solved
.include ../spice/tcam_word.sp
.include ../spice/tcam_digit.sp

.param vdd=1.62
.param vssa=0

* SUPPLIES
vdd VDD 0 {vdd}
vss VSS 0 0
vvssa VSSA 0 {vssa}

* WORD, POWERED DOWN
* Search lines, wordline and bitlines are clamped to VSS and the precharge is off, as in the core.
xret VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS ret_ml ret_miss VDD VSS VSSA VSS tcam_word

* STORAGE NODE FORCING
* Each node is forced by a transconductance from its own sweep source. The gain of the one not in use is
* set to zero, which removes it exactly, so one cell gives both transfer curves in the same run.
vforce_d force_d 0 0
vforce_db force_db 0 0
gforce_d 0 xret.xd0.xa.d force_d xret.xd0.xa.d 0
gforce_db 0 xret.xd0.xa.db force_db xret.xd0.xa.db 0

.option gmin=1e-15

* SWEEPS
* Each curve is a slow ramp of its source in a transient, not a DC sweep: under the HSPICE compatibility mode
* that the kit's models need, ngspice solves each point of a DC sweep from scratch, where a transient starts each
* step from the last. At ss_cold the powered-down cell passes only nanoamperes at its trip, so the free node lags
* a fast ramp: 100 us added up to 22 mV to a margin. Over 1 s every margin of the ss_cold and ff_hot samples came
* within 0.65 mV of its DC sweeps', and the maximum step keeps the 5 mV of a DC sweep's step.
.control
set strict_errorhandling
set wr_singlescale
set wr_vecnames
op
* The operating point's vectors go with its plot, so the figures that the ramps need are kept as variables.
let supply = v(vdd)
let t_sweep = 1
let t_step = t_sweep*0.005/supply
set supply_value = $&supply
set t_sweep_value = $&t_sweep
set t_step_value = $&t_step
alter gforce_d gain = 1000
alter @vforce_d[pwl] = [ 0 0 $t_sweep_value $supply_value ]
tran $t_step_value $t_sweep_value 0 $t_step_value
wrdata butterfly_d.txt v(xret.xd0.xa.d) v(xret.xd0.xa.db)
alter gforce_d gain = 0
alter gforce_db gain = 1000
alter @vforce_db[pwl] = [ 0 0 $t_sweep_value $supply_value ]
tran $t_step_value $t_sweep_value 0 $t_step_value
wrdata butterfly_db.txt v(xret.xd0.xa.d) v(xret.xd0.xa.db)
.endc
.end
