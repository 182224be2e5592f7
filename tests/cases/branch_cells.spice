* Two-sided amplifier skeleton for the branch finder: pairs, fold sources, cascodes, output stages.
.subckt level_shifter vccd vdd vss in out outb
xmn out in vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
.ends

.subckt input_stage vdd vss inp inm dnp dnm dpp dpm
xmn1 dnp inp tn tn sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 nf=1
xmn2 dnm inm tn tn sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 nf=1
xmp1 dpp inp tp tp sky130_fd_pr__pfet_g5v0d10v5 L=2 W=21 nf=1
xmp2 dpm inm tp tp sky130_fd_pr__pfet_g5v0d10v5 L=2 W=21 nf=1
.ends

.subckt summing vdd vss en ftp ftm fbp fbm gpp gpm gnp gnm
xmtfp ftp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=3 W=210 nf=14
xmtfm ftm pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=3 W=210 nf=14
xmfeed ftp fw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10 nf=1
xmpcp gpp pcas ftp vdd sky130_fd_pr__pfet_g5v0d10v5 L=3 W=150 nf=5
xmpcm gpm pcas ftm vdd sky130_fd_pr__pfet_g5v0d10v5 L=3 W=150 nf=5
xmncp gnp ncas fbp vss sky130_fd_pr__nfet_g5v0d10v5 L=3 W=150 nf=5
xmncm gnm ncas fbm vss sky130_fd_pr__nfet_g5v0d10v5 L=3 W=150 nf=5
xmbfp fbp nb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=56 nf=14
xmbfm fbm nb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=56 nf=14
xmfloat gnp en gpp vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=16 nf=1
.ends

.subckt output_stage vdd vss en gp gn ft fb out
xmop out gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=200 nf=10
xmon out gn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=48 nf=4
xmpull gp en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1
.ends

.subckt wisgm vdd vccd vss inp inm outp outm out_en
xshift vccd vdd vss out_en en en_b level_shifter
xinput vdd vss inp inm ftp ftm fbp fbm input_stage
xsumming vdd vss en ftp ftm fbp fbm gpp gpm gnp gnm summing
xoutp vdd vss en gpp gnp ftp fbp outp output_stage
xoutm vdd vss en gpm gnm ftm fbm outm output_stage
.ends
