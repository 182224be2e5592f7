v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TOP FOLD SOURCES AND CASCODES} -20 190 0 0 0.3 0.3 {}
T {14 units, with MTCP the whole tail plus a branch floor. L 3 halves the gds at the unit W/L of MTCP} 40 240 0 0 0.15 0.15 {}
T {60 uA on cmp, 1.5 times IA. L 1 keeps the mirror pole above the CM crossover. At L 2, with MBCP at L 2 too, the CM loop keeps only 39 deg at tt} 440 240 0 0 0.15 0.15 {}
T {L 3 for gain at ff_hot} 840 240 0 0 0.15 0.15 {}
T {FLOATING CURRENT SOURCES} -20 490 0 0 0.3 0.3 {}
T {carries 0.2 of the branch} 40 540 0 0 0.15 0.15 {}
T {BOTTOM FOLD SINKS AND CASCODES} -20 790 0 0 0.3 0.3 {}
T {14 units} 40 840 0 0 0.15 0.15 {}
T {60 uA on cmn, 1.5 times IB. L 2, the unit of MBFP, still leaves the CM loop 49 deg at tt} 440 840 0 0 0.15 0.15 {}
T {wide: low saturation voltage under gn} 840 840 0 0 0.15 0.15 {}
T {CMFB INPUT DIODES} -20 1090 0 0 0.3 0.3 {}
T {40 uA at L 1} 40 1140 0 0 0.15 0.15 {}
T {40 uA at L 1} 440 1140 0 0 0.15 0.15 {}
T {CASCODE GATES} 780 1090 0 0 0.3 0.3 {}
T {W 1.7 leaves the fold sources 0.15 V above saturation. Narrower raises the UGF spread past 1.2 at ss_cold} 840 1140 0 0 0.15 0.15 {}
T {narrow: leaves the fold sinks 0.15 V above saturation} 1640 1140 0 0 0.15 0.15 {}
T {FLOATING SOURCE GATES, OFF WITH en LOW} -20 1390 0 0 0.3 0.3 {}
T {output PMOS density, W 5.5 for 320 uA at tt and more second-stage gain} 40 1440 0 0 0.15 0.15 {}
T {output NMOS density, W 1.3 for 330 uA at tt} 40 1740 0 0 0.15 0.15 {}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MTFP W=210 L=3 nf=14 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 lab=pb}
C {devices/lab_pin.sym} 20 330 0 1 {name=l3 lab=ftp}
C {devices/lab_pin.sym} 20 300 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 300 0 0 {name=MTCP W=30 L=1 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 300 0 0 {name=l6 lab=cmp}
C {devices/lab_pin.sym} 420 330 0 1 {name=l7 lab=ftp}
C {devices/lab_pin.sym} 420 300 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 300 0 0 {name=MPCP W=150 L=3 nf=5 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l9 lab=ftp}
C {devices/lab_pin.sym} 780 300 0 0 {name=l10 lab=pcas}
C {devices/lab_pin.sym} 820 330 0 1 {name=l11 lab=gpp}
C {devices/lab_pin.sym} 820 300 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 300 0 0 {name=MTFM W=210 L=3 nf=14 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l14 lab=pb}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l15 lab=ftm}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 300 0 0 {name=MTCM W=30 L=1 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l18 lab=cmp}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l19 lab=ftm}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 300 0 0 {name=MPCM W=150 L=3 nf=5 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l21 lab=ftm}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l22 lab=pcas}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l23 lab=gpm}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MFPP W=16 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l25 lab=gpp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l26 lab=fsp}
C {devices/lab_pin.sym} 20 630 0 1 {name=l27 lab=gnp}
C {devices/lab_pin.sym} 20 600 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=MFNP W=8 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l29 lab=gpp}
C {devices/lab_pin.sym} 380 600 0 0 {name=l30 lab=fsn}
C {devices/lab_pin.sym} 420 630 0 1 {name=l31 lab=gnp}
C {devices/lab_pin.sym} 420 600 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 600 0 0 {name=MFPM W=16 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l33 lab=gpm}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l34 lab=fsp}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l35 lab=gnm}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 600 0 0 {name=MFNM W=8 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l37 lab=gpm}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l38 lab=fsn}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l39 lab=gnm}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 900 0 0 {name=MBFP W=56 L=2 nf=14 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l41 lab=fbp}
C {devices/lab_pin.sym} -20 900 0 0 {name=l42 lab=nb}
C {devices/lab_pin.sym} 20 930 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 900 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 900 0 0 {name=MBCP W=24 L=2 nf=6 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l45 lab=fbp}
C {devices/lab_pin.sym} 380 900 0 0 {name=l46 lab=cmn}
C {devices/lab_pin.sym} 420 930 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 420 900 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 900 0 0 {name=MNCP W=150 L=3 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l49 lab=gnp}
C {devices/lab_pin.sym} 780 900 0 0 {name=l50 lab=ncas}
C {devices/lab_pin.sym} 820 930 0 1 {name=l51 lab=fbp}
C {devices/lab_pin.sym} 820 900 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 900 0 0 {name=MBFM W=56 L=2 nf=14 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l53 lab=fbm}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l54 lab=nb}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 900 0 0 {name=MBCM W=24 L=2 nf=6 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l57 lab=fbm}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l58 lab=cmn}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 900 0 0 {name=MNCM W=150 L=3 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l61 lab=gnm}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l62 lab=ncas}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l63 lab=fbm}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=MCMP W=20 L=1 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l66 lab=cmp}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l67 lab=cmp}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1200 0 0 {name=MCMN W=8 L=1 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l69 lab=cmn}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l70 lab=cmn}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1200 0 0 {name=MPCAS W=1.7 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l74 lab=pcas}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l75 lab=pcas}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1200 0 0 {name=MPCASS W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l77 lab=pcas}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l78 lab=nb}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1200 0 0 {name=MNCAS W=1.2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l81 lab=ncas}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l82 lab=ncas}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1200 0 0 {name=MNCASS W=10 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l86 lab=pb}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l87 lab=ncas}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1500 0 0 {name=MFSP1 W=5.5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l90 lab=fs1}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l91 lab=fs1}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1500 0 0 {name=MFSP2 W=4 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l93 lab=fs1}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l94 lab=fsp}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l95 lab=fsp}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1500 0 0 {name=MFSPW W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l97 lab=fsp}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l98 lab=en}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l99 lab=fsps}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1500 0 0 {name=MFSPS W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l101 lab=fsps}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l102 lab=nb}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1500 0 0 {name=MFSPU W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l106 lab=en}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l107 lab=fsp}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1800 0 0 {name=MFSN1 W=1.3 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l109 lab=fn1}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l110 lab=fn1}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1800 0 0 {name=MFSN2 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l113 lab=fsn}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l114 lab=fsn}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l115 lab=fn1}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1800 0 0 {name=MFSNW W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l117 lab=fsns}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l118 lab=enb}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l119 lab=fsn}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1800 0 0 {name=MFSNS W=10 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l122 lab=pb}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l123 lab=fsns}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1800 0 0 {name=MFSND W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l125 lab=fsn}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l126 lab=enb}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l128 lab=vss}
