v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {complement of in, vccd only} 40 -50 0 0 0.15 0.15 {}
T {pull-downs win at ss, -20 C, vccd 1.60 V, vdd 3.6 V} 40 170 0 0 0.15 0.15 {}
T {pull-off with vccd absent: in low turns it on, so outb rises and M8 holds out low. two in series at L 20, the longest the model bins allow, keep its current below 0.2 uA while enabled, none in power-down} 40 610 0 0 0.15 0.15 {}
T {keeper: holds out low while outb is high, off in the enabled state} 360 610 0 0 0.15 0.15 {}
T {start-up bias: the capacitor lifts outb with vdd, so the latch comes up with out low while vccd is absent. without it the pull-off loses the race to the coupling of the out_en load at ramps of 0.5 us and slower} 40 890 0 0 0.15 0.15 {}
T {cross-coupled load, flips with NMOS W down to 2 at ss, -20 C, 1.60 V to 3.6 V} 40 390 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vccd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=in}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=out}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=outb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vccd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=inb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vccd}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=inb}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=M3
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 190 0 1 {name=l9 lab=outb}
C {devices/lab_pin.sym} -20 220 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 20 250 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 220 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 220 0 0 {name=M4
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 340 190 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 300 220 0 0 {name=l14 lab=inb}
C {devices/lab_pin.sym} 340 250 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 340 220 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 440 0 0 {name=M5
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 410 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 440 0 0 {name=l18 lab=out}
C {devices/lab_pin.sym} 20 470 0 1 {name=l19 lab=outb}
C {devices/lab_pin.sym} 20 440 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 440 0 0 {name=M6
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 340 410 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 300 440 0 0 {name=l22 lab=outb}
C {devices/lab_pin.sym} 340 470 0 1 {name=l23 lab=out}
C {devices/lab_pin.sym} 340 440 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 660 0 0 {name=M7
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 630 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 660 0 0 {name=l26 lab=in}
C {devices/lab_pin.sym} 20 690 0 1 {name=l27 lab=pull}
C {devices/lab_pin.sym} 20 660 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 660 0 0 {name=M8
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 340 630 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 300 660 0 0 {name=l30 lab=outb}
C {devices/lab_pin.sym} 340 690 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 340 660 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=M7B
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l33 lab=pull}
C {devices/lab_pin.sym} -20 800 0 0 {name=l34 lab=in}
C {devices/lab_pin.sym} 20 830 0 1 {name=l35 lab=outb}
C {devices/lab_pin.sym} 20 800 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 940 0 0 {name=C1 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 320 910 0 1 {name=l37 lab=outb}
C {devices/lab_pin.sym} 320 970 0 1 {name=l38 lab=vdd}
