* amplifier of the offset contribution tests
.subckt pair vdd vss inp inm dp dm
XM1 dp inp tail vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
XM2 dm inm tail vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
XT tail bias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8
+ nf=2
.ends pair
.subckt load vdd vss dp dm
XL1 dp cmp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=30 nf=6 mult=1 m=1
XL2 dm cmp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=30 nf=6 mult=1 m=1
XC1 dp vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
.ends load
.subckt amplifier vdd vss inp inm outp outm
xpair vdd vss inp inm outp outm pair
xloadp vdd vss outp outm load
cwire outp vss 2f
.ends amplifier
