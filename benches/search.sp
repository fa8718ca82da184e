* easematch search bench: pattern written through the write path, sixteen searches
.param vdd=1.8
* The step is limited to tmax; doc/failures.md records the run with a tenth of it. The truncation-error
* tolerance is tightened from ngspice's 7 to 4: with 7, the edges of the always-on clock gate and the strobe
* chain came out about 45 ps late at ss_cold, whatever the maximum step down to 50 ps. 2 gave search times
* 0.7% (ss_cold) to 1.0% (ff_hot) shorter for a sixth more run time.
.param tmax=0.5n
.option trtol=4

* SUPPLIES
* Bench drivers and flag loads sit on their own supply, so VDD carries the macro alone.
vdd VDD 0 {vdd}
vss VSS 0 0
vdrv VDRV 0 {vdd}

* MACRO WITH ITS INPUT DRIVERS AND FLAG LOADS
.include macro.sp

* RESET START, WITHOUT AN OPERATING POINT
.include reset_state.sp

* STIMULUS, RESET STATE AND PROBES
.include search_stimulus.sp
.end
