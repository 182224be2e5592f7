v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vccd}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=enb}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=nb}
C {devices/opin.sym} -400 -220 0 0 {name=p7 lab=pb}
C {devices/opin.sym} -400 -190 0 0 {name=p8 lab=bias_ok}
T {CONSTANT-GM CORE} -20 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN1 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=nc}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=nc}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {unit density at L 1, light core nodes settle fast} 40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MN2A W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=pc}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=nc}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=rs}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {K = 4} 440 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MN2B W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=pc}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=nc}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=rs}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MN2C W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=pc}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=nc}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=rs}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MN2D W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=pc}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=nc}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=rs}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R1 W=1.41 L=56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l21 lab=rs}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l23 lab=vss}
T {56 squares, 10 uA at tt} 2040 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=MP1 W=5 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l25 lab=pc}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l26 lab=nc}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l27 lab=vdd}
T {P unit W/L at L 1} 2440 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 0 0 0 {name=MP2 W=5 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l29 lab=pc}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l30 lab=pc}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l31 lab=vdd}
T {START-UP} -20 390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 500 0 0 {name=MK1 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l33 lab=enb}
C {devices/lab_pin.sym} 20 530 0 1 {name=l34 lab=st}
C {devices/lab_pin.sym} 20 500 0 1 {name=l35 lab=vdd}
T {weak pull-up, about 1.5 uA} 40 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 500 0 0 {name=MK2 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l36 lab=st}
C {devices/lab_pin.sym} 380 500 0 0 {name=l37 lab=nc}
C {devices/lab_pin.sym} 420 530 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 420 500 0 1 {name=l39 lab=vss}
T {copy of MN1 ends the kick} 440 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 500 0 0 {name=MK3 W=0.42 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l40 lab=pc}
C {devices/lab_pin.sym} 780 500 0 0 {name=l41 lab=st}
C {devices/lab_pin.sym} 820 530 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 820 500 0 1 {name=l43 lab=vss}
T {kick, a stronger one overshoots the core} 840 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 500 0 0 {name=MK4 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l44 lab=st}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l45 lab=enb}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l47 lab=vss}
T {st low while off} 1240 440 0 0 0.15 0.15 {}
T {GATE LINES} -20 890 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1000 0 0 {name=MFN1 W=5 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l49 lab=pc}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l50 lab=nb}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l51 lab=vdd}
T {two core copies feed nb} 40 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1000 0 0 {name=MFN2 W=5 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l53 lab=pc}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l54 lab=nb}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l55 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1000 0 0 {name=MDN1 W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 1 {name=l56 lab=nb}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l57 lab=nb}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l59 lab=vss}
T {nb diodes, N units} 840 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1000 0 0 {name=MDN2 W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l60 lab=nb}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l61 lab=nb}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1000 0 0 {name=MFP1 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l64 lab=pb}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l65 lab=nc}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l67 lab=vss}
T {three copies, pb holds 2.5 times the charge} 1640 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1000 0 0 {name=MFP2 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l68 lab=pb}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l69 lab=nc}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1000 0 0 {name=MFP3 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 970 0 1 {name=l72 lab=pb}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l73 lab=nc}
C {devices/lab_pin.sym} 2420 1030 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 2420 1000 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 1000 0 0 {name=MDP1 W=10 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2820 970 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l77 lab=pb}
C {devices/lab_pin.sym} 2820 1030 0 1 {name=l78 lab=pb}
C {devices/lab_pin.sym} 2820 1000 0 1 {name=l79 lab=vdd}
T {pb diodes, P units} 2840 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1300 0 0 {name=MDP2 W=10 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l81 lab=pb}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l82 lab=pb}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l83 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1300 0 0 {name=MDP3 W=10 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l85 lab=pb}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l86 lab=pb}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l87 lab=vdd}
T {CHARGE BOOST AND LINE CHECK} -20 1690 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1800 0 0 {name=MBN1 W=4 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l88 lab=vdd}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l89 lab=pc}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l90 lab=bn}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l91 lab=vdd}
T {0.8 of the core current} 40 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1800 0 0 {name=MBN2 W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l92 lab=bn}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l93 lab=nb}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l95 lab=vss}
T {nb unit, bn high while nb lags} 440 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1800 0 0 {name=MBN3 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l96 lab=bn}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l97 lab=enb}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l99 lab=vss}
T {bn low while off} 840 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1800 0 0 {name=MBN4 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l101 lab=bn}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l102 lab=nb}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l103 lab=vss}
T {follower boost, fades as bn falls} 1240 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1800 0 0 {name=MBP1 W=1.6 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l104 lab=bp}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l105 lab=nc}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l107 lab=vss}
T {0.8 of the core current} 1640 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1800 0 0 {name=MBP2 W=10 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l109 lab=pb}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l110 lab=bp}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=l111 lab=vdd}
T {pb unit, bp low while pb lags} 2040 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 1800 0 0 {name=MBP3 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1770 0 1 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l113 lab=en}
C {devices/lab_pin.sym} 2420 1830 0 1 {name=l114 lab=bp}
C {devices/lab_pin.sym} 2420 1800 0 1 {name=l115 lab=vdd}
T {bp high while off} 2440 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 1800 0 0 {name=MBP4 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1770 0 1 {name=l116 lab=pb}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=l117 lab=bp}
C {devices/lab_pin.sym} 2820 1830 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 2820 1800 0 1 {name=l119 lab=vdd}
T {follower boost, fades as bp rises} 2840 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2100 0 0 {name=MBP5 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l120 lab=vdd}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l121 lab=bp}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l122 lab=bpx}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l123 lab=vdd}
T {bpx high while pb lags} 40 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2100 0 0 {name=MBP6 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 2070 0 1 {name=l124 lab=bpx}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l125 lab=bp}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 420 2100 0 1 {name=l127 lab=vss}
T {POWER-DOWN} -20 2490 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2600 0 0 {name=MPD1 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l128 lab=nb}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l129 lab=enb}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l131 lab=vss}
T {empties nb} 40 2540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2600 0 0 {name=MPD2 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 2570 0 1 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 380 2600 0 0 {name=l133 lab=en}
C {devices/lab_pin.sym} 420 2630 0 1 {name=l134 lab=pb}
C {devices/lab_pin.sym} 420 2600 0 1 {name=l135 lab=vdd}
T {fills pb} 440 2540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2600 0 0 {name=MPD3 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 2570 0 1 {name=l136 lab=nc}
C {devices/lab_pin.sym} 780 2600 0 0 {name=l137 lab=enb}
C {devices/lab_pin.sym} 820 2630 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 820 2600 0 1 {name=l139 lab=vss}
T {core off} 840 2540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2600 0 0 {name=MPD4 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2570 0 1 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l141 lab=en}
C {devices/lab_pin.sym} 1220 2630 0 1 {name=l142 lab=pc}
C {devices/lab_pin.sym} 1220 2600 0 1 {name=l143 lab=vdd}
T {ZENER STACK REPLICA} -20 2920 0 0 0.3 0.3 {}
T {bias_ok waits until this stack runs with its sink saturated. A reference-only check rises near 2 V on a slow supply ramp with en high, where neither input pair works.} -20 2970 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3100 0 0 {name=MZ1 W=10 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 3070 0 1 {name=l144 lab=vdd}
C {devices/lab_pin.sym} -20 3100 0 0 {name=l145 lab=pb}
C {devices/lab_pin.sym} 20 3130 0 1 {name=l146 lab=zt}
C {devices/lab_pin.sym} 20 3100 0 1 {name=l147 lab=vdd}
T {P unit, as the P tail} 40 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 3100 0 0 {name=MZ2 W=13 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 3070 0 1 {name=l148 lab=zt}
C {devices/lab_pin.sym} 380 3100 0 0 {name=l149 lab=zm}
C {devices/lab_pin.sym} 420 3130 0 1 {name=l150 lab=zm}
C {devices/lab_pin.sym} 420 3100 0 1 {name=l151 lab=zt}
T {half the zener's P replica} 440 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 3100 0 0 {name=MZ3 W=5 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 3070 0 1 {name=l152 lab=zm}
C {devices/lab_pin.sym} 780 3100 0 0 {name=l153 lab=zm}
C {devices/lab_pin.sym} 820 3130 0 1 {name=l154 lab=zx}
C {devices/lab_pin.sym} 820 3100 0 1 {name=l155 lab=zx}
T {half the zener's N replica} 840 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 3100 0 0 {name=MZ4 W=3.2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3070 0 1 {name=l156 lab=zx}
C {devices/lab_pin.sym} 1180 3100 0 0 {name=l157 lab=nb}
C {devices/lab_pin.sym} 1220 3130 0 1 {name=l158 lab=vss}
C {devices/lab_pin.sym} 1220 3100 0 1 {name=l159 lab=vss}
T {0.8 unit, so MZ1 is the stronger end at every corner and runs at 80%} 1240 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 3100 0 0 {name=MZ5 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3070 0 1 {name=l160 lab=ng}
C {devices/lab_pin.sym} 1580 3100 0 0 {name=l161 lab=ng}
C {devices/lab_pin.sym} 1620 3130 0 1 {name=l162 lab=vss}
C {devices/lab_pin.sym} 1620 3100 0 1 {name=l163 lab=vss}
T {narrow diode, ng one overdrive above nb} 1640 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 3100 0 0 {name=MZ6 W=2 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 3070 0 1 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 1980 3100 0 0 {name=l165 lab=pb}
C {devices/lab_pin.sym} 2020 3130 0 1 {name=l166 lab=ng}
C {devices/lab_pin.sym} 2020 3100 0 1 {name=l167 lab=vdd}
T {0.2 unit} 2040 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 3100 0 0 {name=MZ7 W=12 L=1 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 3070 0 1 {name=l168 lab=zy}
C {devices/lab_pin.sym} 2380 3100 0 0 {name=l169 lab=ng}
C {devices/lab_pin.sym} 2420 3130 0 1 {name=l170 lab=zx}
C {devices/lab_pin.sym} 2420 3100 0 1 {name=l171 lab=vss}
T {width sets the trip, 2.64 V at ss_cold, and L 1 keeps ng quick on a fast ramp} 2440 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 3100 0 0 {name=MZ8 W=2 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2820 3070 0 1 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 2780 3100 0 0 {name=l173 lab=pb}
C {devices/lab_pin.sym} 2820 3130 0 1 {name=l174 lab=zy}
C {devices/lab_pin.sym} 2820 3100 0 1 {name=l175 lab=vdd}
T {0.2 unit pull-up} 2840 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3400 0 0 {name=MZ9 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l176 lab=zy}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l177 lab=enb}
C {devices/lab_pin.sym} 20 3430 0 1 {name=l178 lab=vss}
C {devices/lab_pin.sym} 20 3400 0 1 {name=l179 lab=vss}
T {zy low while off} 40 3340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 3400 0 0 {name=MZ10 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 3370 0 1 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 380 3400 0 0 {name=l181 lab=zy}
C {devices/lab_pin.sym} 420 3430 0 1 {name=l182 lab=zyb}
C {devices/lab_pin.sym} 420 3400 0 1 {name=l183 lab=vdd}
T {zyb high while the stack is short of supply} 440 3340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 3400 0 0 {name=MZ11 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 3370 0 1 {name=l184 lab=zyb}
C {devices/lab_pin.sym} 780 3400 0 0 {name=l185 lab=zy}
C {devices/lab_pin.sym} 820 3430 0 1 {name=l186 lab=vss}
C {devices/lab_pin.sym} 820 3400 0 1 {name=l187 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 3400 0 0 {name=MZ12 W=0.7 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3370 0 1 {name=l236 lab=vdd}
C {devices/lab_pin.sym} 1180 3400 0 0 {name=l237 lab=pb}
C {devices/lab_pin.sym} 1220 3430 0 1 {name=l238 lab=zh}
C {devices/lab_pin.sym} 1220 3400 0 1 {name=l239 lab=vdd}
T {0.07 unit more pull-up once the stack is up, 90 to 115 mV of supply hysteresis, because enabling the CMFB or the outputs kicks the lines and the check chattered near its trip on a slow ramp} 1240 3340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 3400 0 0 {name=MZ13 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3370 0 1 {name=l240 lab=zh}
C {devices/lab_pin.sym} 1580 3400 0 0 {name=l241 lab=zyb}
C {devices/lab_pin.sym} 1620 3430 0 1 {name=l242 lab=zy}
C {devices/lab_pin.sym} 1620 3400 0 1 {name=l243 lab=vdd}
T {on while zyb is low} 1640 3340 0 0 0.15 0.15 {}
T {BIAS_OK} -20 3790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3900 0 0 {name=MG1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 3870 0 1 {name=l188 lab=vdd}
C {devices/lab_pin.sym} -20 3900 0 0 {name=l189 lab=enb}
C {devices/lab_pin.sym} 20 3930 0 1 {name=l190 lab=g1}
C {devices/lab_pin.sym} 20 3900 0 1 {name=l191 lab=vdd}
T {NOR of the four not-ready signals} 40 3840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 3900 0 0 {name=MG2 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 3870 0 1 {name=l192 lab=g1}
C {devices/lab_pin.sym} 380 3900 0 0 {name=l193 lab=bn}
C {devices/lab_pin.sym} 420 3930 0 1 {name=l194 lab=g2}
C {devices/lab_pin.sym} 420 3900 0 1 {name=l195 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 3900 0 0 {name=MG3 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 3870 0 1 {name=l196 lab=g2}
C {devices/lab_pin.sym} 780 3900 0 0 {name=l197 lab=bpx}
C {devices/lab_pin.sym} 820 3930 0 1 {name=l198 lab=g3}
C {devices/lab_pin.sym} 820 3900 0 1 {name=l199 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 3900 0 0 {name=MG4 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3870 0 1 {name=l200 lab=g3}
C {devices/lab_pin.sym} 1180 3900 0 0 {name=l201 lab=zyb}
C {devices/lab_pin.sym} 1220 3930 0 1 {name=l202 lab=okv}
C {devices/lab_pin.sym} 1220 3900 0 1 {name=l203 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 3900 0 0 {name=MG5 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3870 0 1 {name=l204 lab=okv}
C {devices/lab_pin.sym} 1580 3900 0 0 {name=l205 lab=enb}
C {devices/lab_pin.sym} 1620 3930 0 1 {name=l206 lab=vss}
C {devices/lab_pin.sym} 1620 3900 0 1 {name=l207 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 3900 0 0 {name=MG6 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 3870 0 1 {name=l208 lab=okv}
C {devices/lab_pin.sym} 1980 3900 0 0 {name=l209 lab=bn}
C {devices/lab_pin.sym} 2020 3930 0 1 {name=l210 lab=vss}
C {devices/lab_pin.sym} 2020 3900 0 1 {name=l211 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 3900 0 0 {name=MG7 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 3870 0 1 {name=l212 lab=okv}
C {devices/lab_pin.sym} 2380 3900 0 0 {name=l213 lab=bpx}
C {devices/lab_pin.sym} 2420 3930 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 2420 3900 0 1 {name=l215 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 3900 0 0 {name=MG8 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2820 3870 0 1 {name=l216 lab=okv}
C {devices/lab_pin.sym} 2780 3900 0 0 {name=l217 lab=zyb}
C {devices/lab_pin.sym} 2820 3930 0 1 {name=l218 lab=vss}
C {devices/lab_pin.sym} 2820 3900 0 1 {name=l219 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 4200 0 0 {name=MO1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 4170 0 1 {name=l220 lab=vccd}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l221 lab=okv}
C {devices/lab_pin.sym} 20 4230 0 1 {name=l222 lab=okb}
C {devices/lab_pin.sym} 20 4200 0 1 {name=l223 lab=vccd}
T {thick gates take okv at vdd level} 40 4140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 4200 0 0 {name=MO2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 4170 0 1 {name=l224 lab=okb}
C {devices/lab_pin.sym} 380 4200 0 0 {name=l225 lab=okv}
C {devices/lab_pin.sym} 420 4230 0 1 {name=l226 lab=vss}
C {devices/lab_pin.sym} 420 4200 0 1 {name=l227 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 4200 0 0 {name=MO3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 4170 0 1 {name=l228 lab=vccd}
C {devices/lab_pin.sym} 780 4200 0 0 {name=l229 lab=okb}
C {devices/lab_pin.sym} 820 4230 0 1 {name=l230 lab=bias_ok}
C {devices/lab_pin.sym} 820 4200 0 1 {name=l231 lab=vccd}
T {1.8 V inverter drives the logic} 840 4140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 4200 0 0 {name=MO4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 4170 0 1 {name=l232 lab=bias_ok}
C {devices/lab_pin.sym} 1180 4200 0 0 {name=l233 lab=okb}
C {devices/lab_pin.sym} 1220 4230 0 1 {name=l234 lab=vss}
C {devices/lab_pin.sym} 1220 4200 0 1 {name=l235 lab=vss}
T {LINE DECOUPLING} -20 4490 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 4600 0 0 {name=MCN W=80 L=10 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 4570 0 1 {name=l244 lab=vss}
C {devices/lab_pin.sym} -20 4600 0 0 {name=l245 lab=nb}
C {devices/lab_pin.sym} 20 4630 0 1 {name=l246 lab=vss}
C {devices/lab_pin.sym} 20 4600 0 1 {name=l247 lab=vss}
T {about 2.4 pF each, so the release kick of the outputs leaves bias_ok alone} 40 4540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 4600 0 0 {name=MCP W=80 L=10 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 4570 0 1 {name=l248 lab=vdd}
C {devices/lab_pin.sym} 380 4600 0 0 {name=l249 lab=pb}
C {devices/lab_pin.sym} 420 4630 0 1 {name=l250 lab=vdd}
C {devices/lab_pin.sym} 420 4600 0 1 {name=l251 lab=vdd}
