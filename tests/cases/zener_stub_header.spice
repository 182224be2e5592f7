* Stand-ins for the kit's devices, so that the zener bench runs on an ideal loop
.param vdd=3.3
.temp 27

.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
rchannel d s 100k
.ends sky130_fd_pr__nfet_g5v0d10v5

.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
rchannel d s 100k
.ends sky130_fd_pr__pfet_g5v0d10v5

.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1 mult=1
rbody r0 r1 1k
.ends sky130_fd_pr__res_high_po
