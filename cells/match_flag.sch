v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=MISS}
C {ipin.sym} -200 20 0 0 {name=p2 lab=STROBE}
C {ipin.sym} -200 40 0 0 {name=p3 lab=CLAMP}
C {opin.sym} -200 60 0 0 {name=p4 lab=MATCH}
C {iopin.sym} -200 80 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -200 100 0 0 {name=p6 lab=VSS}
T {presets the flag while CLAMP is high} 30 240 0 0 0.2 0.2 {}
T {holds MISS from the last strobe} 290 240 0 0 0.2 0.2 {}
T {series pair: four inv_1 and wire in 0.2 ns} 550 240 0 0 0.2 0.2 {}
T {series pair: four inv_1 and wire in 0.2 ns} 810 240 0 0 0.2 0.2 {}
T {matches one series PMOS} 1070 240 0 0 0.2 0.2 {}
T {matches one series PMOS} 1330 240 0 0 0.2 0.2 {}
T {holds an undriven pin once VDDP is off} 30 440 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 200 0 0 {name=xclampn VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 200 0 0 {name=l1 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 40 200 0 0 {name=l2 sig_type=std_logic lab=clamp_n}
C {sky130_stdcells/dfstp_1.sym} 260 200 0 0 {name=xflag VGND=VSS VNB=VSS VPB=VDDP VPWR=VDDP prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 170 180 0 0 {name=l4 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 170 200 0 0 {name=l5 sig_type=std_logic lab=MISS}
C {lab_pin.sym} 170 220 0 0 {name=l6 sig_type=std_logic lab=clamp_n}
C {lab_pin.sym} 350 180 0 0 {name=l7 sig_type=std_logic lab=miss_q}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MPC W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.29/2' nrs='0.29/2' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l9 sig_type=std_logic lab=pstack}
C {lab_pin.sym} 500 200 0 0 {name=l10 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 540 170 0 0 {name=l11 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 540 200 0 0 {name=l12 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=MPQ W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.29/2' nrs='0.29/2' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l14 sig_type=std_logic lab=MATCH}
C {lab_pin.sym} 760 200 0 0 {name=l15 sig_type=std_logic lab=miss_q}
C {lab_pin.sym} 800 170 0 0 {name=l16 sig_type=std_logic lab=pstack}
C {lab_pin.sym} 800 200 0 0 {name=l17 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MNQ W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l19 sig_type=std_logic lab=MATCH}
C {lab_pin.sym} 1020 200 0 0 {name=l20 sig_type=std_logic lab=miss_q}
C {lab_pin.sym} 1060 230 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MNC W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l24 sig_type=std_logic lab=MATCH}
C {lab_pin.sym} 1280 200 0 0 {name=l25 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1320 230 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 200 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MCL W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l29 sig_type=std_logic lab=MATCH}
C {lab_pin.sym} -20 400 0 0 {name=l30 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 20 430 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l32 sig_type=std_logic lab=VSS}
