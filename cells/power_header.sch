v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=WEAK_ON}
C {ipin.sym} -200 20 0 0 {name=p2 lab=STRONG_ON}
C {iopin.sym} -200 40 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 60 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -200 80 0 0 {name=p5 lab=VSS}
T {one small gate, timing loose} 30 240 0 0 0.2 0.2 {}
T {minimum} 290 240 0 0 0.2 0.2 {}
T {turns the header off within a cycle} 550 240 0 0 0.2 0.2 {}
T {long: strong step ramps over about 2 ns} 810 240 0 0 0.2 0.2 {}
T {charges VDDP to 90% in 20 ns at ss, cold} 1070 240 0 0 0.2 0.2 {}
T {search peak of about 20 mA below 0.1 V of drop} 1330 240 0 0 0.2 0.2 {}
T {minimum: sinks only the header leakage} 30 440 0 0 0.2 0.2 {}
T {about 1.8 pF: carries the search current peak} 290 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPWD W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.29/0.84' nrs='0.29/0.84' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l1 sig_type=std_logic lab=weak_g}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=WEAK_ON}
C {lab_pin.sym} 20 170 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MNWD W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l6 sig_type=std_logic lab=weak_g}
C {lab_pin.sym} 240 200 0 0 {name=l7 sig_type=std_logic lab=WEAK_ON}
C {lab_pin.sym} 280 230 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MPSD W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l11 sig_type=std_logic lab=strong_g}
C {lab_pin.sym} 500 200 0 0 {name=l12 sig_type=std_logic lab=STRONG_ON}
C {lab_pin.sym} 540 170 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 200 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MNSD W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l16 sig_type=std_logic lab=strong_g}
C {lab_pin.sym} 760 200 0 0 {name=l17 sig_type=std_logic lab=STRONG_ON}
C {lab_pin.sym} 800 230 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 200 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 200 0 0 {name=MHW W=5 L=0.15 nf=2 mult=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 nrd='0.29/5' nrs='0.29/5' sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l21 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1020 200 0 0 {name=l22 sig_type=std_logic lab=weak_g}
C {lab_pin.sym} 1060 170 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 200 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 200 0 0 {name=MHS W=200 L=0.15 nf=40 mult=1 ad=29 as=30.45 pd=211.6 ps=222.2 nrd='0.29/200' nrs='0.29/200' sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l26 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1280 200 0 0 {name=l27 sig_type=std_logic lab=strong_g}
C {lab_pin.sym} 1320 170 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 200 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNDW W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l31 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} -20 400 0 0 {name=l32 sig_type=std_logic lab=weak_g}
C {lab_pin.sym} 20 430 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 400 0 0 {name=CDEC W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l36 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 260 430 0 0 {name=l37 sig_type=std_logic lab=VSS}
