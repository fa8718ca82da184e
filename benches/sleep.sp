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
* conductance does not set them. A start near both lets Newton converge without gmin stepping. The current is
* taken from the transient, over the last five clock periods.
.option gmin=1e-15
.nodeset v(xdut.xcore.vssa)=0.3 v(xdut.xcore.vddp)=0
.tran 0.5n 100n

* SAVED NODES
.save i(vdd) v(VDD) v(CLK) v(READY) v(xdut.xcore.vddp) v(xdut.xcore.vssa) v(xdut.clamp) v(xdut.strong_on) v(xdut.weak_on)

.control
run
meas tran i_avg avg i(vdd) from=50n to=100n
let i_sleep_ua = -i_avg * 1e6
print i_sleep_ua
meas tran vddp_v avg v(xdut.xcore.vddp) from=50n to=100n
meas tran vssa_v avg v(xdut.xcore.vssa) from=50n to=100n
meas tran clamp_min_v min v(xdut.clamp) from=2n to=100n
meas tran strong_on_max_v max v(xdut.strong_on) from=2n to=100n
meas tran weak_on_max_v max v(xdut.weak_on) from=2n to=100n
.endc
.end
