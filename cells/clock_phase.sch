v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 20 0 0 {name=p2 lab=SEL}
C {ipin.sym} -200 40 0 0 {name=p3 lab=WEL}
C {ipin.sym} -200 60 0 0 {name=p4 lab=RDYL}
C {ipin.sym} -200 80 0 0 {name=p5 lab=STROBE}
C {opin.sym} -200 100 0 0 {name=p6 lab=EV}
C {opin.sym} -200 120 0 0 {name=p7 lab=WPH}
C {opin.sym} -200 140 0 0 {name=p8 lab=PCH_N}
C {opin.sym} -200 160 0 0 {name=p9 lab=LATCH_N}
C {iopin.sym} -200 180 0 0 {name=p10 lab=VDDP}
C {iopin.sym} -200 200 0 0 {name=p11 lab=VSS}
T {static, minimum} 30 240 0 0 0.2 0.2 {}
T {static, minimum} 290 240 0 0 0.2 0.2 {}
T {static, minimum} 550 240 0 0 0.2 0.2 {}
T {static, minimum} 810 240 0 0 0.2 0.2 {}
T {static, settles before CLK} 1070 240 0 0 0.2 0.2 {}
T {static, settles before CLK} 1330 240 0 0 0.2 0.2 {}
T {static, settles before CLK} 30 440 0 0 0.2 0.2 {}
T {three in series} 290 440 0 0 0.2 0.2 {}
T {three in series} 550 440 0 0 0.2 0.2 {}
T {three in series} 810 440 0 0 0.2 0.2 {}
T {holds the set stack input} 1070 440 0 0 0.2 0.2 {}
T {minimum} 1330 440 0 0 0.2 0.2 {}
T {rise is off the search path} 30 640 0 0 0.2 0.2 {}
T {rise is off the search path} 290 640 0 0 0.2 0.2 {}
T {first stage of CLK to EV} 550 640 0 0 0.2 0.2 {}
T {first stage of CLK to EV} 810 640 0 0 0.2 0.2 {}
T {series with the set device, EV rise} 1070 640 0 0 0.2 0.2 {}
T {second stage of CLK to EV} 1330 640 0 0 0.2 0.2 {}
T {hold path, only keeps the state} 30 840 0 0 0.2 0.2 {}
T {hold path, only keeps the state} 290 840 0 0 0.2 0.2 {}
T {reset, end of evaluate} 550 840 0 0 0.2 0.2 {}
T {clears the latch when idle} 810 840 0 0 0.2 0.2 {}
T {clears the latch when idle} 1070 840 0 0 0.2 0.2 {}
T {clear while READY is low} 1330 840 0 0 0.2 0.2 {}
T {reset path only} 30 1040 0 0 0.2 0.2 {}
T {third stage of CLK to EV} 290 1040 0 0 0.2 0.2 {}
T {17 driver inputs, about 60 fF} 550 1040 0 0 0.2 0.2 {}
T {fall ends the search lines} 810 1040 0 0 0.2 0.2 {}
T {write timing is loose} 1070 1040 0 0 0.2 0.2 {}
T {write timing is loose} 1330 1040 0 0 0.2 0.2 {}
T {write timing is loose} 30 1240 0 0 0.2 0.2 {}
T {three in series} 290 1240 0 0 0.2 0.2 {}
T {three in series} 550 1240 0 0 0.2 0.2 {}
T {three in series} 810 1240 0 0 0.2 0.2 {}
T {16 wordline NAND inputs, about 50 fF} 1070 1240 0 0 0.2 0.2 {}
T {half the pull-up} 1330 1240 0 0 0.2 0.2 {}
T {series pair, precharge start} 30 1440 0 0 0.2 0.2 {}
T {series pair, precharge start} 290 1440 0 0 0.2 0.2 {}
T {parallel pull-down} 550 1440 0 0 0.2 0.2 {}
T {precharge off ahead of EV} 810 1440 0 0 0.2 0.2 {}
T {17 precharge gates, about 40 fF} 1070 1440 0 0 0.2 0.2 {}
T {half the pull-up} 1330 1440 0 0 0.2 0.2 {}
T {three in series} 30 1640 0 0 0.2 0.2 {}
T {three in series} 290 1640 0 0 0.2 0.2 {}
T {three in series} 550 1640 0 0 0.2 0.2 {}
T {parallel pull-down} 810 1640 0 0 0.2 0.2 {}
T {parallel pull-down} 1070 1640 0 0 0.2 0.2 {}
T {closes the latches on CLK} 1330 1640 0 0 0.2 0.2 {}
T {31 latch gates, about 60 fF} 30 1840 0 0 0.2 0.2 {}
T {half the pull-up} 290 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPWI W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.29/0.84' nrs='0.29/0.84' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l1 sig_type=std_logic lab=wel_n}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=WEL}
C {lab_pin.sym} 20 170 0 0 {name=l3 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MNWI W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l6 sig_type=std_logic lab=wel_n}
C {lab_pin.sym} 240 200 0 0 {name=l7 sig_type=std_logic lab=WEL}
C {lab_pin.sym} 280 230 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MPRI W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.29/0.84' nrs='0.29/0.84' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l11 sig_type=std_logic lab=rdyl_n}
C {lab_pin.sym} 500 200 0 0 {name=l12 sig_type=std_logic lab=RDYL}
C {lab_pin.sym} 540 170 0 0 {name=l13 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 540 200 0 0 {name=l14 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MNRI W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l16 sig_type=std_logic lab=rdyl_n}
C {lab_pin.sym} 760 200 0 0 {name=l17 sig_type=std_logic lab=RDYL}
C {lab_pin.sym} 800 230 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 200 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MPE1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l21 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1020 200 0 0 {name=l22 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 1060 170 0 0 {name=l23 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1060 200 0 0 {name=l24 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MPE2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l26 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1280 200 0 0 {name=l27 sig_type=std_logic lab=wel_n}
C {lab_pin.sym} 1320 170 0 0 {name=l28 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1320 200 0 0 {name=l29 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPE3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l31 sig_type=std_logic lab=en_n}
C {lab_pin.sym} -20 400 0 0 {name=l32 sig_type=std_logic lab=RDYL}
C {lab_pin.sym} 20 370 0 0 {name=l33 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 20 400 0 0 {name=l34 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MNE1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.29/0.84' nrs='0.29/0.84' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l36 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 240 400 0 0 {name=l37 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 280 430 0 0 {name=l38 sig_type=std_logic lab=e1}
C {lab_pin.sym} 280 400 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MNE2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.29/0.84' nrs='0.29/0.84' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l41 sig_type=std_logic lab=e1}
C {lab_pin.sym} 500 400 0 0 {name=l42 sig_type=std_logic lab=wel_n}
C {lab_pin.sym} 540 430 0 0 {name=l43 sig_type=std_logic lab=e2}
C {lab_pin.sym} 540 400 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MNE3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.29/0.84' nrs='0.29/0.84' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l46 sig_type=std_logic lab=e2}
C {lab_pin.sym} 760 400 0 0 {name=l47 sig_type=std_logic lab=RDYL}
C {lab_pin.sym} 800 430 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 400 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=MPEN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l51 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 400 0 0 {name=l52 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1060 370 0 0 {name=l53 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1060 400 0 0 {name=l54 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MNEN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l56 sig_type=std_logic lab=en}
C {lab_pin.sym} 1280 400 0 0 {name=l57 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1320 430 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 400 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPSC W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l61 sig_type=std_logic lab=set_n}
C {lab_pin.sym} -20 600 0 0 {name=l62 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 570 0 0 {name=l63 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 20 600 0 0 {name=l64 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=MPSE W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l66 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 240 600 0 0 {name=l67 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 570 0 0 {name=l68 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 280 600 0 0 {name=l69 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MNSC W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.29/2' nrs='0.29/2' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l71 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 500 600 0 0 {name=l72 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 540 630 0 0 {name=l73 sig_type=std_logic lab=s1}
C {lab_pin.sym} 540 600 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=MNSE W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.29/2' nrs='0.29/2' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l76 sig_type=std_logic lab=s1}
C {lab_pin.sym} 760 600 0 0 {name=l77 sig_type=std_logic lab=en}
C {lab_pin.sym} 800 630 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 600 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=MPLS W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.29/2' nrs='0.29/2' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l81 sig_type=std_logic lab=l1}
C {lab_pin.sym} 1020 600 0 0 {name=l82 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 1060 570 0 0 {name=l83 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1060 600 0 0 {name=l84 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MPLT W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.29/2' nrs='0.29/2' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l86 sig_type=std_logic lab=ev_core}
C {lab_pin.sym} 1280 600 0 0 {name=l87 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1320 570 0 0 {name=l88 sig_type=std_logic lab=l1}
C {lab_pin.sym} 1320 600 0 0 {name=l89 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPLH W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.29/0.84' nrs='0.29/0.84' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l91 sig_type=std_logic lab=l2}
C {lab_pin.sym} -20 800 0 0 {name=l92 sig_type=std_logic lab=ev_n}
C {lab_pin.sym} 20 770 0 0 {name=l93 sig_type=std_logic lab=l1}
C {lab_pin.sym} 20 800 0 0 {name=l94 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=MPLR W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.29/0.84' nrs='0.29/0.84' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 830 0 0 {name=l96 sig_type=std_logic lab=ev_core}
C {lab_pin.sym} 240 800 0 0 {name=l97 sig_type=std_logic lab=rdyl_n}
C {lab_pin.sym} 280 770 0 0 {name=l98 sig_type=std_logic lab=l2}
C {lab_pin.sym} 280 800 0 0 {name=l99 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MNLS W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l101 sig_type=std_logic lab=ev_core}
C {lab_pin.sym} 500 800 0 0 {name=l102 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 540 830 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 800 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=MNLT W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l106 sig_type=std_logic lab=ev_core}
C {lab_pin.sym} 760 800 0 0 {name=l107 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 800 830 0 0 {name=l108 sig_type=std_logic lab=l3}
C {lab_pin.sym} 800 800 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MNLH W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l111 sig_type=std_logic lab=l3}
C {lab_pin.sym} 1020 800 0 0 {name=l112 sig_type=std_logic lab=ev_n}
C {lab_pin.sym} 1060 830 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 800 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MNLR W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l116 sig_type=std_logic lab=l3}
C {lab_pin.sym} 1280 800 0 0 {name=l117 sig_type=std_logic lab=rdyl_n}
C {lab_pin.sym} 1320 830 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 800 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPB1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.29/2' nrs='0.29/2' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l121 sig_type=std_logic lab=ev_n}
C {lab_pin.sym} -20 1000 0 0 {name=l122 sig_type=std_logic lab=ev_core}
C {lab_pin.sym} 20 970 0 0 {name=l123 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 20 1000 0 0 {name=l124 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=MNB1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.29/2' nrs='0.29/2' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l126 sig_type=std_logic lab=ev_n}
C {lab_pin.sym} 240 1000 0 0 {name=l127 sig_type=std_logic lab=ev_core}
C {lab_pin.sym} 280 1030 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1000 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=MPB2 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd='0.29/8' nrs='0.29/8' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1030 0 0 {name=l131 sig_type=std_logic lab=EV}
C {lab_pin.sym} 500 1000 0 0 {name=l132 sig_type=std_logic lab=ev_n}
C {lab_pin.sym} 540 970 0 0 {name=l133 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 540 1000 0 0 {name=l134 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 780 1000 0 0 {name=MNB2 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd='0.29/3' nrs='0.29/3' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l136 sig_type=std_logic lab=EV}
C {lab_pin.sym} 760 1000 0 0 {name=l137 sig_type=std_logic lab=ev_n}
C {lab_pin.sym} 800 1030 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1000 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1000 0 0 {name=MPW1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.29/0.84' nrs='0.29/0.84' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 0 {name=l141 sig_type=std_logic lab=wph_n}
C {lab_pin.sym} 1020 1000 0 0 {name=l142 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1060 970 0 0 {name=l143 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1060 1000 0 0 {name=l144 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1000 0 0 {name=MPW2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.29/0.84' nrs='0.29/0.84' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1030 0 0 {name=l146 sig_type=std_logic lab=wph_n}
C {lab_pin.sym} 1280 1000 0 0 {name=l147 sig_type=std_logic lab=WEL}
C {lab_pin.sym} 1320 970 0 0 {name=l148 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1320 1000 0 0 {name=l149 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPW3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.29/0.84' nrs='0.29/0.84' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l151 sig_type=std_logic lab=wph_n}
C {lab_pin.sym} -20 1200 0 0 {name=l152 sig_type=std_logic lab=RDYL}
C {lab_pin.sym} 20 1170 0 0 {name=l153 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 20 1200 0 0 {name=l154 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=MNW1 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd='0.29/1.5' nrs='0.29/1.5' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l156 sig_type=std_logic lab=wph_n}
C {lab_pin.sym} 240 1200 0 0 {name=l157 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 280 1230 0 0 {name=l158 sig_type=std_logic lab=w1}
C {lab_pin.sym} 280 1200 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 1200 0 0 {name=MNW2 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd='0.29/1.5' nrs='0.29/1.5' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l161 sig_type=std_logic lab=w1}
C {lab_pin.sym} 500 1200 0 0 {name=l162 sig_type=std_logic lab=WEL}
C {lab_pin.sym} 540 1230 0 0 {name=l163 sig_type=std_logic lab=w2}
C {lab_pin.sym} 540 1200 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 1200 0 0 {name=MNW3 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd='0.29/1.5' nrs='0.29/1.5' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l166 sig_type=std_logic lab=w2}
C {lab_pin.sym} 760 1200 0 0 {name=l167 sig_type=std_logic lab=RDYL}
C {lab_pin.sym} 800 1230 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1200 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=MPW4 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.29/4' nrs='0.29/4' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1230 0 0 {name=l171 sig_type=std_logic lab=WPH}
C {lab_pin.sym} 1020 1200 0 0 {name=l172 sig_type=std_logic lab=wph_n}
C {lab_pin.sym} 1060 1170 0 0 {name=l173 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1060 1200 0 0 {name=l174 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=MNW4 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.29/2' nrs='0.29/2' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l176 sig_type=std_logic lab=WPH}
C {lab_pin.sym} 1280 1200 0 0 {name=l177 sig_type=std_logic lab=wph_n}
C {lab_pin.sym} 1320 1230 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1200 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPP1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.29/2' nrs='0.29/2' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l181 sig_type=std_logic lab=p1}
C {lab_pin.sym} -20 1400 0 0 {name=l182 sig_type=std_logic lab=EV}
C {lab_pin.sym} 20 1370 0 0 {name=l183 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 20 1400 0 0 {name=l184 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 260 1400 0 0 {name=MPP2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.29/2' nrs='0.29/2' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1430 0 0 {name=l186 sig_type=std_logic lab=pch}
C {lab_pin.sym} 240 1400 0 0 {name=l187 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 280 1370 0 0 {name=l188 sig_type=std_logic lab=p1}
C {lab_pin.sym} 280 1400 0 0 {name=l189 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 520 1400 0 0 {name=MNP1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1370 0 0 {name=l191 sig_type=std_logic lab=pch}
C {lab_pin.sym} 500 1400 0 0 {name=l192 sig_type=std_logic lab=EV}
C {lab_pin.sym} 540 1430 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1400 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 1400 0 0 {name=MNP2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l196 sig_type=std_logic lab=pch}
C {lab_pin.sym} 760 1400 0 0 {name=l197 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 800 1430 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1400 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1400 0 0 {name=MPP3 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.29/4' nrs='0.29/4' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1430 0 0 {name=l201 sig_type=std_logic lab=PCH_N}
C {lab_pin.sym} 1020 1400 0 0 {name=l202 sig_type=std_logic lab=pch}
C {lab_pin.sym} 1060 1370 0 0 {name=l203 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1060 1400 0 0 {name=l204 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1400 0 0 {name=MNP3 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.29/2' nrs='0.29/2' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 0 {name=l206 sig_type=std_logic lab=PCH_N}
C {lab_pin.sym} 1280 1400 0 0 {name=l207 sig_type=std_logic lab=pch}
C {lab_pin.sym} 1320 1430 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1400 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPG1 W=2.5 L=0.15 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd='0.29/2.5' nrs='0.29/2.5' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l211 sig_type=std_logic lab=g1}
C {lab_pin.sym} -20 1600 0 0 {name=l212 sig_type=std_logic lab=EV}
C {lab_pin.sym} 20 1570 0 0 {name=l213 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 20 1600 0 0 {name=l214 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 260 1600 0 0 {name=MPG2 W=2.5 L=0.15 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd='0.29/2.5' nrs='0.29/2.5' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1630 0 0 {name=l216 sig_type=std_logic lab=g2}
C {lab_pin.sym} 240 1600 0 0 {name=l217 sig_type=std_logic lab=WPH}
C {lab_pin.sym} 280 1570 0 0 {name=l218 sig_type=std_logic lab=g1}
C {lab_pin.sym} 280 1600 0 0 {name=l219 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 520 1600 0 0 {name=MPG3 W=2.5 L=0.15 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd='0.29/2.5' nrs='0.29/2.5' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1630 0 0 {name=l221 sig_type=std_logic lab=gate}
C {lab_pin.sym} 500 1600 0 0 {name=l222 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 540 1570 0 0 {name=l223 sig_type=std_logic lab=g2}
C {lab_pin.sym} 540 1600 0 0 {name=l224 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 780 1600 0 0 {name=MNG1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l226 sig_type=std_logic lab=gate}
C {lab_pin.sym} 760 1600 0 0 {name=l227 sig_type=std_logic lab=EV}
C {lab_pin.sym} 800 1630 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1600 0 0 {name=l229 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1600 0 0 {name=MNG2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 0 {name=l231 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1020 1600 0 0 {name=l232 sig_type=std_logic lab=WPH}
C {lab_pin.sym} 1060 1630 0 0 {name=l233 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1600 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1600 0 0 {name=MNG3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 0 {name=l236 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1280 1600 0 0 {name=l237 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1320 1630 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1600 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPG4 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.29/4' nrs='0.29/4' sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l241 sig_type=std_logic lab=LATCH_N}
C {lab_pin.sym} -20 1800 0 0 {name=l242 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 1770 0 0 {name=l243 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 20 1800 0 0 {name=l244 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 260 1800 0 0 {name=MNG4 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.29/2' nrs='0.29/2' sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1770 0 0 {name=l246 sig_type=std_logic lab=LATCH_N}
C {lab_pin.sym} 240 1800 0 0 {name=l247 sig_type=std_logic lab=gate}
C {lab_pin.sym} 280 1830 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1800 0 0 {name=l249 sig_type=std_logic lab=VSS}
