v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=KEY}
C {ipin.sym} -200 20 0 0 {name=p2 lab=EV}
C {opin.sym} -200 40 0 0 {name=p3 lab=SL}
C {iopin.sym} -200 60 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -200 80 0 0 {name=p5 lab=VSS}
T {sized for 0.1 ns into the inverter} 30 240 0 0 0.2 0.2 {}
T {sized for 0.1 ns into the inverter} 290 240 0 0 0.2 0.2 {}
T {stacked pair, twice the inverter input} 550 240 0 0 0.2 0.2 {}
T {stacked pair, twice the inverter input} 810 240 0 0 0.2 0.2 {}
T {16 stack gates and 22 fF of extracted wire in 0.35 ns at ss} 1070 240 0 0 0.2 0.2 {}
T {releases the stacks before precharge} 1330 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPK W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l1 sig_type=std_logic lab=sl_n}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=KEY}
C {lab_pin.sym} 20 170 0 0 {name=l3 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MPE W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l6 sig_type=std_logic lab=sl_n}
C {lab_pin.sym} 240 200 0 0 {name=l7 sig_type=std_logic lab=EV}
C {lab_pin.sym} 280 170 0 0 {name=l8 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 280 200 0 0 {name=l9 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MNE W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l11 sig_type=std_logic lab=sl_n}
C {lab_pin.sym} 500 200 0 0 {name=l12 sig_type=std_logic lab=EV}
C {lab_pin.sym} 540 230 0 0 {name=l13 sig_type=std_logic lab=stack}
C {lab_pin.sym} 540 200 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MNK W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l16 sig_type=std_logic lab=stack}
C {lab_pin.sym} 760 200 0 0 {name=l17 sig_type=std_logic lab=KEY}
C {lab_pin.sym} 800 230 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 200 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MPS W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.29/4' nrs='0.29/4' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l21 sig_type=std_logic lab=SL}
C {lab_pin.sym} 1020 200 0 0 {name=l22 sig_type=std_logic lab=sl_n}
C {lab_pin.sym} 1060 170 0 0 {name=l23 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1060 200 0 0 {name=l24 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MNS W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd='0.29/1.5' nrs='0.29/1.5' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l26 sig_type=std_logic lab=SL}
C {lab_pin.sym} 1280 200 0 0 {name=l27 sig_type=std_logic lab=sl_n}
C {lab_pin.sym} 1320 230 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 200 0 0 {name=l29 sig_type=std_logic lab=VSS}
