* easematch wake bench with the input latches powering up at 1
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
* CLK runs at 10 MHz (rising edges at 10, 110, ... 410 ns) through the wake-up, so the input latches
* hold their power-up state for the 50 ns high phase. RST_N is low at the operating point and rises at
* 2 ns. WAKE rises just after the edge at 10 ns. After the first search at 410 ns CLK runs at 100 MHz,
* only to shorten the power-down part of the run.
vsrc_clk src_clk 0 pwl(0 0 9.95n 0 10.05n {vdd} 59.95n {vdd} 60.05n 0 109.95n 0 110.05n {vdd}
+ 159.95n {vdd} 160.05n 0 209.95n 0 210.05n {vdd} 259.95n {vdd} 260.05n 0 309.95n 0 310.05n {vdd}
+ 359.95n {vdd} 360.05n 0 409.95n 0 410.05n {vdd} 459.95n {vdd} 460.05n 0 469.95n 0 470.05n {vdd}
+ 474.95n {vdd} 475.05n 0 479.95n 0 480.05n {vdd} 484.95n {vdd} 485.05n 0 489.95n 0 490.05n {vdd}
+ 494.95n {vdd} 495.05n 0 499.95n 0 500.05n {vdd} 504.95n {vdd} 505.05n 0 509.95n 0 510.05n {vdd}
+ 514.95n {vdd} 515.05n 0 519.95n 0 520.05n {vdd} 524.95n {vdd} 525.05n 0 529.95n 0 530.05n {vdd}
+ 534.95n {vdd} 535.05n 0 539.95n 0 540.05n {vdd} 544.95n {vdd} 545.05n 0 549.95n 0 550.05n {vdd}
+ 554.95n {vdd} 555.05n 0)
vsrc_rst_n src_rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
vsrc_wake src_wake 0 pwl(0 0 10.45n 0 10.55n {vdd} 475.45n {vdd} 475.55n 0)

* LATCHES AT 1
* The SE, WE and READY input latches start holding 1. VDDP is at 0 V, so a full-swing node would
* discharge into it at once. The storage node is held at 0.5 V and its complement at 0 V instead, which
* makes the latch come up holding 1 as VDDP ramps. wel_peak_v shows that it did.
.ic v(xdut.xcore.xinput.xlse.a_560_47#)=0.5 v(xdut.xcore.xinput.xlse.a_715_21#)=0
.ic v(xdut.xcore.xinput.xlwe.a_560_47#)=0.5 v(xdut.xcore.xinput.xlwe.a_715_21#)=0
.ic v(xdut.xcore.xinput.xlready.a_561_413#)=0.5 v(xdut.xcore.xinput.xlready.a_724_21#)=0

* TRANSIENT
* A step of at most 50 ps: with the default 0.5 ns step the array latches of the slow corner were seen to
* land in the wrong state while the latched write phase collapsed, which a finer step does not show.
.tran 0.5n 540n 0 50p

* PROBES
.include wake_probes.sp
.end
