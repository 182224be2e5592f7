v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/leaf_cells.py, which holds the sizes.} -400 -480 0 0 0.2 0.2 {}
T {OUTPUT PAIR} -20 -110 0 0 0.3 0.3 {}
T {MILLER CAPACITORS, CASCODED} -20 390 0 0 0.3 0.3 {}
T {CLASS-AB CONTROL} -20 890 0 0 0.3 0.3 {}
T {PULL-OFFS, out_en LOW} -20 1690 0 0 0.3 0.3 {}
T {The class-AB control is switched off with the gates, so nothing is left across the supply.} -20 1640 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=nb}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=pb}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=enb}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=gp}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=gn}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=ft}
C {devices/iopin.sym} -400 -130 0 0 {name=p10 lab=fb}
C {devices/opin.sym} -400 -100 0 0 {name=p11 lab=out}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MOP W=200 L=0.5 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MON W=48 L=0.5 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=gn}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CCT W=10.5 L=10.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} 0 530 0 1 {name=l10 lab=ft}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 500 0 0 {name=CCB W=10.5 L=10.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 470 0 1 {name=l11 lab=out}
C {devices/lab_pin.sym} 400 530 0 1 {name=l12 lab=fb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1000 0 0 {name=MABP W=13 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l13 lab=gp}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l14 lab=abp}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l15 lab=gn}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1000 0 0 {name=MABN W=6.4 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=l17 lab=gp}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l18 lab=abn}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l19 lab=gn}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1000 0 0 {name=MDP1 W=11 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l22 lab=ab1}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l23 lab=ab1}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1000 0 0 {name=MDP2 W=4 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l25 lab=ab1}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l26 lab=abp}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l27 lab=abp}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1000 0 0 {name=MDPW W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l29 lab=abp}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l30 lab=en}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l31 lab=abps}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1300 0 0 {name=MDPS W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l33 lab=abps}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l34 lab=nb}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1300 0 0 {name=MDN1 W=2.7 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l37 lab=ab2}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l38 lab=ab2}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1300 0 0 {name=MDN2 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l41 lab=abn}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l42 lab=abn}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l43 lab=ab2}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1300 0 0 {name=MDNW W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l45 lab=abns}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l46 lab=enb}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l47 lab=abn}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1300 0 0 {name=MDNS W=10 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1270 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l50 lab=pb}
C {devices/lab_pin.sym} 1620 1330 0 1 {name=l51 lab=abns}
C {devices/lab_pin.sym} 1620 1300 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1800 0 0 {name=MGPU W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l54 lab=en}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l55 lab=gp}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1800 0 0 {name=MGND W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l57 lab=gn}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l58 lab=enb}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1800 0 0 {name=MABPU W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l62 lab=en}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l63 lab=abp}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1800 0 0 {name=MABND W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l65 lab=abn}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l66 lab=enb}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l68 lab=vss}
