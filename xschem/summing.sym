v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -49.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -132 0 0 0.2 0.2 {}
P 4 5 130 -120 -130 -120 -130 120 130 120 130 -120 {}
B 5 147.5 -112.5 152.5 -107.5 {name=vdd dir=inout}
L 7 130 -110 150 -110 {}
T {vdd} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=vss dir=inout}
L 7 130 -90 150 -90 {}
T {vss} 125 -94 0 1 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=nb dir=in}
L 4 -150 -110 -130 -110 {}
T {nb} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=pb dir=in}
L 4 -150 -90 -130 -90 {}
T {pb} -125 -94 0 0 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=cmp dir=inout}
L 7 130 -70 150 -70 {}
T {cmp} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=cmn dir=inout}
L 7 130 -50 150 -50 {}
T {cmn} 125 -54 0 1 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=en dir=in}
L 4 -150 -70 -130 -70 {}
T {en} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=enb dir=in}
L 4 -150 -50 -130 -50 {}
T {enb} -125 -54 0 0 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=ftp dir=inout}
L 7 130 -30 150 -30 {}
T {ftp} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=ftm dir=inout}
L 7 130 -10 150 -10 {}
T {ftm} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=fbp dir=inout}
L 7 130 10 150 10 {}
T {fbp} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=fbm dir=inout}
L 7 130 30 150 30 {}
T {fbm} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=gpp dir=out}
L 4 130 50 150 50 {}
T {gpp} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=gpm dir=out}
L 4 130 70 150 70 {}
T {gpm} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=gnp dir=out}
L 4 130 90 150 90 {}
T {gnp} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=gnm dir=out}
L 4 130 110 150 110 {}
T {gnm} 125 106 0 1 0.2 0.2 {}
