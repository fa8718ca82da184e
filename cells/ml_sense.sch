v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=ML}
C {ipin.sym} -200 20 0 0 {name=p2 lab=PCH_N}
C {opin.sym} -200 40 0 0 {name=p3 lab=MISS}
C {iopin.sym} -200 60 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -200 80 0 0 {name=p5 lab=VSS}
T {recharges 30 fF well inside half a cycle} 30 240 0 0 0.2 0.2 {}
T {long: about a tenth of one stack's pull at ss} 290 240 0 0 0.2 0.2 {}
T {wide: lifts the trip toward VDDP for a fast miss} 550 240 0 0 0.2 0.2 {}
T {minimum: only resets MISS during precharge} 810 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPC W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l1 sig_type=std_logic lab=ML}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=PCH_N}
C {lab_pin.sym} 20 170 0 0 {name=l3 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MKP W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l6 sig_type=std_logic lab=ML}
C {lab_pin.sym} 240 200 0 0 {name=l7 sig_type=std_logic lab=MISS}
C {lab_pin.sym} 280 170 0 0 {name=l8 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 280 200 0 0 {name=l9 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MSP W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.29/2' nrs='0.29/2' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l11 sig_type=std_logic lab=MISS}
C {lab_pin.sym} 500 200 0 0 {name=l12 sig_type=std_logic lab=ML}
C {lab_pin.sym} 540 170 0 0 {name=l13 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 540 200 0 0 {name=l14 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MSN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l16 sig_type=std_logic lab=MISS}
C {lab_pin.sym} 760 200 0 0 {name=l17 sig_type=std_logic lab=ML}
C {lab_pin.sym} 800 230 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 200 0 0 {name=l19 sig_type=std_logic lab=VSS}
