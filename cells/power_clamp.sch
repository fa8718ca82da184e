v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=LINE}
C {ipin.sym} -200 20 0 0 {name=p2 lab=CLAMP}
C {iopin.sym} -200 40 0 0 {name=p3 lab=VSS}
T {holds an undriven line only; never fights a live driver} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MCL W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 sig_type=std_logic lab=LINE}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 20 230 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=VSS}
