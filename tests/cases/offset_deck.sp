offset contribution test deck
.option seed=1
.param MC_MM_SWITCH=1
.include cells.spice
.subckt network inp inm vss
xr1 inp vss vss sky130_fd_pr__res_high_po w=1.41 l=3.14 mult=1 m=1
xr2 inm vss vss sky130_fd_pr__res_high_po w=1.41 l=3.14 mult=1 m=1
.ends network
.subckt unused a vss
xu1 a a vss vss sky130_fd_pr__nfet_g5v0d10v5 l=1 w=1 mult=1
.ends unused
vdd vdd 0 3.3
xdut vdd 0 inp inm outp outm amplifier
xnet inp inm 0 network
.end
