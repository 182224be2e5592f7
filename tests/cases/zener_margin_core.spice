* Input core as extraction writes it: numbered devices, one line a finger, drain and source in
* either order, shorted dummies, and the fold nodes under other names in the top cell.
.subckt input_stage vdd vss inp inm nb pb dnp dnm dpp dpm
X0 dnp inp tn tn sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
X1 tn inp dnp tn sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
X2 dnm inm tn tn sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
X3 tn tn tn tn sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
X4 dpp inp tp tp sky130_fd_pr__pfet_g5v0d10v5 w=11.5 l=4
X5 dpm inm tp tp sky130_fd_pr__pfet_g5v0d10v5 w=11.5 l=4
X6 tn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
X7 vss nb tn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
X8 vdd pb tp vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X9 vdd pb zx vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X10 tn zx tp tp sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1
X11 tp zx tn tp sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1
X12 tn tp zx zx sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
.ends

.subckt top vdd vss inp inm nb pb
xinput vdd vss inp inm nb pb ftp ftm fbp fbm input_stage
.ends
