wisgm 0.5 V differential steps in the gain-one loop at three input common modes
.include $ROOT/spice/wisgm.spice
.include $ROOT/benches/common/fixtures.spice

* SUPPLIES
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
vocm vocm 0 {vdd/2}

* SOURCE
* The source common mode 2 Vicm - vocm sets the input common mode: vdd/2 first, then 0.5 V, then
* vdd-0.5 V, each reached by a 0.8 us ramp. At each plateau the source steps from -0.25 V to
* +0.25 V differential and back, with 1 ns edges, 400 ns apart.
.param low={2*0.5-vdd/2} high={2*(vdd-0.5)-vdd/2}
vcm cm 0 pwl(0 {vdd/2} 1.1u {vdd/2} 1.9u {low} 3.1u {low} 3.9u {high})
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
