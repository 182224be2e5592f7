v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/leaf_cells.py, which holds the sizes.} -400 -480 0 0 0.2 0.2 {}
T {SENSE RESISTORS} -20 -110 0 0 0.3 0.3 {}
T {100 kOhm each, a light load on the 1 kOhm network} 40 -60 0 0 0.15 0.15 {}
T {SENSE SWITCHES} -20 390 0 0 0.3 0.3 {}
T {open with out_en low} 40 440 0 0 0.15 0.15 {}
T {holds sense at vocm with out_en low} 1640 440 0 0 0.15 0.15 {}
T {ATTENUATORS} -20 1190 0 0 0.3 0.3 {}
T {DIFFERENTIAL-DIFFERENCE AMPLIFIER} -20 1990 0 0 0.3 0.3 {}
T {wide for tail headroom at vocm 1.5 V} 40 2040 0 0 0.15 0.15 {}
T {sets dy near vocm} 1240 2340 0 0 0.15 0.15 {}
T {slow path well below the fast pair} 40 2640 0 0 0.15 0.15 {}
T {FAST PAIR} -20 3090 0 0 0.3 0.3 {}
T {16 kOhm sets the loop gm, not the pair current} 1640 3140 0 0 0.15 0.15 {}
T {IB MIRROR} -20 3890 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=nb}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=pb}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=cmfb_en}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=cmfb_enb}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=out_en}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=out_enb}
C {devices/ipin.sym} -400 -160 0 0 {name=p9 lab=outp}
C {devices/ipin.sym} -400 -130 0 0 {name=p10 lab=outm}
C {devices/ipin.sym} -400 -100 0 0 {name=p11 lab=vocm}
C {devices/iopin.sym} -400 -70 0 0 {name=p12 lab=cmp}
C {devices/iopin.sym} -400 -40 0 0 {name=p13 lab=cmn}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RP W=0.69 L=216 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=sense_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RM W=0.69 L=216 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l4 lab=outm}
C {devices/lab_pin.sym} 400 30 0 1 {name=l5 lab=sense_m}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CP W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l7 lab=outp}
C {devices/lab_pin.sym} 800 30 0 1 {name=l8 lab=sense_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CM W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l9 lab=outm}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l10 lab=sense_m}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 500 0 0 {name=MSNP W=8 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l11 lab=sense_p}
C {devices/lab_pin.sym} -20 500 0 0 {name=l12 lab=out_en}
C {devices/lab_pin.sym} 20 530 0 1 {name=l13 lab=sense}
C {devices/lab_pin.sym} 20 500 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 500 0 0 {name=MSPP W=16 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l15 lab=sense_p}
C {devices/lab_pin.sym} 380 500 0 0 {name=l16 lab=out_enb}
C {devices/lab_pin.sym} 420 530 0 1 {name=l17 lab=sense}
C {devices/lab_pin.sym} 420 500 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 500 0 0 {name=MSNM W=8 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l19 lab=sense_m}
C {devices/lab_pin.sym} 780 500 0 0 {name=l20 lab=out_en}
C {devices/lab_pin.sym} 820 530 0 1 {name=l21 lab=sense}
C {devices/lab_pin.sym} 820 500 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 500 0 0 {name=MSPM W=16 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l23 lab=sense_m}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l24 lab=out_enb}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l25 lab=sense}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 500 0 0 {name=MHN W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l27 lab=vocm}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l28 lab=out_enb}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l29 lab=sense}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MHP W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l31 lab=vocm}
C {devices/lab_pin.sym} -20 800 0 0 {name=l32 lab=out_en}
C {devices/lab_pin.sym} 20 830 0 1 {name=l33 lab=sense}
C {devices/lab_pin.sym} 20 800 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=RAP1 W=0.69 L=259 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l35 lab=outp}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l36 lab=ap}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1300 0 0 {name=RAP2 W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1270 0 1 {name=l38 lab=ap}
C {devices/lab_pin.sym} 400 1330 0 1 {name=l39 lab=vocm}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 1300 0 0 {name=RAM1 W=0.69 L=259 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1270 0 1 {name=l41 lab=outm}
C {devices/lab_pin.sym} 800 1330 0 1 {name=l42 lab=am}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1300 0 0 {name=RAM2 W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1270 0 1 {name=l44 lab=am}
C {devices/lab_pin.sym} 1200 1330 0 1 {name=l45 lab=vocm}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1300 0 0 {name=MAHP W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1270 0 1 {name=l47 lab=ap}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l48 lab=out_enb}
C {devices/lab_pin.sym} 1620 1330 0 1 {name=l49 lab=vocm}
C {devices/lab_pin.sym} 1620 1300 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1600 0 0 {name=MAHM W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l51 lab=am}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l52 lab=out_enb}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l53 lab=vocm}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2100 0 0 {name=MDAP W=24 L=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l55 lab=dx}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l56 lab=ap}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l57 lab=dsp}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l58 lab=dsp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2100 0 0 {name=MDRP W=24 L=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 2070 0 1 {name=l59 lab=dy}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l60 lab=vocm}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l61 lab=dsp}
C {devices/lab_pin.sym} 420 2100 0 1 {name=l62 lab=dsp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2100 0 0 {name=MDAM W=24 L=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 2070 0 1 {name=l63 lab=dx}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l64 lab=am}
C {devices/lab_pin.sym} 820 2130 0 1 {name=l65 lab=dsm}
C {devices/lab_pin.sym} 820 2100 0 1 {name=l66 lab=dsm}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2100 0 0 {name=MDRM W=24 L=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 1 {name=l67 lab=dy}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l68 lab=vocm}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=l69 lab=dsm}
C {devices/lab_pin.sym} 1220 2100 0 1 {name=l70 lab=dsm}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 2100 0 0 {name=MDTP W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2070 0 1 {name=l71 lab=dtp}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l72 lab=nb}
C {devices/lab_pin.sym} 1620 2130 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1620 2100 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2400 0 0 {name=MDSP W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l75 lab=dsp}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l76 lab=cmfb_en}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l77 lab=dtp}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2400 0 0 {name=MDTM W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 1 {name=l79 lab=dtm}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l80 lab=nb}
C {devices/lab_pin.sym} 420 2430 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 420 2400 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2400 0 0 {name=MDSM W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 1 {name=l83 lab=dsm}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l84 lab=cmfb_en}
C {devices/lab_pin.sym} 820 2430 0 1 {name=l85 lab=dtm}
C {devices/lab_pin.sym} 820 2400 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2400 0 0 {name=MDLY W=14 L=8 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l88 lab=dy}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l89 lab=dy}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2400 0 0 {name=MDLX W=14 L=8 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2370 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l92 lab=dy}
C {devices/lab_pin.sym} 1620 2430 0 1 {name=l93 lab=dx}
C {devices/lab_pin.sym} 1620 2400 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2700 0 0 {name=CS W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2670 0 1 {name=l95 lab=dx}
C {devices/lab_pin.sym} 0 2730 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2700 0 0 {name=MDOY W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 2670 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l98 lab=cmfb_en}
C {devices/lab_pin.sym} 420 2730 0 1 {name=l99 lab=dy}
C {devices/lab_pin.sym} 420 2700 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2700 0 0 {name=MDOX W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 2670 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l102 lab=cmfb_en}
C {devices/lab_pin.sym} 820 2730 0 1 {name=l103 lab=dx}
C {devices/lab_pin.sym} 820 2700 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3200 0 0 {name=MSENSE W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l105 lab=cmp}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l106 lab=sense}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l107 lab=tail_p}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l108 lab=tail_p}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 3200 0 0 {name=MREF W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 3170 0 1 {name=l109 lab=mirror}
C {devices/lab_pin.sym} 380 3200 0 0 {name=l110 lab=dx}
C {devices/lab_pin.sym} 420 3230 0 1 {name=l111 lab=tail_m}
C {devices/lab_pin.sym} 420 3200 0 1 {name=l112 lab=tail_m}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 3200 0 0 {name=MTAILP W=12 L=2 nf=3 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 3170 0 1 {name=l113 lab=tail_src_p}
C {devices/lab_pin.sym} 780 3200 0 0 {name=l114 lab=nb}
C {devices/lab_pin.sym} 820 3230 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 820 3200 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 3200 0 0 {name=MTAILM W=12 L=2 nf=3 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3170 0 1 {name=l117 lab=tail_src_m}
C {devices/lab_pin.sym} 1180 3200 0 0 {name=l118 lab=nb}
C {devices/lab_pin.sym} 1220 3230 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1220 3200 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 3200 0 0 {name=RDEG W=0.69 L=34 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 3170 0 1 {name=l121 lab=tail_m}
C {devices/lab_pin.sym} 1600 3230 0 1 {name=l122 lab=tail_p}
C {devices/lab_pin.sym} 1580 3200 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3500 0 0 {name=MTSWP W=8 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 3470 0 1 {name=l124 lab=tail_p}
C {devices/lab_pin.sym} -20 3500 0 0 {name=l125 lab=cmfb_en}
C {devices/lab_pin.sym} 20 3530 0 1 {name=l126 lab=tail_src_p}
C {devices/lab_pin.sym} 20 3500 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 3500 0 0 {name=MTSWM W=8 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 3470 0 1 {name=l128 lab=tail_m}
C {devices/lab_pin.sym} 380 3500 0 0 {name=l129 lab=cmfb_en}
C {devices/lab_pin.sym} 420 3530 0 1 {name=l130 lab=tail_src_m}
C {devices/lab_pin.sym} 420 3500 0 1 {name=l131 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 4000 0 0 {name=MDIODE W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 3970 0 1 {name=l132 lab=vdd}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l133 lab=mirror}
C {devices/lab_pin.sym} 20 4030 0 1 {name=l134 lab=mirror}
C {devices/lab_pin.sym} 20 4000 0 1 {name=l135 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 4000 0 0 {name=MIB W=10 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 3970 0 1 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 380 4000 0 0 {name=l137 lab=mirror}
C {devices/lab_pin.sym} 420 4030 0 1 {name=l138 lab=cmn}
C {devices/lab_pin.sym} 420 4000 0 1 {name=l139 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 4000 0 0 {name=MMOFF W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 3970 0 1 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 780 4000 0 0 {name=l141 lab=cmfb_en}
C {devices/lab_pin.sym} 820 4030 0 1 {name=l142 lab=mirror}
C {devices/lab_pin.sym} 820 4000 0 1 {name=l143 lab=vdd}
