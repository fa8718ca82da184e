* SAVED NODES
* Pins and controls for the wake post, then both storage nodes of every cell.
.save v(CLK) v(WAKE) v(READY) v(MATCH0) v(MATCH1) v(MATCH2) v(MATCH3) v(MATCH4) v(MATCH5) v(MATCH6) v(MATCH7)
+ v(MATCH8) v(MATCH9) v(MATCH10) v(MATCH11) v(MATCH12) v(MATCH13) v(MATCH14) v(MATCH15) v(xdut.xcore.vddp)
+ v(xdut.xcore.vssa) v(xdut.xcore.strobe) v(xdut.strong_on) v(xdut.weak_on) v(xdut.clamp) v(xdut.xcore.wph)
+ v(xdut.xcore.wel) v(xdut.xcore.rdyl) v(VDD) i(vdd)

.control
set wr_singlescale
set wr_vecnames
run
wrdata wake_pins.txt v(CLK) v(WAKE) v(READY) v(MATCH0) v(MATCH1) v(MATCH2) v(MATCH3) v(MATCH4) v(MATCH5) v(MATCH6) v(MATCH7) v(MATCH8) v(MATCH9) v(MATCH10) v(MATCH11) v(MATCH12) v(MATCH13) v(MATCH14) v(MATCH15) v(xdut.xcore.vddp) v(xdut.xcore.vssa) v(xdut.xcore.strobe) v(xdut.strong_on) v(xdut.weak_on) v(xdut.clamp) v(xdut.xcore.wph) v(xdut.xcore.wel) v(xdut.xcore.rdyl) v(VDD) i(vdd)
.endc

* STORED CELLS
.include wake_cells.sp
