* Powered-down start of the whole macro, included by the wake, energy and search benches.
* The operating point is that of the sleeping macro. RST_N is low, so the sequencer holds the headers and
* footer off and the clamps on, and VDDP is held at 0 V. gmin is lowered to 1e-15 S so that VSSA settles on
* the leakage of the array rather than on the solver's own conductance.
.option gmin=1e-15 noopiter gminfactor=100
.ic v(xdut.xcore.vddp)=0

* REPLICA WORD
* Its wordline is VDDP, so it is written only while the periphery is powered. In power-down its latches are
* held like the array's, in the state that the tied bit lines write, to keep them off their metastable point.
.include replica_hold.sp

* Newton alone does not converge from this start, so the solve goes straight to dynamic gmin stepping
* (noopiter), in steps of up to a factor of 100. A start near the settled VSSA shortens it.
.nodeset v(xdut.xcore.vssa)=0.3
