v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SENSE RESISTORS} -20 -110 0 0 0.3 0.3 {}
T {100 kOhm each, a light load on the 1 kOhm network} 40 -60 0 0 0.15 0.15 {}
T {0.4 pF across each resistor, sense gain 0.7 above the doublet near 3 MHz} 840 -60 0 0 0.15 0.15 {}
T {A pair on each output would leave its linear range at full swing, so the common mode is taken from resistors and compared with vocm by one pair} -20 -160 0 0 0.15 0.15 {}
T {SENSE SWITCHES} -20 190 0 0 0.3 0.3 {}
T {open with out_en low} 40 240 0 0 0.15 0.15 {}
T {W 8 and 16 keep the switch pole above 700 MHz} 440 240 0 0 0.15 0.15 {}
T {holds sense at vocm with out_en low, loaded by the pair gate only} 1640 240 0 0 0.15 0.15 {}
T {ERROR AMPLIFIER} -20 490 0 0 0.3 0.3 {}
T {NMOS pair, since a PMOS pair has no headroom for vocm 1.8 V at 3.0 V} -20 460 0 0 0.15 0.15 {}
T {W 10 for Vgs headroom under vocm 1.5 V, slow and hot} 40 540 0 0 0.15 0.15 {}
T {sinks IA straight from cmp} 440 540 0 0 0.15 0.15 {}
T {4 N units, 40 uA a side} 840 540 0 0 0.15 0.15 {}
T {split tail, same as MTAILP} 1240 540 0 0 0.15 0.15 {}
T {4 kOhm between the sources: gm falls to 0.6 without the Vgs rise that a narrower pair costs} 1640 540 0 0 0.15 0.15 {}
T {A narrower pair lowers the CM loop crossover too, but its larger Vgs leaves the tail in triode at low input CM, slow and hot, and the outputs then latch low} -20 720 0 0 0.15 0.15 {}
T {IB MIRROR} -20 790 0 0 0.3 0.3 {}
T {40 uA at L 1, to keep its pole out of the CM loop} 40 840 0 0 0.15 0.15 {}
T {ENABLE} -20 1090 0 0 0.3 0.3 {}
T {series switch: the tail gate stays on nb, so enabling takes no charge from the bias line} 40 1140 0 0 0.15 0.15 {}
T {second half of the tail switch} 440 1140 0 0 0.15 0.15 {}
T {mirror to vdd, IB off} 840 1140 0 0 0.15 0.15 {}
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MSNP W=8 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l11 lab=sense_p}
C {devices/lab_pin.sym} -20 300 0 0 {name=l12 lab=out_en}
C {devices/lab_pin.sym} 20 330 0 1 {name=l13 lab=sense}
C {devices/lab_pin.sym} 20 300 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 300 0 0 {name=MSPP W=16 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l15 lab=sense_p}
C {devices/lab_pin.sym} 380 300 0 0 {name=l16 lab=out_enb}
C {devices/lab_pin.sym} 420 330 0 1 {name=l17 lab=sense}
C {devices/lab_pin.sym} 420 300 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=MSNM W=8 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l19 lab=sense_m}
C {devices/lab_pin.sym} 780 300 0 0 {name=l20 lab=out_en}
C {devices/lab_pin.sym} 820 330 0 1 {name=l21 lab=sense}
C {devices/lab_pin.sym} 820 300 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 300 0 0 {name=MSPM W=16 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l23 lab=sense_m}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l24 lab=out_enb}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l25 lab=sense}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 300 0 0 {name=MHN W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l27 lab=vocm}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l28 lab=out_enb}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l29 lab=sense}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 300 0 0 {name=MHP W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l31 lab=vocm}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l32 lab=out_en}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l33 lab=sense}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MSENSE W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l35 lab=cmp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l36 lab=sense}
C {devices/lab_pin.sym} 20 630 0 1 {name=l37 lab=tail_p}
C {devices/lab_pin.sym} 20 600 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=MREF W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l39 lab=mirror}
C {devices/lab_pin.sym} 380 600 0 0 {name=l40 lab=vocm}
C {devices/lab_pin.sym} 420 630 0 1 {name=l41 lab=tail_m}
C {devices/lab_pin.sym} 420 600 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 600 0 0 {name=MTAILP W=16 L=2 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l43 lab=tail_src_p}
C {devices/lab_pin.sym} 780 600 0 0 {name=l44 lab=nb}
C {devices/lab_pin.sym} 820 630 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 820 600 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=MDIODE W=20 L=1 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l48 lab=mirror}
C {devices/lab_pin.sym} 20 930 0 1 {name=l49 lab=mirror}
C {devices/lab_pin.sym} 20 900 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 900 0 0 {name=MIB W=20 L=1 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 380 900 0 0 {name=l52 lab=mirror}
C {devices/lab_pin.sym} 420 930 0 1 {name=l53 lab=cmn}
C {devices/lab_pin.sym} 420 900 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=MTSWP W=8 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l55 lab=tail_p}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l56 lab=cmfb_en}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l57 lab=tail_src_p}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1200 0 0 {name=MMOFF W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l64 lab=cmfb_en}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l65 lab=mirror}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 600 0 0 {name=MTAILM W=16 L=2 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l67 lab=tail_src_m}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l68 lab=nb}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=RDEG W=0.69 L=8.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 570 0 1 {name=l71 lab=tail_p}
C {devices/lab_pin.sym} 1600 630 0 1 {name=l72 lab=tail_m}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1200 0 0 {name=MTSWM W=8 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l74 lab=tail_m}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l75 lab=cmfb_en}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l76 lab=tail_src_m}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l77 lab=vss}
