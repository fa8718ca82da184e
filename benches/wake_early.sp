* easematch wake bench with WAKE late in a CLK high phase: the shortest weak header step
.param vdd=1.8

* SUPPLIES
* VDD reaches the macro through a bench supply network of 1 ohm and 1 nH, so the strong header step shows its
* droop. Bench drivers and flag loads sit on their own supply, so VDD carries the macro alone.
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd_series 1
lvdd vdd_series VDD 1n
vss VSS 0 0
vdrv VDRV 0 {vdd}

.include macro.sp
.include powered_down.sp
.include pattern_wake.sp
.include wake_inputs.sp

* CLOCK AND CONTROL
* CLK at 100 MHz with rising edges at 2, 12, 22, ... ns. RST_N is low at the operating point and rises at 1 ns.
* WAKE rises 1.5 ns before CLK falls at 7 ns. The sequencer's clock gate passes that as an early edge to the
* synchronizer, so the strong step comes two edges later, at 22 ns, and VDDP has the shortest weak step to
* rise. At the slow corner a WAKE 0.25 ns before the fall came too late for the early edge, so 1.5 ns is used
* at every corner. WAKE stays high: the run ends after the edge at 52 ns that follows the first search, and
* the post is run with --wake-only. Power-down is judged by the wake bench.
vsrc_clk src_clk 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 4.9n 10n)
vsrc_rst_n src_rst_n 0 pwl(0 0 1n 0 1.1n {vdd})
vsrc_wake src_wake 0 pwl(0 0 5.45n 0 5.55n {vdd})

* TRANSIENT
* The step is limited to tmax; doc/failures.md records the run with a tenth of it.
.param tmax=200p
.tran 0.5n 56n 0 {tmax}

* PROBES
.include wake_probes.sp
.end
