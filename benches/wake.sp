* easematch wake bench: from the powered-down state to the first search and back, at the slowest CLK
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
* CLK at 70 MHz with the shortest high time that the pins allow (4 ns), the slowest CLK for which the
* wake-up time is stated. Rising edges are at 3, 17.29, 31.57, ... ns and falling edges 4 ns later. RST_N
* is low at the operating point and rises at 1 ns. WAKE rises 0.5 ns after the falling edge at 7 ns, the
* longest wait for the synchronizer, so the first search is at the edge at 74.43 ns. WAKE falls 0.5 ns after
* the edge at 88.71 ns, the longest wait before power-down starts.
vsrc_clk src_clk 0 pulse(0 {vdd} 2.95n 0.1n 0.1n 3.9n 14.2857n)
vsrc_rst_n src_rst_n 0 pwl(0 0 1n 0 1.1n {vdd})
vsrc_wake src_wake 0 pwl(0 0 7.45n 0 7.55n {vdd} 89.16n {vdd} 89.26n 0)

* TRANSIENT
* The step is limited to tmax; doc/failures.md records the run with a tenth of it.
.param tmax=200p
.tran 0.5n 165n 0 {tmax}

* PROBES
.include wake_probes.sp
.end
