* Powered-down start of the whole macro, included by the wake, latched wake and search benches.
* The operating point is that of the sleeping macro. RST_N is low, so the sequencer holds the headers and
* footer off and the clamps on, and VDDP is held at 0 V. gmin is lowered to 1e-15 S so that VSSA settles on
* the leakage of the array rather than on the solver's own conductance.
.option gmin=1e-15
.ic v(xdut.xcore.vddp)=0

* REPLICA WORD
* Its wordline is VDDP, so it is written only while the periphery is powered. In power-down its latches are
* held like the array's, in the state that the tied bit lines write, to keep them off their metastable point.
.ic v(xdut.xcore.xtiming.xw.xd0.xa.d)={vdd} v(xdut.xcore.xtiming.xw.xd0.xb.db)={vdd} v(xdut.xcore.xtiming.xw.xd1.xa.db)={vdd} v(xdut.xcore.xtiming.xw.xd1.xb.db)={vdd}
.ic v(xdut.xcore.xtiming.xw.xd2.xa.db)={vdd} v(xdut.xcore.xtiming.xw.xd2.xb.db)={vdd} v(xdut.xcore.xtiming.xw.xd3.xa.db)={vdd} v(xdut.xcore.xtiming.xw.xd3.xb.db)={vdd}
.ic v(xdut.xcore.xtiming.xw.xd4.xa.db)={vdd} v(xdut.xcore.xtiming.xw.xd4.xb.db)={vdd} v(xdut.xcore.xtiming.xw.xd5.xa.db)={vdd} v(xdut.xcore.xtiming.xw.xd5.xb.db)={vdd}
.ic v(xdut.xcore.xtiming.xw.xd6.xa.db)={vdd} v(xdut.xcore.xtiming.xw.xd6.xb.db)={vdd} v(xdut.xcore.xtiming.xw.xd7.xa.db)={vdd} v(xdut.xcore.xtiming.xw.xd7.xb.db)={vdd}

* A start near the settled VSSA lets Newton converge without gmin stepping.
.nodeset v(xdut.xcore.vssa)=0.3
