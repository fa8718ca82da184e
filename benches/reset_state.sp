* Reset start of the whole macro, for the benches that wake it before they judge anything.
* The run has no operating point (.tran ... uic). RST_N is low, the VDD node starts at the supply, and every
* node that no .ic sets starts at 0 V. The deck's pattern include sets the high node of every array cell, as
* the power-up state of silicon would, and the replica word starts in the state that its tied bit lines
* write. The header gates also start at 0 V, so both header steps conduct until the always-on drivers have
* charged them, and VDDP rises part way before WAKE (about 0.2 to 0.8 V in the wake benches when they were
* tried from this start). Benches that judge the wake-up itself therefore start from the powered-down
* operating point instead (powered_down.sp).
.ic v(VDD)={vdd}
.include replica_hold.sp
