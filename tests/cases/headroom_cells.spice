* Small hierarchy for the circuit reader: a shifter, a bias, a signal cell holding a nested cell,
* a switch on an enable, a MOS capacitor and a kit resistor.
.subckt level_shifter vccd vdd vss in out outb
xmn out in vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
xmp outb out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1
.ends

.subckt bias vdd vss en nb pb
xmd nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1
xmo nb en vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
.ends

.subckt stage vdd vss nb in out en
xmtail tail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=16 nf=4
xmin out in tail tail sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 nf=1
xmoff out en vdd vdd sky130_fd_pr__pfet_g5v0d10v5
+ L=0.5 W=2 nf=1
xmcap vss nb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=10 nf=1
xload out vdd vss follower
xr out vss vss sky130_fd_pr__res_high_po w=1.41 l=3.14
.ends

.subckt follower gate vdd vss
xmf vdd gate src vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1
mplain src gate vss vss nfet_model l=1 w=2
.ends

.subckt top vdd vccd vss in out en
xshift vccd vdd vss en en_hv en_hvb level_shifter
xbias vdd vss en_hv nb pb bias
xstage vdd vss nb in out en_hvb stage
.ends top
