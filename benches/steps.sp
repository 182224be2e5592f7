wisgm 0.5 V differential steps in the gain-one loop at three input common modes
.include $ROOT/spice/wisgm.spice
.include $ROOT/benches/common/fixtures.spice

* SUPPLIES
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
vocm vocm 0 {vdd/2}

* SOURCE
* Input common mode vdd/2 first, then 0.5 V, then vdd-0.5 V, each reached by a 0.8 us ramp. A
* servo in the bench sets the source common mode for it, because the outputs' common mode is
* not exactly vocm. The servo runs only between plateaus and holds its value during the steps.
* At each plateau the source steps from -0.25 V to +0.25 V differential and back, with 1 ns
* edges, 400 ns apart.
vtarget target 0 pwl(0 {vdd/2} 1.1u {vdd/2} 1.9u 0.5 3.1u 0.5 3.9u {vdd-0.5})
vgate gate 0 pwl(0 1 250n 1 251n 0 1.1u 0 1.101u 1 2.25u 1 2.251u 0 3.1u 0 3.101u 1 4.25u 1 4.251u 0)
bservo 0 hold i={1e-4 * v(gate) * (v(target) - (v(inp) + v(inm)) / 2)}
chold hold 0 1p
.ic v(hold)={vdd/2}
ecm cm 0 hold 0 1
vdp srcp cm pwl(0 -0.125 300n -0.125 301n 0.125 700n 0.125 701n -0.125
+ 2.3u -0.125 2.301u 0.125 2.7u 0.125 2.701u -0.125
+ 4.3u -0.125 4.301u 0.125 4.7u 0.125 4.701u -0.125)
vdm cm srcm pwl(0 -0.125 300n -0.125 301n 0.125 700n 0.125 701n -0.125
+ 2.3u -0.125 2.301u 0.125 2.7u 0.125 2.701u -0.125
+ 4.3u -0.125 4.301u 0.125 4.7u 0.125 4.701u -0.125)

* AMPLIFIER IN ITS NETWORK, ENABLED THROUGH THE KIT BUFFERS
xdrivers vccd vccd vccd bias_en cmfb_en out_en vccd 0 enable_drivers
xdut vdd vccd 0 inp inm outp outm vocm bias_en cmfb_en out_en bias_ok wisgm
xnet srcp srcm inp inm outp outm 0 gain_one_network
.nodeset v(outp)={vdd/2} v(outm)={vdd/2}

.control
set num_threads=1
save v(outp) v(outm) v(srcp) v(srcm) v(inp) v(inm) v(cm)
tran 0.2n 5.1u 0 0.5n
let vd = v(outp) - v(outm)
let srcd = v(srcp) - v(srcm)
let srccm = v(cm)
let vic = (v(inp) + v(inm)) / 2
set wr_singlescale
set wr_vecnames
wrdata steps.dat vd srcd srccm vic
.endc
.end
