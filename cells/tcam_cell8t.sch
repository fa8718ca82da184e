v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=WL}
C {iopin.sym} -200 20 0 0 {name=p2 lab=BL}
C {iopin.sym} -200 40 0 0 {name=p3 lab=BLB}
C {ipin.sym} -200 60 0 0 {name=p4 lab=SL}
C {iopin.sym} -200 80 0 0 {name=p5 lab=ML}
C {iopin.sym} -200 100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 120 0 0 {name=p7 lab=VSSA}
C {iopin.sym} -200 140 0 0 {name=p8 lab=VSS}
T {high Vt, minimum: sets power-down leakage} 30 240 0 0 0.2 0.2 {}
T {high Vt, minimum: sets power-down leakage} 290 240 0 0 0.2 0.2 {}
T {above access width for hold margin on raised VSSA} 550 240 0 0 0.2 0.2 {}
T {above access width for hold margin on raised VSSA} 810 240 0 0 0.2 0.2 {}
T {minimum, still overpowers the high-Vt pull-up} 1070 240 0 0 0.2 0.2 {}
T {minimum, still overpowers the high-Vt pull-up} 1330 240 0 0 0.2 0.2 {}
T {one stack discharges 30 fF in 0.6 ns at ss, 1.62 V, -40 C} 30 440 0 0 0.2 0.2 {}
T {matches the search device} 290 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 200 0 0 {name=MPU W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l1 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=db}
C {lab_pin.sym} 20 170 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 200 0 0 {name=MPUB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l6 sig_type=std_logic lab=db}
C {lab_pin.sym} 240 200 0 0 {name=l7 sig_type=std_logic lab=d}
C {lab_pin.sym} 280 170 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 200 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MPD W=0.55 L=0.15 nf=1 mult=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd='0.29/0.55' nrs='0.29/0.55' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l11 sig_type=std_logic lab=d}
C {lab_pin.sym} 500 200 0 0 {name=l12 sig_type=std_logic lab=db}
C {lab_pin.sym} 540 230 0 0 {name=l13 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 540 200 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MPDB W=0.55 L=0.15 nf=1 mult=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd='0.29/0.55' nrs='0.29/0.55' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l16 sig_type=std_logic lab=db}
C {lab_pin.sym} 760 200 0 0 {name=l17 sig_type=std_logic lab=d}
C {lab_pin.sym} 800 230 0 0 {name=l18 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 800 200 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MAX W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l21 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1020 200 0 0 {name=l22 sig_type=std_logic lab=WL}
C {lab_pin.sym} 1060 230 0 0 {name=l23 sig_type=std_logic lab=d}
C {lab_pin.sym} 1060 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MAXB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l26 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 1280 200 0 0 {name=l27 sig_type=std_logic lab=WL}
C {lab_pin.sym} 1320 230 0 0 {name=l28 sig_type=std_logic lab=db}
C {lab_pin.sym} 1320 200 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MRS W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.29/0.84' nrs='0.29/0.84' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l31 sig_type=std_logic lab=ML}
C {lab_pin.sym} -20 400 0 0 {name=l32 sig_type=std_logic lab=SL}
C {lab_pin.sym} 20 430 0 0 {name=l33 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 400 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MRD W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.29/0.84' nrs='0.29/0.84' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l36 sig_type=std_logic lab=mid}
C {lab_pin.sym} 240 400 0 0 {name=l37 sig_type=std_logic lab=d}
C {lab_pin.sym} 280 430 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 400 0 0 {name=l39 sig_type=std_logic lab=VSS}
