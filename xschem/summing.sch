v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/leaf_cells.py, which holds the sizes.} -400 -480 0 0 0.2 0.2 {}
T {TOP FOLD SOURCES AND CASCODES} -20 -110 0 0 0.3 0.3 {}
T {L 5 for matching} 40 -60 0 0 0.15 0.15 {}
T {three times MCMP} 440 -60 0 0 0.15 0.15 {}
T {L 1.5 for gain, W for a low saturation voltage under gp} 840 -60 0 0 0.15 0.15 {}
T {FLOATING CURRENT SOURCES} -20 690 0 0 0.3 0.3 {}
T {BOTTOM FOLD SINKS AND CASCODES} -20 1190 0 0 0.3 0.3 {}
T {L 5 for matching} 40 1240 0 0 0.15 0.15 {}
T {three times MCMN} 440 1240 0 0 0.15 0.15 {}
T {CMFB INPUT DIODES} -20 1990 0 0 0.3 0.3 {}
T {CASCODE GATES} -20 2490 0 0 0.3 0.3 {}
T {Each gate diode runs at its cascode's density on a triode device, so the fold sources keep a drop that tracks their own saturation voltage.} -20 2440 0 0 0.15 0.15 {}
T {cascode density} 40 2540 0 0 0.15 0.15 {}
T {triode} 440 2540 0 0 0.15 0.15 {}
T {cascode density} 1240 2540 0 0 0.15 0.15 {}
T {triode} 1640 2540 0 0 0.15 0.15 {}
T {CASCODE GATE BOOST} -20 3290 0 0 0.3 0.3 {}
T {The cascode gates carry several pF and are kicked by up to 0.8 V at release. Four more units of each gate stack drive them while en is low and for about 60 ns after, and every switch sits on the line's side so the stack's own charge stays off the line.} -20 3240 0 0 0.15 0.15 {}
T {four copies of MPCR} 40 3340 0 0 0.15 0.15 {}
T {four copies of MNCR} 1640 3640 0 0 0.15 0.15 {}
T {BOOST TIMER} -20 4690 0 0 0.3 0.3 {}
T {200 kOhm and CBT hold the boost about 60 ns} 440 4740 0 0 0.15 0.15 {}
T {four stages square the slow RC edge} 1640 4740 0 0 0.15 0.15 {}
T {FLOATING SOURCE GATES, OFF WITH en LOW} -20 5790 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=nb}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=pb}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=cmp}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=cmn}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=en}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=enb}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=ftp}
C {devices/iopin.sym} -400 -130 0 0 {name=p10 lab=ftm}
C {devices/iopin.sym} -400 -100 0 0 {name=p11 lab=fbp}
C {devices/iopin.sym} -400 -70 0 0 {name=p12 lab=fbm}
C {devices/opin.sym} -400 -40 0 0 {name=p13 lab=gpp}
C {devices/opin.sym} -400 -10 0 0 {name=p14 lab=gpm}
C {devices/opin.sym} -400 20 0 0 {name=p15 lab=gnp}
C {devices/opin.sym} -400 50 0 0 {name=p16 lab=gnm}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MTFP W=120 L=5 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ftp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MTCP W=60 L=1 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=cmp}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=ftp}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MPCP W=480 L=1.5 nf=24 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=ftp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=pcas}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=gpp}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MTFM W=120 L=5 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=pb}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=ftm}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MTCM W=60 L=1 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=cmp}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=ftm}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MPCM W=480 L=1.5 nf=24 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l21 lab=ftm}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=pcas}
C {devices/lab_pin.sym} 20 330 0 1 {name=l23 lab=gpm}
C {devices/lab_pin.sym} 20 300 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MFPP W=11 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l25 lab=gpp}
C {devices/lab_pin.sym} -20 800 0 0 {name=l26 lab=fsp}
C {devices/lab_pin.sym} 20 830 0 1 {name=l27 lab=gnp}
C {devices/lab_pin.sym} 20 800 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 800 0 0 {name=MFNP W=5.6 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l29 lab=gpp}
C {devices/lab_pin.sym} 380 800 0 0 {name=l30 lab=fsn}
C {devices/lab_pin.sym} 420 830 0 1 {name=l31 lab=gnp}
C {devices/lab_pin.sym} 420 800 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 800 0 0 {name=MFPM W=11 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l33 lab=gpm}
C {devices/lab_pin.sym} 780 800 0 0 {name=l34 lab=fsp}
C {devices/lab_pin.sym} 820 830 0 1 {name=l35 lab=gnm}
C {devices/lab_pin.sym} 820 800 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 800 0 0 {name=MFNM W=5.6 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l37 lab=gpm}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l38 lab=fsn}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l39 lab=gnm}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1300 0 0 {name=MBFP W=50 L=5 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l41 lab=fbp}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l42 lab=nb}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1300 0 0 {name=MBCP W=24 L=1 nf=6 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l45 lab=fbp}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l46 lab=cmn}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1300 0 0 {name=MNCP W=240 L=1.5 nf=24 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l49 lab=gnp}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l50 lab=ncas}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l51 lab=fbp}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1300 0 0 {name=MBFM W=50 L=5 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l53 lab=fbm}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l54 lab=nb}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1300 0 0 {name=MBCM W=24 L=1 nf=6 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1270 0 1 {name=l57 lab=fbm}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l58 lab=cmn}
C {devices/lab_pin.sym} 1620 1330 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1620 1300 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1600 0 0 {name=MNCM W=240 L=1.5 nf=24 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l61 lab=gnm}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l62 lab=ncas}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l63 lab=fbm}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2100 0 0 {name=MCMP W=20 L=1 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l66 lab=cmp}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l67 lab=cmp}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2100 0 0 {name=MCMN W=8 L=1 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 2070 0 1 {name=l69 lab=cmn}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l70 lab=cmn}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 420 2100 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2600 0 0 {name=MPCAS W=40 L=1.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l73 lab=pcr}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l74 lab=pcas}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l75 lab=pcas}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2600 0 0 {name=MPCR W=1.25 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 2570 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 380 2600 0 0 {name=l78 lab=pcas}
C {devices/lab_pin.sym} 420 2630 0 1 {name=l79 lab=pcr}
C {devices/lab_pin.sym} 420 2600 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2600 0 0 {name=MPCASS W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 2570 0 1 {name=l81 lab=pcas}
C {devices/lab_pin.sym} 780 2600 0 0 {name=l82 lab=nb}
C {devices/lab_pin.sym} 820 2630 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 820 2600 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2600 0 0 {name=MNCAS W=22 L=1.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2570 0 1 {name=l85 lab=ncas}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l86 lab=ncas}
C {devices/lab_pin.sym} 1220 2630 0 1 {name=l87 lab=ncr}
C {devices/lab_pin.sym} 1220 2600 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 2600 0 0 {name=MNCR W=0.6 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2570 0 1 {name=l89 lab=ncr}
C {devices/lab_pin.sym} 1580 2600 0 0 {name=l90 lab=ncas}
C {devices/lab_pin.sym} 1620 2630 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1620 2600 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2900 0 0 {name=MNCASS W=10 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2870 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l94 lab=pb}
C {devices/lab_pin.sym} 20 2930 0 1 {name=l95 lab=ncas}
C {devices/lab_pin.sym} 20 2900 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3400 0 0 {name=MPCRB1 W=1.25 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l98 lab=pcasb}
C {devices/lab_pin.sym} 20 3430 0 1 {name=l99 lab=pcrb}
C {devices/lab_pin.sym} 20 3400 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 3400 0 0 {name=MPCRB2 W=1.25 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 3370 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 380 3400 0 0 {name=l102 lab=pcasb}
C {devices/lab_pin.sym} 420 3430 0 1 {name=l103 lab=pcrb}
C {devices/lab_pin.sym} 420 3400 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 3400 0 0 {name=MPCRB3 W=1.25 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 3370 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 780 3400 0 0 {name=l106 lab=pcasb}
C {devices/lab_pin.sym} 820 3430 0 1 {name=l107 lab=pcrb}
C {devices/lab_pin.sym} 820 3400 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 3400 0 0 {name=MPCRB4 W=1.25 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3370 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1180 3400 0 0 {name=l110 lab=pcasb}
C {devices/lab_pin.sym} 1220 3430 0 1 {name=l111 lab=pcrb}
C {devices/lab_pin.sym} 1220 3400 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 3400 0 0 {name=MPCASB W=160 L=1.5 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3370 0 1 {name=l113 lab=pcrb}
C {devices/lab_pin.sym} 1580 3400 0 0 {name=l114 lab=pcasb}
C {devices/lab_pin.sym} 1620 3430 0 1 {name=l115 lab=pcasb}
C {devices/lab_pin.sym} 1620 3400 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3700 0 0 {name=MPCSN W=20 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 3670 0 1 {name=l117 lab=pcasb}
C {devices/lab_pin.sym} -20 3700 0 0 {name=l118 lab=boostn}
C {devices/lab_pin.sym} 20 3730 0 1 {name=l119 lab=pcas}
C {devices/lab_pin.sym} 20 3700 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 3700 0 0 {name=MPCSP W=40 L=0.5 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 3670 0 1 {name=l121 lab=pcasb}
C {devices/lab_pin.sym} 380 3700 0 0 {name=l122 lab=boostb}
C {devices/lab_pin.sym} 420 3730 0 1 {name=l123 lab=pcas}
C {devices/lab_pin.sym} 420 3700 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 3700 0 0 {name=MPCSB W=16 L=2 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 3670 0 1 {name=l125 lab=pcbs}
C {devices/lab_pin.sym} 780 3700 0 0 {name=l126 lab=nb}
C {devices/lab_pin.sym} 820 3730 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 820 3700 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 3700 0 0 {name=MPCSE W=8 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3670 0 1 {name=l129 lab=pcas}
C {devices/lab_pin.sym} 1180 3700 0 0 {name=l130 lab=boostn}
C {devices/lab_pin.sym} 1220 3730 0 1 {name=l131 lab=pcbs}
C {devices/lab_pin.sym} 1220 3700 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 3700 0 0 {name=MNCRB1 W=0.6 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3670 0 1 {name=l133 lab=ncrb}
C {devices/lab_pin.sym} 1580 3700 0 0 {name=l134 lab=ncasb}
C {devices/lab_pin.sym} 1620 3730 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1620 3700 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 4000 0 0 {name=MNCRB2 W=0.6 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 3970 0 1 {name=l137 lab=ncrb}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l138 lab=ncasb}
C {devices/lab_pin.sym} 20 4030 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 20 4000 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 4000 0 0 {name=MNCRB3 W=0.6 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 3970 0 1 {name=l141 lab=ncrb}
C {devices/lab_pin.sym} 380 4000 0 0 {name=l142 lab=ncasb}
C {devices/lab_pin.sym} 420 4030 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 420 4000 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 4000 0 0 {name=MNCRB4 W=0.6 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 3970 0 1 {name=l145 lab=ncrb}
C {devices/lab_pin.sym} 780 4000 0 0 {name=l146 lab=ncasb}
C {devices/lab_pin.sym} 820 4030 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 820 4000 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 4000 0 0 {name=MNCASB W=88 L=1.5 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3970 0 1 {name=l149 lab=ncasb}
C {devices/lab_pin.sym} 1180 4000 0 0 {name=l150 lab=ncasb}
C {devices/lab_pin.sym} 1220 4030 0 1 {name=l151 lab=ncrb}
C {devices/lab_pin.sym} 1220 4000 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 4000 0 0 {name=MNCSN W=20 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3970 0 1 {name=l153 lab=ncasb}
C {devices/lab_pin.sym} 1580 4000 0 0 {name=l154 lab=boostn}
C {devices/lab_pin.sym} 1620 4030 0 1 {name=l155 lab=ncas}
C {devices/lab_pin.sym} 1620 4000 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 4300 0 0 {name=MNCSP W=40 L=0.5 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 4270 0 1 {name=l157 lab=ncasb}
C {devices/lab_pin.sym} -20 4300 0 0 {name=l158 lab=boostb}
C {devices/lab_pin.sym} 20 4330 0 1 {name=l159 lab=ncas}
C {devices/lab_pin.sym} 20 4300 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 4300 0 0 {name=MNCSB W=40 L=2 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 4270 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 380 4300 0 0 {name=l162 lab=pb}
C {devices/lab_pin.sym} 420 4330 0 1 {name=l163 lab=ncbs}
C {devices/lab_pin.sym} 420 4300 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 4300 0 0 {name=MNCSE W=8 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 4270 0 1 {name=l165 lab=ncbs}
C {devices/lab_pin.sym} 780 4300 0 0 {name=l166 lab=boostn}
C {devices/lab_pin.sym} 820 4330 0 1 {name=l167 lab=ncas}
C {devices/lab_pin.sym} 820 4300 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 4800 0 0 {name=MBTU W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 4770 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} -20 4800 0 0 {name=l170 lab=en}
C {devices/lab_pin.sym} 20 4830 0 1 {name=l171 lab=boost}
C {devices/lab_pin.sym} 20 4800 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 400 4800 0 0 {name=RBT W=0.69 L=430 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 4770 0 1 {name=l173 lab=boost}
C {devices/lab_pin.sym} 400 4830 0 1 {name=l174 lab=boost_r}
C {devices/lab_pin.sym} 380 4800 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 4800 0 0 {name=MBTE W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 4770 0 1 {name=l176 lab=boost_r}
C {devices/lab_pin.sym} 780 4800 0 0 {name=l177 lab=en}
C {devices/lab_pin.sym} 820 4830 0 1 {name=l178 lab=vss}
C {devices/lab_pin.sym} 820 4800 0 1 {name=l179 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 4800 0 0 {name=CBT W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 4770 0 1 {name=l180 lab=boost}
C {devices/lab_pin.sym} 1200 4830 0 1 {name=l181 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 4800 0 0 {name=MBIP W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 4770 0 1 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 1580 4800 0 0 {name=l183 lab=boost}
C {devices/lab_pin.sym} 1620 4830 0 1 {name=l184 lab=boost1}
C {devices/lab_pin.sym} 1620 4800 0 1 {name=l185 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 5100 0 0 {name=MBIN W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 5070 0 1 {name=l186 lab=boost1}
C {devices/lab_pin.sym} -20 5100 0 0 {name=l187 lab=boost}
C {devices/lab_pin.sym} 20 5130 0 1 {name=l188 lab=vss}
C {devices/lab_pin.sym} 20 5100 0 1 {name=l189 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 5100 0 0 {name=MBKP W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 5070 0 1 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 380 5100 0 0 {name=l191 lab=boost1}
C {devices/lab_pin.sym} 420 5130 0 1 {name=l192 lab=boost2}
C {devices/lab_pin.sym} 420 5100 0 1 {name=l193 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 5100 0 0 {name=MBKN W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 5070 0 1 {name=l194 lab=boost2}
C {devices/lab_pin.sym} 780 5100 0 0 {name=l195 lab=boost1}
C {devices/lab_pin.sym} 820 5130 0 1 {name=l196 lab=vss}
C {devices/lab_pin.sym} 820 5100 0 1 {name=l197 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 5100 0 0 {name=MBLP W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 5070 0 1 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 1180 5100 0 0 {name=l199 lab=boost2}
C {devices/lab_pin.sym} 1220 5130 0 1 {name=l200 lab=boostb}
C {devices/lab_pin.sym} 1220 5100 0 1 {name=l201 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 5100 0 0 {name=MBLN W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 5070 0 1 {name=l202 lab=boostb}
C {devices/lab_pin.sym} 1580 5100 0 0 {name=l203 lab=boost2}
C {devices/lab_pin.sym} 1620 5130 0 1 {name=l204 lab=vss}
C {devices/lab_pin.sym} 1620 5100 0 1 {name=l205 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 5400 0 0 {name=MBJP W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 5370 0 1 {name=l206 lab=vdd}
C {devices/lab_pin.sym} -20 5400 0 0 {name=l207 lab=boostb}
C {devices/lab_pin.sym} 20 5430 0 1 {name=l208 lab=boostn}
C {devices/lab_pin.sym} 20 5400 0 1 {name=l209 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 5400 0 0 {name=MBJN W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 5370 0 1 {name=l210 lab=boostn}
C {devices/lab_pin.sym} 380 5400 0 0 {name=l211 lab=boostb}
C {devices/lab_pin.sym} 420 5430 0 1 {name=l212 lab=vss}
C {devices/lab_pin.sym} 420 5400 0 1 {name=l213 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 5900 0 0 {name=MFSP1 W=5.5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 5870 0 1 {name=l214 lab=vdd}
C {devices/lab_pin.sym} -20 5900 0 0 {name=l215 lab=fs1}
C {devices/lab_pin.sym} 20 5930 0 1 {name=l216 lab=fs1}
C {devices/lab_pin.sym} 20 5900 0 1 {name=l217 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 5900 0 0 {name=MFSP2 W=4 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 5870 0 1 {name=l218 lab=fs1}
C {devices/lab_pin.sym} 380 5900 0 0 {name=l219 lab=fsp}
C {devices/lab_pin.sym} 420 5930 0 1 {name=l220 lab=fsp}
C {devices/lab_pin.sym} 420 5900 0 1 {name=l221 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 5900 0 0 {name=MFSPW W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 5870 0 1 {name=l222 lab=fsp}
C {devices/lab_pin.sym} 780 5900 0 0 {name=l223 lab=en}
C {devices/lab_pin.sym} 820 5930 0 1 {name=l224 lab=fsps}
C {devices/lab_pin.sym} 820 5900 0 1 {name=l225 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 5900 0 0 {name=MFSPS W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 5870 0 1 {name=l226 lab=fsps}
C {devices/lab_pin.sym} 1180 5900 0 0 {name=l227 lab=nb}
C {devices/lab_pin.sym} 1220 5930 0 1 {name=l228 lab=vss}
C {devices/lab_pin.sym} 1220 5900 0 1 {name=l229 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 5900 0 0 {name=MFSPU W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 5870 0 1 {name=l230 lab=vdd}
C {devices/lab_pin.sym} 1580 5900 0 0 {name=l231 lab=en}
C {devices/lab_pin.sym} 1620 5930 0 1 {name=l232 lab=fsp}
C {devices/lab_pin.sym} 1620 5900 0 1 {name=l233 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 6200 0 0 {name=MFSN1 W=1.3 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 6170 0 1 {name=l234 lab=fn1}
C {devices/lab_pin.sym} -20 6200 0 0 {name=l235 lab=fn1}
C {devices/lab_pin.sym} 20 6230 0 1 {name=l236 lab=vss}
C {devices/lab_pin.sym} 20 6200 0 1 {name=l237 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 6200 0 0 {name=MFSN2 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 6170 0 1 {name=l238 lab=fsn}
C {devices/lab_pin.sym} 380 6200 0 0 {name=l239 lab=fsn}
C {devices/lab_pin.sym} 420 6230 0 1 {name=l240 lab=fn1}
C {devices/lab_pin.sym} 420 6200 0 1 {name=l241 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 6200 0 0 {name=MFSNW W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 6170 0 1 {name=l242 lab=fsns}
C {devices/lab_pin.sym} 780 6200 0 0 {name=l243 lab=enb}
C {devices/lab_pin.sym} 820 6230 0 1 {name=l244 lab=fsn}
C {devices/lab_pin.sym} 820 6200 0 1 {name=l245 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 6200 0 0 {name=MFSNS W=10 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 6170 0 1 {name=l246 lab=vdd}
C {devices/lab_pin.sym} 1180 6200 0 0 {name=l247 lab=pb}
C {devices/lab_pin.sym} 1220 6230 0 1 {name=l248 lab=fsns}
C {devices/lab_pin.sym} 1220 6200 0 1 {name=l249 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 6200 0 0 {name=MFSND W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 6170 0 1 {name=l250 lab=fsn}
C {devices/lab_pin.sym} 1580 6200 0 0 {name=l251 lab=enb}
C {devices/lab_pin.sym} 1620 6230 0 1 {name=l252 lab=vss}
C {devices/lab_pin.sym} 1620 6200 0 1 {name=l253 lab=vss}
