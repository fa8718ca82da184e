v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=FOOT_ON}
C {iopin.sym} -200 20 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -200 40 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 60 0 0 {name=p4 lab=VSS}
T {minimum} 30 240 0 0 0.2 0.2 {}
T {minimum} 290 240 0 0 0.2 0.2 {}
T {footer gate of about 30 fF in 1 ns} 550 240 0 0 0.2 0.2 {}
T {minimum} 810 240 0 0 0.2 0.2 {}
T {write currents of 16 cells under 20 mV} 1070 240 0 0 0.2 0.2 {}
T {long: less DIBL, VSSA closer to its intended bias} 1330 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPD1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l1 sig_type=std_logic lab=foot_n}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=FOOT_ON}
C {lab_pin.sym} 20 170 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MND1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l6 sig_type=std_logic lab=foot_n}
C {lab_pin.sym} 240 200 0 0 {name=l7 sig_type=std_logic lab=FOOT_ON}
C {lab_pin.sym} 280 230 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MPD2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l11 sig_type=std_logic lab=foot_g}
C {lab_pin.sym} 500 200 0 0 {name=l12 sig_type=std_logic lab=foot_n}
C {lab_pin.sym} 540 170 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 200 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MND2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l16 sig_type=std_logic lab=foot_g}
C {lab_pin.sym} 760 200 0 0 {name=l17 sig_type=std_logic lab=foot_n}
C {lab_pin.sym} 800 230 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 200 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MFT W=20 L=0.15 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd='0.29/20' nrs='0.29/20' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l21 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1020 200 0 0 {name=l22 sig_type=std_logic lab=foot_g}
C {lab_pin.sym} 1060 230 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MDI W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l26 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1280 200 0 0 {name=l27 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1320 230 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 200 0 0 {name=l29 sig_type=std_logic lab=VSS}
