v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=IN}
C {opin.sym} -200 20 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 40 0 0 {name=p3 lab=VDDP}
C {iopin.sym} -200 60 0 0 {name=p4 lab=VSS}
T {light load on the replica MISS} 30 240 0 0 0.2 0.2 {}
T {long: slows the fall that gives the margin} 290 240 0 0 0.2 0.2 {}
T {long: slows the rise that gives the margin} 550 240 0 0 0.2 0.2 {}
T {minimum} 810 240 0 0 0.2 0.2 {}
T {taper of three into the output stage} 1070 240 0 0 0.2 0.2 {}
T {taper of three into the output stage} 1330 240 0 0 0.2 0.2 {}
T {drives 16 flag clocks and the strobe wire} 30 440 0 0 0.2 0.2 {}
T {drives 16 flag clocks and the strobe wire} 290 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.29/0.84' nrs='0.29/0.84' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 170 0 0 {name=l3 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MN1 W=0.42 L=0.3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 240 200 0 0 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 280 230 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MP2 W=0.84 L=0.3 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.29/0.84' nrs='0.29/0.84' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l11 sig_type=std_logic lab=n2}
C {lab_pin.sym} 500 200 0 0 {name=l12 sig_type=std_logic lab=n1}
C {lab_pin.sym} 540 170 0 0 {name=l13 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 540 200 0 0 {name=l14 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l16 sig_type=std_logic lab=n2}
C {lab_pin.sym} 760 200 0 0 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 800 230 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 200 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MP3 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd='0.29/1.5' nrs='0.29/1.5' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l21 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1020 200 0 0 {name=l22 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1060 170 0 0 {name=l23 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1060 200 0 0 {name=l24 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MN3 W=0.75 L=0.15 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd='0.29/0.75' nrs='0.29/0.75' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l26 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1280 200 0 0 {name=l27 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1320 230 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 200 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP4 W=4.5 L=0.15 nf=1 mult=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd='0.29/4.5' nrs='0.29/4.5' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l31 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 400 0 0 {name=l32 sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 370 0 0 {name=l33 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 20 400 0 0 {name=l34 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MN4 W=2.2 L=0.15 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd='0.29/2.2' nrs='0.29/2.2' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l36 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 240 400 0 0 {name=l37 sig_type=std_logic lab=n3}
C {lab_pin.sym} 280 430 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 400 0 0 {name=l39 sig_type=std_logic lab=VSS}
