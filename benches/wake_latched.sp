* easematch wake bench with the input latches powering up at 1
.param vdd=1.8

* SUPPLIES
* VDD reaches the macro through a bench supply network of 1 ohm and 1 nH, as in the wake bench. Bench drivers
* and flag loads sit on their own supply, so VDD carries the macro alone.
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
* CLK is high for 40 ns from the edge at 10 ns, so the input latches would hold their power-up state through a
* high phase that outlasts the VDDP ramp. RST_N is low at the operating point and rises at 2 ns. WAKE rises just
* after the edge at 10 ns, which the sequencer takes as an early edge. The latches open when CLK first falls,
* at 50 ns, and hold real inputs from then on, so from the next edge at 60 ns CLK runs at 100 MHz: the strong
* step at 70 ns, READY at 80 ns and the first search at 90 ns. The run ends after the edge at 100 ns that
* follows it. WAKE stays high and the post is run with --wake-only; power-down is judged by the wake bench.
vsrc_clk src_clk 0 pwl(0 0 9.95n 0 10.05n {vdd} 49.95n {vdd} 50.05n 0 59.95n 0 60.05n {vdd}
+ 64.95n {vdd} 65.05n 0 69.95n 0 70.05n {vdd} 74.95n {vdd} 75.05n 0 79.95n 0 80.05n {vdd}
+ 84.95n {vdd} 85.05n 0 89.95n 0 90.05n {vdd} 94.95n {vdd} 95.05n 0 99.95n 0 100.05n {vdd})
vsrc_rst_n src_rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
vsrc_wake src_wake 0 pwl(0 0 10.45n 0 10.55n {vdd})

* LATCHES AT 1
* The SE, WE and READY input latches start holding 1. VDDP is at 0 V, so a full-swing node would
* discharge into it at once. The storage node is held at 0.5 V and its complement at 0 V instead, which
* makes the latch come up holding 1 as VDDP ramps. wel_peak_v shows that it did.
.ic v(xdut.xcore.xinput.xlse.a_560_47#)=0.5 v(xdut.xcore.xinput.xlse.a_715_21#)=0
.ic v(xdut.xcore.xinput.xlwe.a_560_47#)=0.5 v(xdut.xcore.xinput.xlwe.a_715_21#)=0
.ic v(xdut.xcore.xinput.xlready.a_561_413#)=0.5 v(xdut.xcore.xinput.xlready.a_724_21#)=0

* TRANSIENT
* The step is limited to tmax; doc/failures.md records the run with a tenth of it.
.param tmax=200p
.tran 0.5n 104n 0 {tmax}

* PROBES
.include wake_probes.sp
.end
