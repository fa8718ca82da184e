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
* longest wait for the synchronizer, so the first search is at the edge at 74.43 ns. From there CLK runs at
* 100 MHz, the fastest the pins allow, so the six periods that the pin table gives for power-down are
* their shortest: WAKE falls 0.5 ns after the edge at 84.43 ns, the longest wait before power-down starts.
vsrc_clk src_clk 0 pwl(0 0 2.9500n 0 3.0500n {vdd} 6.9500n {vdd} 7.0500n 0 17.2357n 0 17.3357n {vdd}
+ 21.2357n {vdd} 21.3357n 0 31.5214n 0 31.6214n {vdd} 35.5214n {vdd} 35.6214n 0 45.8071n 0 45.9071n {vdd}
+ 49.8071n {vdd} 49.9071n 0 60.0929n 0 60.1929n {vdd} 64.0929n {vdd} 64.1929n 0 74.3786n 0 74.4786n {vdd}
+ 78.3786n {vdd} 78.4786n 0 84.3786n 0 84.4786n {vdd} 88.3786n {vdd} 88.4786n 0 94.3786n 0 94.4786n {vdd}
+ 98.3786n {vdd} 98.4786n 0 104.3786n 0 104.4786n {vdd} 108.3786n {vdd} 108.4786n 0 114.3786n 0
+ 114.4786n {vdd} 118.3786n {vdd} 118.4786n 0 124.3786n 0 124.4786n {vdd} 128.3786n {vdd} 128.4786n 0
+ 134.3786n 0 134.4786n {vdd} 138.3786n {vdd} 138.4786n 0)
vsrc_rst_n src_rst_n 0 pwl(0 0 1n 0 1.1n {vdd})
vsrc_wake src_wake 0 pwl(0 0 7.45n 0 7.55n {vdd} 84.88n {vdd} 84.98n 0)

* TRANSIENT
* The step is limited to tmax; doc/failures.md records the run with a tenth of it.
.param tmax=200p
.tran 0.5n 141n 0 {tmax}

* PROBES
.include wake_probes.sp
.end
