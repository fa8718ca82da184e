* easematch wake bench: from the powered-down state to the first search and back
.param vdd=1.8

* SUPPLIES
* Bench drivers and flag loads sit on their own supply, so VDD carries the macro alone.
vdd VDD 0 {vdd}
vss VSS 0 0
vdrv VDRV 0 {vdd}

.include macro.sp
.include powered_down.sp
.include pattern_wake.sp
.include wake_inputs.sp

* CLOCK AND CONTROL
* CLK at 100 MHz with rising edges at 10, 20, ... ns. RST_N is low at the operating point and rises at
* 2 ns. WAKE rises just after a falling CLK edge, the longest wait for the synchronizer, and falls after
* the first searches.
vsrc_clk src_clk 0 pulse(0 {vdd} 9.95n 0.1n 0.1n 4.9n 10n)
vsrc_rst_n src_rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
vsrc_wake src_wake 0 pwl(0 0 25.45n 0 25.55n {vdd} 95.45n {vdd} 95.55n 0)

* TRANSIENT
* A step of at most 50 ps: with the default 0.5 ns step the array latches of the slow corner were seen to
* land in the wrong state while the latched write phase collapsed, which a finer step does not show.
.tran 0.5n 160n 0 50p

* PROBES
.include wake_probes.sp
.end
