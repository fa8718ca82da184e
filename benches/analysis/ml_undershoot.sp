* match-line undershoot: one word with one digit mismatched, its high search lines released at the end
.include ../../spice/tcam_word.sp
.include ../../spice/tcam_digit.sp

.param vdd=1.8
.param stagger=0

* SUPPLIES
vdd VDD 0 {vdd}
vddp VDDP 0 {vdd}
vssa VSSA 0 0
vss VSS 0 0
vdrv VDRV 0 {vdd}

* PRECHARGE AND SEARCH LINES
* Precharge ends at 1 ns and the key 0xff rises on SL0 to SL7 at 2 ns. The lines fall at 5 ns, together or one
* after another with the given stagger, SL7 last.
vsrc_pch src_pch 0 pwl(0 0 1n 0 1.1n {vdd})
xdrv_pch src_pch VSS VSS VDRV VDRV PCH_N sky130_fd_sc_hd__buf_2
vsrc_sl0 src_sl0 0 pwl(0 0 2n 0 2.1n {vdd} {5n+0*stagger} {vdd} {5.1n+0*stagger} 0)
vsrc_sl1 src_sl1 0 pwl(0 0 2n 0 2.1n {vdd} {5n+1*stagger} {vdd} {5.1n+1*stagger} 0)
vsrc_sl2 src_sl2 0 pwl(0 0 2n 0 2.1n {vdd} {5n+2*stagger} {vdd} {5.1n+2*stagger} 0)
vsrc_sl3 src_sl3 0 pwl(0 0 2n 0 2.1n {vdd} {5n+3*stagger} {vdd} {5.1n+3*stagger} 0)
vsrc_sl4 src_sl4 0 pwl(0 0 2n 0 2.1n {vdd} {5n+4*stagger} {vdd} {5.1n+4*stagger} 0)
vsrc_sl5 src_sl5 0 pwl(0 0 2n 0 2.1n {vdd} {5n+5*stagger} {vdd} {5.1n+5*stagger} 0)
vsrc_sl6 src_sl6 0 pwl(0 0 2n 0 2.1n {vdd} {5n+6*stagger} {vdd} {5.1n+6*stagger} 0)
vsrc_sl7 src_sl7 0 pwl(0 0 2n 0 2.1n {vdd} {5n+7*stagger} {vdd} {5.1n+7*stagger} 0)
xdrv_sl0 src_sl0 VSS VSS VDRV VDRV SL0 sky130_fd_sc_hd__buf_2
xdrv_sl1 src_sl1 VSS VSS VDRV VDRV SL1 sky130_fd_sc_hd__buf_2
xdrv_sl2 src_sl2 VSS VSS VDRV VDRV SL2 sky130_fd_sc_hd__buf_2
xdrv_sl3 src_sl3 VSS VSS VDRV VDRV SL3 sky130_fd_sc_hd__buf_2
xdrv_sl4 src_sl4 VSS VSS VDRV VDRV SL4 sky130_fd_sc_hd__buf_2
xdrv_sl5 src_sl5 VSS VSS VDRV VDRV SL5 sky130_fd_sc_hd__buf_2
xdrv_sl6 src_sl6 VSS VSS VDRV VDRV SL6 sky130_fd_sc_hd__buf_2
xdrv_sl7 src_sl7 VSS VSS VDRV VDRV SL7 sky130_fd_sc_hd__buf_2

* WORD
* Digits 0 to 6 store 1 and digit 7 stores 0, so cell A of digit 7 is the one conducting stack.
xw VSS VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP
+ VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP VSS VDDP
+ SL0 VSS SL1 VSS SL2 VSS SL3 VSS SL4 VSS SL5 VSS SL6 VSS SL7 VSS
+ PCH_N ML MISS VDD VDDP VSSA VSS tcam_word
.ic v(xw.xd0.xa.db)={vdd} v(xw.xd0.xa.d)=0 v(xw.xd0.xb.d)={vdd} v(xw.xd0.xb.db)=0
.ic v(xw.xd1.xa.db)={vdd} v(xw.xd1.xa.d)=0 v(xw.xd1.xb.d)={vdd} v(xw.xd1.xb.db)=0
.ic v(xw.xd2.xa.db)={vdd} v(xw.xd2.xa.d)=0 v(xw.xd2.xb.d)={vdd} v(xw.xd2.xb.db)=0
.ic v(xw.xd3.xa.db)={vdd} v(xw.xd3.xa.d)=0 v(xw.xd3.xb.d)={vdd} v(xw.xd3.xb.db)=0
.ic v(xw.xd4.xa.db)={vdd} v(xw.xd4.xa.d)=0 v(xw.xd4.xb.d)={vdd} v(xw.xd4.xb.db)=0
.ic v(xw.xd5.xa.db)={vdd} v(xw.xd5.xa.d)=0 v(xw.xd5.xb.d)={vdd} v(xw.xd5.xb.db)=0
.ic v(xw.xd6.xa.db)={vdd} v(xw.xd6.xa.d)=0 v(xw.xd6.xb.d)={vdd} v(xw.xd6.xb.db)=0
.ic v(xw.xd7.xa.d)={vdd} v(xw.xd7.xa.db)=0 v(xw.xd7.xb.db)={vdd} v(xw.xd7.xb.d)=0

.tran 10p 40n 0 10p
.save v(ML) v(SL0) v(SL7) v(MISS)

.control
run
meas tran ml_low min v(ml) from=4.9n to=20n
meas tran ml_end find v(ml) at=40n
.endc
.end
