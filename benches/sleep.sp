* easematch sleep bench: supply current powered down, contents kept, CLK running
.param vdd=1.8

* SUPPLIES
* Bench drivers and flag loads sit on their own supply, so VDD carries the macro alone.
vdd VDD 0 {vdd}
vss VSS 0 0
vdrv VDRV 0 {vdd}

.include macro.sp
.include pattern_energy.sp
.include replica_hold.sp

* CLOCK AND CONTROL
* CLK runs at 100 MHz, the fastest the pins allow, so the clock input and the gate of the sequencer's clock
* toggle all through the run. WAKE is low and RST_N is low in the operating point, so the sequencer is asleep:
* headers and footer off, clamps on. RST_N rises at 2 ns and the sequencer stays asleep.
vsrc_clk src_clk 0 pulse(0 {vdd} 9.95n 0.1n 0.1n 4.9n 10n)
vsrc_rst_n src_rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
vsrc_wake src_wake 0 0

* NO OPERATION
vsrc_se src_se 0 0
vsrc_we src_we 0 0
vsrc_key0 src_key0 0 0
vsrc_key1 src_key1 0 0
vsrc_key2 src_key2 0 0
vsrc_key3 src_key3 0 0
vsrc_key4 src_key4 0 0
vsrc_key5 src_key5 0 0
vsrc_key6 src_key6 0 0
vsrc_key7 src_key7 0 0
.include write_idle.sp

* OPERATING POINT AND TRANSIENT
* The operating point settles VDDP and VSSA on their leakage, at a gmin of 1e-15 S so that the solver's own
* conductance does not set them. A start near both lets Newton converge without gmin stepping, but dynamic gmin
* stepping from the start (noopiter), in steps of up to a factor of 100, reaches the same state sooner.
.option gmin=1e-15 noopiter gminfactor=100
.nodeset v(xdut.xcore.vddp)=0 v(xdut.xcore.vssa)=0.3
* The step is limited to tmax; doc/failures.md records the run with a tenth of it.
.param tmax=0.5n
.tran 0.5n 80n 0 {tmax}

* CHARGE COUNTERS
* Bench elements outside the macro. Over five whole clock periods, 22 to 72 ns (the window source), each
* counter puts a current into 1 fF, so its voltage is the charge in fC: qvdd the charge that VDD delivers,
* qclk the charge that flows into the CLK pin while CLK rises and stays high (the rising source: 50 ps
* before each rising edge to 50 ps before the falling one). The capacitors integrate with the solver's own
* rule, the same as every charge inside the macro, and the counted currents keep their sign, so the
* solver's ripple about zero cancels.
vwindow window 0 pwl(0 0 21.99n 0 22n 1 72n 1 72.01n 0)
vrising rising 0 pulse(0 1 9.9n 1p 1p 5n 10n)
bqvdd 0 qvdd i=-i(vdd)*v(window)
cqvdd qvdd 0 1f
rqvdd qvdd 0 1e12
bqclk 0 qclk i=i(vclk_pin)*v(window)*v(rising)
cqclk qclk 0 1f
rqclk qclk 0 1e12

* SAVED NODES
.save i(vdd) i(vclk_pin) v(VDD) v(CLK) v(READY) v(xdut.xcore.vddp) v(xdut.xcore.vssa) v(xdut.clamp)
+ v(xdut.strong_on) v(xdut.weak_on) v(xdut.clk_core) v(qvdd) v(qclk)

* SLEEP CURRENT
* The CLK driver sits on the bench supply, so the charge that each rising edge draws through the CLK pin is
* counted apart: charge per period times the clock rate, the current that the same energy would draw from VDD.
.control
run
let window = 50e-9
let periods = 5
meas tran q_vdd_fc find v(qvdd) at=72n
let i_vdd_ua = q_vdd_fc * 1e-15 / window * 1e6
print i_vdd_ua
meas tran q_clk_total_fc find v(qclk) at=72n
let q_clk_fc = q_clk_total_fc / periods
print q_clk_fc
let i_clk_ua = q_clk_total_fc * 1e-15 / window * 1e6
print i_clk_ua
let i_sleep_ua = i_vdd_ua + i_clk_ua
print i_sleep_ua
meas tran vddp_v avg v(xdut.xcore.vddp) from=22n to=72n
meas tran vssa_v avg v(xdut.xcore.vssa) from=22n to=72n
meas tran clamp_min_v min v(xdut.clamp) from=2n to=80n
meas tran vdd_v avg v(VDD) from=2n to=80n
let clamp_min_pct = clamp_min_v / vdd_v * 100
print clamp_min_pct
meas tran strong_on_max_v max v(xdut.strong_on) from=2n to=80n
meas tran weak_on_max_v max v(xdut.weak_on) from=2n to=80n
meas tran clk_core_max_v max v(xdut.clk_core) from=2n to=80n
.endc
.end
