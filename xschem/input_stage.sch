v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {N PAIR, BODY ON ITS TAIL} -20 -110 0 0 0.3 0.3 {}
T {W/L 4 sets the overdrive at 2 Iref when slow and cold; L 4 with W 16 gives 64 um2 a device for matching, and keeps the pairs out of velocity saturation at 8 Iref when fast and hot} 40 -60 0 0 0.15 0.15 {}
T {P PAIR, BODY ON ITS TAIL} 780 -110 0 0 0.3 0.3 {}
T {W 46 at L 4 gives the N pair's gm at 8 Iref, 184 um2 a device} 840 -60 0 0 0.15 0.15 {}
T {TAILS} -20 190 0 0 0.3 0.3 {}
T {16 units, 8 Iref} 40 240 0 0 0.15 0.15 {}
T {2 units, takes back the zener reference} 440 240 0 0 0.15 0.15 {}
T {16 units, 8 Iref} 840 240 0 0 0.15 0.15 {}
T {ELECTRONIC ZENER} -20 490 0 0 0.3 0.3 {}
T {replica 1.1 times MP1 at the pair's L, so each pair runs at 0.9 of the replica density, flattest gm at L 4} 40 540 0 0 0.15 0.15 {}
T {replica 1.1 times MN1} 440 560 0 0 0.15 0.15 {}
T {senses the replica current, MRN's size} 840 560 0 0 0.15 0.15 {}
T {2 units, 20 uA reference} 1240 560 0 0 0.15 0.15 {}
T {control, shunts up to 6 Iref} 40 840 0 0 0.15 0.15 {}
T {about 100 fF on zx: the loop's dominant pole, so that the larger L 4 replicas keep the margin} 840 840 0 0 0.15 0.15 {}
T {clamp: passes the reference to the N tail while the zener is off, so the loop recovers quickly} 440 840 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=inm}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=nb}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=pb}
C {devices/opin.sym} -400 -220 0 0 {name=p7 lab=dnp}
C {devices/opin.sym} -400 -190 0 0 {name=p8 lab=dnm}
C {devices/opin.sym} -400 -160 0 0 {name=p9 lab=dpp}
C {devices/opin.sym} -400 -130 0 0 {name=p10 lab=dpm}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN1 W=16 L=4 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=dnp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=tn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=tn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MN2 W=16 L=4 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=dnm}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=inm}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=tn}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=tn}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MP1 W=46 L=4 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=tp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=dpp}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=tp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MP2 W=46 L=4 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=tp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=inm}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=dpm}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=tp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MTN W=64 L=2 nf=16 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 lab=tn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=nb}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 300 0 0 {name=MDR W=8 L=2 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l21 lab=tn}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 lab=nb}
C {devices/lab_pin.sym} 420 330 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 300 0 0 {name=MTP W=160 L=2 nf=16 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l26 lab=pb}
C {devices/lab_pin.sym} 820 330 0 1 {name=l27 lab=tp}
C {devices/lab_pin.sym} 820 300 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MRP W=50.6 L=4 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l29 lab=tp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l30 lab=za}
C {devices/lab_pin.sym} 20 630 0 1 {name=l31 lab=za}
C {devices/lab_pin.sym} 20 600 0 1 {name=l32 lab=tp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=MRN W=17.6 L=4 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l33 lab=za}
C {devices/lab_pin.sym} 380 600 0 0 {name=l34 lab=za}
C {devices/lab_pin.sym} 420 630 0 1 {name=l35 lab=tn}
C {devices/lab_pin.sym} 420 600 0 1 {name=l36 lab=tn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 600 0 0 {name=MSN W=17.6 L=4 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l37 lab=zx}
C {devices/lab_pin.sym} 780 600 0 0 {name=l38 lab=za}
C {devices/lab_pin.sym} 820 630 0 1 {name=l39 lab=tn}
C {devices/lab_pin.sym} 820 600 0 1 {name=l40 lab=tn}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 600 0 0 {name=MREF W=20 L=2 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l42 lab=pb}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l43 lab=zx}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=MC W=48 L=1 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l45 lab=tp}
C {devices/lab_pin.sym} -20 900 0 0 {name=l46 lab=zx}
C {devices/lab_pin.sym} 20 930 0 1 {name=l47 lab=tn}
C {devices/lab_pin.sym} 20 900 0 1 {name=l48 lab=tp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 900 0 0 {name=MCL W=4 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l49 lab=zx}
C {devices/lab_pin.sym} 380 900 0 0 {name=l50 lab=tp}
C {devices/lab_pin.sym} 420 930 0 1 {name=l51 lab=tn}
C {devices/lab_pin.sym} 420 900 0 1 {name=l52 lab=zx}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=CZ W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 870 0 1 {name=l53 lab=zx}
C {devices/lab_pin.sym} 800 930 0 1 {name=l54 lab=vss}
