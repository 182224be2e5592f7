v {xschem version=3.4.5 file_version=1.2}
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN1
W=4
L=2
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=nc}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=nc}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {core diode, one NMOS unit} 40 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 0 0 0 {name=MN2A
W=4
L=2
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
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=pc}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=nc}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=rs}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {K = 4, four NMOS units} 360 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 0 0 0 {name=MN2B
W=4
L=2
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
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=pc}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=nc}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 lab=rs}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 0 0 0 {name=MN2C
W=4
L=2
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
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=pc}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=nc}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=rs}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 0 0 0 {name=MN2D
W=4
L=2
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
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 lab=pc}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=nc}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 lab=rs}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R1 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l21 lab=rs}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l23 lab=vss}
T {sets 10 uA at tt, unit current goes as 1/R^2} 1640 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 0 0 0 {name=MP1
W=10
L=2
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
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l25 lab=pc}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l26 lab=nc}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l27 lab=vdd}
T {core mirror, PMOS units} 1960 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 0 0 0 {name=MP2
W=10
L=2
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
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l29 lab=pc}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l30 lab=pc}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 220 0 0 {name=MK1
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
C {devices/lab_pin.sym} 20 190 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} -20 220 0 0 {name=l33 lab=enb}
C {devices/lab_pin.sym} 20 250 0 1 {name=l34 lab=st}
C {devices/lab_pin.sym} 20 220 0 1 {name=l35 lab=vdd}
T {weak pull-up, about 0.1 uA} 40 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 220 0 0 {name=MK2
W=4
L=2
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
C {devices/lab_pin.sym} 340 190 0 1 {name=l36 lab=st}
C {devices/lab_pin.sym} 300 220 0 0 {name=l37 lab=nc}
C {devices/lab_pin.sym} 340 250 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 340 220 0 1 {name=l39 lab=vss}
T {core alive} 360 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 220 0 0 {name=MK3
W=0.42
L=4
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
C {devices/lab_pin.sym} 660 190 0 1 {name=l40 lab=pc}
C {devices/lab_pin.sym} 620 220 0 0 {name=l41 lab=st}
C {devices/lab_pin.sym} 660 250 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 660 220 0 1 {name=l43 lab=vss}
T {start-up kick on the core} 680 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 220 0 0 {name=MK4
W=0.42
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
C {devices/lab_pin.sym} 980 190 0 1 {name=l44 lab=st}
C {devices/lab_pin.sym} 940 220 0 0 {name=l45 lab=enb}
C {devices/lab_pin.sym} 980 250 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 980 220 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 220 0 0 {name=MFN1
W=10
L=2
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
C {devices/lab_pin.sym} 1300 190 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l49 lab=pc}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l50 lab=nb}
C {devices/lab_pin.sym} 1300 220 0 1 {name=l51 lab=vdd}
T {2 units feed the nb diodes} 1320 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 220 0 0 {name=MFN2
W=10
L=2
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
C {devices/lab_pin.sym} 1620 190 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l53 lab=pc}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l54 lab=nb}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l55 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 220 0 0 {name=MDN1
W=4
L=2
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
C {devices/lab_pin.sym} 1940 190 0 1 {name=l56 lab=nb}
C {devices/lab_pin.sym} 1900 220 0 0 {name=l57 lab=nb}
C {devices/lab_pin.sym} 1940 250 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1940 220 0 1 {name=l59 lab=vss}
T {nb diodes, NMOS units} 1960 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 220 0 0 {name=MDN2
W=4
L=2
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
C {devices/lab_pin.sym} 2260 190 0 1 {name=l60 lab=nb}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l61 lab=nb}
C {devices/lab_pin.sym} 2260 250 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2260 220 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MFP1
W=4
L=2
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
C {devices/lab_pin.sym} 20 410 0 1 {name=l64 lab=pb}
C {devices/lab_pin.sym} -20 440 0 0 {name=l65 lab=nc}
C {devices/lab_pin.sym} 20 470 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 20 440 0 1 {name=l67 lab=vss}
T {3 units feed the pb diodes} 40 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 440 0 0 {name=MFP2
W=4
L=2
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
C {devices/lab_pin.sym} 340 410 0 1 {name=l68 lab=pb}
C {devices/lab_pin.sym} 300 440 0 0 {name=l69 lab=nc}
C {devices/lab_pin.sym} 340 470 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 340 440 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 440 0 0 {name=MFP3
W=4
L=2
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
C {devices/lab_pin.sym} 660 410 0 1 {name=l72 lab=pb}
C {devices/lab_pin.sym} 620 440 0 0 {name=l73 lab=nc}
C {devices/lab_pin.sym} 660 470 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 660 440 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 440 0 0 {name=MDP1
W=10
L=2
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
C {devices/lab_pin.sym} 980 410 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 940 440 0 0 {name=l77 lab=pb}
C {devices/lab_pin.sym} 980 470 0 1 {name=l78 lab=pb}
C {devices/lab_pin.sym} 980 440 0 1 {name=l79 lab=vdd}
T {pb diodes, PMOS units} 1000 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 440 0 0 {name=MDP2
W=10
L=2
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
C {devices/lab_pin.sym} 1300 410 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l81 lab=pb}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l82 lab=pb}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l83 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 440 0 0 {name=MDP3
W=10
L=2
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
C {devices/lab_pin.sym} 1620 410 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l85 lab=pb}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l86 lab=pb}
C {devices/lab_pin.sym} 1620 440 0 1 {name=l87 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 440 0 0 {name=MBN1
W=8
L=2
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
C {devices/lab_pin.sym} 1940 410 0 1 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 1900 440 0 0 {name=l89 lab=pc}
C {devices/lab_pin.sym} 1940 470 0 1 {name=l90 lab=bn}
C {devices/lab_pin.sym} 1940 440 0 1 {name=l91 lab=vdd}
T {0.8 of the core current} 1960 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 440 0 0 {name=MBN2
W=4
L=2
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
C {devices/lab_pin.sym} 2260 410 0 1 {name=l92 lab=bn}
C {devices/lab_pin.sym} 2220 440 0 0 {name=l93 lab=nb}
C {devices/lab_pin.sym} 2260 470 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 2260 440 0 1 {name=l95 lab=vss}
T {nb unit against it} 2280 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 660 0 0 {name=MBN3
W=0.42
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
C {devices/lab_pin.sym} 20 630 0 1 {name=l96 lab=bn}
C {devices/lab_pin.sym} -20 660 0 0 {name=l97 lab=enb}
C {devices/lab_pin.sym} 20 690 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 20 660 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 660 0 0 {name=MBN4
W=0.42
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
C {devices/lab_pin.sym} 340 630 0 1 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 300 660 0 0 {name=l101 lab=bn}
C {devices/lab_pin.sym} 340 690 0 1 {name=l102 lab=bnx}
C {devices/lab_pin.sym} 340 660 0 1 {name=l103 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 660 0 0 {name=MBN5
W=0.42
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
C {devices/lab_pin.sym} 660 630 0 1 {name=l104 lab=bnx}
C {devices/lab_pin.sym} 620 660 0 0 {name=l105 lab=bn}
C {devices/lab_pin.sym} 660 690 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 660 660 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 660 0 0 {name=MBN6
W=1
L=1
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
C {devices/lab_pin.sym} 980 630 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 940 660 0 0 {name=l109 lab=bnx}
C {devices/lab_pin.sym} 980 690 0 1 {name=l110 lab=nb}
C {devices/lab_pin.sym} 980 660 0 1 {name=l111 lab=vdd}
T {charge boost, on until nb carries 80%} 1000 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 660 0 0 {name=MBP1
W=3.2
L=2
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
C {devices/lab_pin.sym} 1300 630 0 1 {name=l112 lab=bp}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l113 lab=nc}
C {devices/lab_pin.sym} 1300 690 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1300 660 0 1 {name=l115 lab=vss}
T {0.8 of the core current} 1320 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 660 0 0 {name=MBP2
W=10
L=2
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
C {devices/lab_pin.sym} 1620 630 0 1 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l117 lab=pb}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l118 lab=bp}
C {devices/lab_pin.sym} 1620 660 0 1 {name=l119 lab=vdd}
T {pb unit against it} 1640 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 660 0 0 {name=MBP3
W=0.42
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
C {devices/lab_pin.sym} 1940 630 0 1 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 1900 660 0 0 {name=l121 lab=en}
C {devices/lab_pin.sym} 1940 690 0 1 {name=l122 lab=bp}
C {devices/lab_pin.sym} 1940 660 0 1 {name=l123 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 660 0 0 {name=MBP4
W=0.42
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
C {devices/lab_pin.sym} 2260 630 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 2220 660 0 0 {name=l125 lab=bp}
C {devices/lab_pin.sym} 2260 690 0 1 {name=l126 lab=bpx}
C {devices/lab_pin.sym} 2260 660 0 1 {name=l127 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 880 0 0 {name=MBP5
W=0.42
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
C {devices/lab_pin.sym} 20 850 0 1 {name=l128 lab=bpx}
C {devices/lab_pin.sym} -20 880 0 0 {name=l129 lab=bp}
C {devices/lab_pin.sym} 20 910 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 20 880 0 1 {name=l131 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 880 0 0 {name=MBP6
W=1
L=1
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
C {devices/lab_pin.sym} 340 850 0 1 {name=l132 lab=pb}
C {devices/lab_pin.sym} 300 880 0 0 {name=l133 lab=bpx}
C {devices/lab_pin.sym} 340 910 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 340 880 0 1 {name=l135 lab=vss}
T {charge boost, on until pb carries 80%} 360 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 880 0 0 {name=MPD1
W=2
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
C {devices/lab_pin.sym} 660 850 0 1 {name=l136 lab=nb}
C {devices/lab_pin.sym} 620 880 0 0 {name=l137 lab=enb}
C {devices/lab_pin.sym} 660 910 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 660 880 0 1 {name=l139 lab=vss}
T {pull-offs} 680 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 880 0 0 {name=MPD2
W=2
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
C {devices/lab_pin.sym} 980 850 0 1 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 940 880 0 0 {name=l141 lab=en}
C {devices/lab_pin.sym} 980 910 0 1 {name=l142 lab=pb}
C {devices/lab_pin.sym} 980 880 0 1 {name=l143 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 880 0 0 {name=MPD3
W=0.42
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
C {devices/lab_pin.sym} 1300 850 0 1 {name=l144 lab=nc}
C {devices/lab_pin.sym} 1260 880 0 0 {name=l145 lab=enb}
C {devices/lab_pin.sym} 1300 910 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 1300 880 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 880 0 0 {name=MPD4
W=0.42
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
C {devices/lab_pin.sym} 1620 850 0 1 {name=l148 lab=vdd}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l149 lab=en}
C {devices/lab_pin.sym} 1620 910 0 1 {name=l150 lab=pc}
C {devices/lab_pin.sym} 1620 880 0 1 {name=l151 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 880 0 0 {name=MZ1
W=10
L=2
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
C {devices/lab_pin.sym} 1940 850 0 1 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 1900 880 0 0 {name=l153 lab=pb}
C {devices/lab_pin.sym} 1940 910 0 1 {name=l154 lab=zt}
C {devices/lab_pin.sym} 1940 880 0 1 {name=l155 lab=vdd}
T {PMOS unit, P tail replica} 1960 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 880 0 0 {name=MZ2
W=12
L=1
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
C {devices/lab_pin.sym} 2260 850 0 1 {name=l156 lab=zt}
C {devices/lab_pin.sym} 2220 880 0 0 {name=l157 lab=zm}
C {devices/lab_pin.sym} 2260 910 0 1 {name=l158 lab=zm}
C {devices/lab_pin.sym} 2260 880 0 1 {name=l159 lab=zt}
T {P input device at half width, 10 uA} 2280 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1100 0 0 {name=MZ3
W=4
L=1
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
C {devices/lab_pin.sym} 20 1070 0 1 {name=l160 lab=zm}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l161 lab=zm}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l162 lab=zx}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l163 lab=zx}
T {N input device at half width, 10 uA} 40 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 1100 0 0 {name=MZ4
W=3.6
L=2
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
C {devices/lab_pin.sym} 340 1070 0 1 {name=l164 lab=zx}
C {devices/lab_pin.sym} 300 1100 0 0 {name=l165 lab=nb}
C {devices/lab_pin.sym} 340 1130 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 340 1100 0 1 {name=l167 lab=vss}
T {sink 0.9 unit} 360 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 1100 0 0 {name=MZ5
W=4
L=2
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
C {devices/lab_pin.sym} 660 1070 0 1 {name=l168 lab=zy}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l169 lab=nb}
C {devices/lab_pin.sym} 660 1130 0 1 {name=l170 lab=zx}
C {devices/lab_pin.sym} 660 1100 0 1 {name=l171 lab=vss}
T {common gate, draws from zy while zx is low} 680 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 1100 0 0 {name=MZ6
W=2
L=2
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
C {devices/lab_pin.sym} 980 1070 0 1 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 940 1100 0 0 {name=l173 lab=pb}
C {devices/lab_pin.sym} 980 1130 0 1 {name=l174 lab=zy}
C {devices/lab_pin.sym} 980 1100 0 1 {name=l175 lab=vdd}
T {0.2 unit, trips at 0.7 unit in the stack} 1000 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 1100 0 0 {name=MZ7
W=0.42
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
C {devices/lab_pin.sym} 1300 1070 0 1 {name=l176 lab=zy}
C {devices/lab_pin.sym} 1260 1100 0 0 {name=l177 lab=enb}
C {devices/lab_pin.sym} 1300 1130 0 1 {name=l178 lab=vss}
C {devices/lab_pin.sym} 1300 1100 0 1 {name=l179 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1100 0 0 {name=MZ8
W=0.42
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
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l181 lab=zy}
C {devices/lab_pin.sym} 1620 1130 0 1 {name=l182 lab=zyb}
C {devices/lab_pin.sym} 1620 1100 0 1 {name=l183 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 1100 0 0 {name=MZ9
W=0.42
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
C {devices/lab_pin.sym} 1940 1070 0 1 {name=l184 lab=zyb}
C {devices/lab_pin.sym} 1900 1100 0 0 {name=l185 lab=zy}
C {devices/lab_pin.sym} 1940 1130 0 1 {name=l186 lab=vss}
C {devices/lab_pin.sym} 1940 1100 0 1 {name=l187 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 1100 0 0 {name=MG1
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
C {devices/lab_pin.sym} 2260 1070 0 1 {name=l188 lab=vdd}
C {devices/lab_pin.sym} 2220 1100 0 0 {name=l189 lab=enb}
C {devices/lab_pin.sym} 2260 1130 0 1 {name=l190 lab=g1}
C {devices/lab_pin.sym} 2260 1100 0 1 {name=l191 lab=vdd}
T {NOR of the four not-ready signals} 2280 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1320 0 0 {name=MG2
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
C {devices/lab_pin.sym} 20 1290 0 1 {name=l192 lab=g1}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l193 lab=bn}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l194 lab=g2}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l195 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 1320 0 0 {name=MG3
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
C {devices/lab_pin.sym} 340 1290 0 1 {name=l196 lab=g2}
C {devices/lab_pin.sym} 300 1320 0 0 {name=l197 lab=bpx}
C {devices/lab_pin.sym} 340 1350 0 1 {name=l198 lab=g3}
C {devices/lab_pin.sym} 340 1320 0 1 {name=l199 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 1320 0 0 {name=MG4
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
C {devices/lab_pin.sym} 660 1290 0 1 {name=l200 lab=g3}
C {devices/lab_pin.sym} 620 1320 0 0 {name=l201 lab=zyb}
C {devices/lab_pin.sym} 660 1350 0 1 {name=l202 lab=okv}
C {devices/lab_pin.sym} 660 1320 0 1 {name=l203 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 1320 0 0 {name=MG5
W=0.42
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
C {devices/lab_pin.sym} 980 1290 0 1 {name=l204 lab=okv}
C {devices/lab_pin.sym} 940 1320 0 0 {name=l205 lab=enb}
C {devices/lab_pin.sym} 980 1350 0 1 {name=l206 lab=vss}
C {devices/lab_pin.sym} 980 1320 0 1 {name=l207 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 1320 0 0 {name=MG6
W=0.42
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
C {devices/lab_pin.sym} 1300 1290 0 1 {name=l208 lab=okv}
C {devices/lab_pin.sym} 1260 1320 0 0 {name=l209 lab=bn}
C {devices/lab_pin.sym} 1300 1350 0 1 {name=l210 lab=vss}
C {devices/lab_pin.sym} 1300 1320 0 1 {name=l211 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1320 0 0 {name=MG7
W=0.42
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
C {devices/lab_pin.sym} 1620 1290 0 1 {name=l212 lab=okv}
C {devices/lab_pin.sym} 1580 1320 0 0 {name=l213 lab=bpx}
C {devices/lab_pin.sym} 1620 1350 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 1620 1320 0 1 {name=l215 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 1320 0 0 {name=MG8
W=0.42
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
C {devices/lab_pin.sym} 1940 1290 0 1 {name=l216 lab=okv}
C {devices/lab_pin.sym} 1900 1320 0 0 {name=l217 lab=zyb}
C {devices/lab_pin.sym} 1940 1350 0 1 {name=l218 lab=vss}
C {devices/lab_pin.sym} 1940 1320 0 1 {name=l219 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 1320 0 0 {name=MO1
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
C {devices/lab_pin.sym} 2260 1290 0 1 {name=l220 lab=vccd}
C {devices/lab_pin.sym} 2220 1320 0 0 {name=l221 lab=okv}
C {devices/lab_pin.sym} 2260 1350 0 1 {name=l222 lab=okb}
C {devices/lab_pin.sym} 2260 1320 0 1 {name=l223 lab=vccd}
T {thick gates take okv at vdd level} 2280 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1540 0 0 {name=MO2
W=0.42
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
C {devices/lab_pin.sym} 20 1510 0 1 {name=l224 lab=okb}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l225 lab=okv}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l226 lab=vss}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l227 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 1540 0 0 {name=MO3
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
C {devices/lab_pin.sym} 340 1510 0 1 {name=l228 lab=vccd}
C {devices/lab_pin.sym} 300 1540 0 0 {name=l229 lab=okb}
C {devices/lab_pin.sym} 340 1570 0 1 {name=l230 lab=bias_ok}
C {devices/lab_pin.sym} 340 1540 0 1 {name=l231 lab=vccd}
C {sky130_fd_pr/nfet_01v8.sym} 640 1540 0 0 {name=MO4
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
C {devices/lab_pin.sym} 660 1510 0 1 {name=l232 lab=bias_ok}
C {devices/lab_pin.sym} 620 1540 0 0 {name=l233 lab=okb}
C {devices/lab_pin.sym} 660 1570 0 1 {name=l234 lab=vss}
C {devices/lab_pin.sym} 660 1540 0 1 {name=l235 lab=vss}
