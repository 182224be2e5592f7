v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=vdd dir=inout}
T {vdd} -65 -46 0 0 0.15 0.15 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=vccd dir=inout}
T {vccd} -65 -26 0 0 0.15 0.15 {}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=vss dir=inout}
T {vss} -65 -6 0 0 0.15 0.15 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=en dir=in}
T {en} -65 14 0 0 0.15 0.15 {}
L 4 -90 40 -70 40 {}
B 5 -92.5 37.5 -87.5 42.5 {name=enb dir=in}
T {enb} -65 34 0 0 0.15 0.15 {}
L 4 70 -40 90 -40 {}
B 5 87.5 -42.5 92.5 -37.5 {name=nb dir=out}
T {nb} 65 -46 0 1 0.15 0.15 {}
L 4 70 -20 90 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=pb dir=out}
T {pb} 65 -26 0 1 0.15 0.15 {}
L 4 70 0 90 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=bias_ok dir=out}
T {bias_ok} 65 -6 0 1 0.15 0.15 {}
T {@symname} -65 65 0 0 0.2 0.2 {}
T {@name} -65 -85 0 0 0.2 0.2 {}
