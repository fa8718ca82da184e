* word bench: one extracted tcam_word, one digit mismatched, match-line fall from the search-line edge to the sense trip

.param vdd=1.8

* SUPPLIES
vdd VDD 0 {vdd}
vddp VDDP 0 {vdd}
vssa VSSA 0 0
vss VSS 0 0
vdrv VDRV 0 {vdd}

* BENCH SOURCES
* Precharge ends at 1 ns and the key's search lines rise at 1.5 ns, both through kit buffers.
vlow low 0 0
vpch src_pch 0 pwl(0 0 1n 0 1.1n {vdd})
vkey src_key 0 pwl(0 0 1.5n 0 1.6n {vdd})

* DRIVERS
xdrv_pch src_pch VSS VSS VDRV VDRV PCH_N sky130_fd_sc_hd__buf_4
xdrv_wl low VSS VSS VDRV VDRV WL sky130_fd_sc_hd__buf_2
xdrv_sl0 src_key VSS VSS VDRV VDRV SL0 sky130_fd_sc_hd__buf_4
xdrv_slb0 low VSS VSS VDRV VDRV SLB0 sky130_fd_sc_hd__buf_4
xdrv_sl1 src_key VSS VSS VDRV VDRV SL1 sky130_fd_sc_hd__buf_4
xdrv_slb1 low VSS VSS VDRV VDRV SLB1 sky130_fd_sc_hd__buf_4
xdrv_sl2 low VSS VSS VDRV VDRV SL2 sky130_fd_sc_hd__buf_4
xdrv_slb2 src_key VSS VSS VDRV VDRV SLB2 sky130_fd_sc_hd__buf_4
xdrv_sl3 src_key VSS VSS VDRV VDRV SL3 sky130_fd_sc_hd__buf_4
xdrv_slb3 low VSS VSS VDRV VDRV SLB3 sky130_fd_sc_hd__buf_4
xdrv_sl4 src_key VSS VSS VDRV VDRV SL4 sky130_fd_sc_hd__buf_4
xdrv_slb4 low VSS VSS VDRV VDRV SLB4 sky130_fd_sc_hd__buf_4
xdrv_sl5 low VSS VSS VDRV VDRV SL5 sky130_fd_sc_hd__buf_4
xdrv_slb5 src_key VSS VSS VDRV VDRV SLB5 sky130_fd_sc_hd__buf_4
xdrv_sl6 src_key VSS VSS VDRV VDRV SL6 sky130_fd_sc_hd__buf_4
xdrv_slb6 low VSS VSS VDRV VDRV SLB6 sky130_fd_sc_hd__buf_4
xdrv_sl7 low VSS VSS VDRV VDRV SL7 sky130_fd_sc_hd__buf_4
xdrv_slb7 src_key VSS VSS VDRV VDRV SLB7 sky130_fd_sc_hd__buf_4

* WORD
* The bit lines sit at VDD with the wordline low.
xword WL
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ SL0 SLB0 SL1 SLB1 SL2 SLB2 SL3 SLB3 SL4 SLB4 SL5 SLB5 SL6 SLB6 SL7 SLB7
+ PCH_N ML MISS VDD VDDP VSSA VSS tcam_word

* MISS LOAD
* In the macro MISS drives the D input of the flag register, a dfstp_1, clocked here by a low strobe.
xflag low MISS VDRV VSS VSS VDRV VDRV flag_q sky130_fd_sc_hd__dfstp_1

* STORED DATA
* Digit 0 holds 0 against a key bit of 1 and discharges ML through cell A. Every other digit matches, with one
* stack off at its data device and one off at its search device.
.ic v(xword.xd0.xa.d)={vdd} v(xword.xd0.xa.db)=0 v(xword.xd0.xb.d)=0 v(xword.xd0.xb.db)={vdd}
.ic v(xword.xd1.xa.d)=0 v(xword.xd1.xa.db)={vdd} v(xword.xd1.xb.d)={vdd} v(xword.xd1.xb.db)=0
.ic v(xword.xd2.xa.d)={vdd} v(xword.xd2.xa.db)=0 v(xword.xd2.xb.d)=0 v(xword.xd2.xb.db)={vdd}
.ic v(xword.xd3.xa.d)=0 v(xword.xd3.xa.db)={vdd} v(xword.xd3.xb.d)={vdd} v(xword.xd3.xb.db)=0
.ic v(xword.xd4.xa.d)=0 v(xword.xd4.xa.db)={vdd} v(xword.xd4.xb.d)={vdd} v(xword.xd4.xb.db)=0
.ic v(xword.xd5.xa.d)={vdd} v(xword.xd5.xa.db)=0 v(xword.xd5.xb.d)=0 v(xword.xd5.xb.db)={vdd}
.ic v(xword.xd6.xa.d)=0 v(xword.xd6.xa.db)={vdd} v(xword.xd6.xb.d)={vdd} v(xword.xd6.xb.db)=0
.ic v(xword.xd7.xa.d)={vdd} v(xword.xd7.xa.db)=0 v(xword.xd7.xb.d)=0 v(xword.xd7.xb.db)={vdd}

.tran 5p 4n
.save v(SL0) v(ML) v(MISS)

* MEASUREMENTS
* A trip before the search-line edge gives a negative figure, which fails.
.meas tran t_miss trig v(SL0) val={vdd/2} rise=1 targ v(MISS) val={vdd/2} rise=1
.meas tran t_miss_ns param='t_miss * 1e9'

.end
