wisgm gain-one loop broken at the amplifier inputs, across input common mode
.include $ROOT/spice/wisgm.spice
.include $ROOT/benches/common/fixtures.spice
.csparam vddc={vdd}

* SUPPLIES
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
vocm vocm 0 {vdd/2}

* AMPLIFIER IN ITS NETWORK
* The source common mode 2 Vicm - vocm sets the input common mode Vicm.
xdrivers vccd vccd vccd bias_en cmfb_en out_en vccd 0 enable_drivers
xdut vdd vccd 0 inp inm outp outm vocm bias_en cmfb_en out_en bias_ok wisgm
xnet src src junction_p junction_m outp outm 0 gain_one_network
vsrc src 0 0

* LOOP BREAK
* Closed at DC through the inductors, driven differentially at AC through the capacitors.
lbreak_p junction_p inp 1g
lbreak_m junction_m inm 1g
cinject_p inp test_p 1
cinject_m inm test_m 1
vtest_p test_p 0 dc 0 ac 0.5
vtest_m test_m 0 dc 0 ac 0.5 180

* OPERATING POINT
* Without a starting point for the outputs the operating point can settle on a railed state.
.nodeset v(outp)={vdd/2} v(outm)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
* COMMON-MODE POINTS
* 0, 0.1 and 0.2 V, fifteen steps to vdd-0.2 V, then vdd-0.1 V and vdd
let top = vddc
let cms = vector(20) * 0
let cms[1] = 0.1
let cms[2] = 0.2
let step = 3
while step < 17
  let cms[$&step] = 0.2 + (step - 2) * (top - 0.4) / 15
  let step = step + 1
end
let cms[17] = top - 0.2
let cms[18] = top - 0.1
let cms[19] = top
let vocm_now = top / 2
let point = 0
while point < 20
  let cm_now = cms[$&point]
  let source_now = 2 * cm_now - vocm_now
  alter vsrc dc = $&source_now
  op
  ac dec 10 1k 3e9
  let cm = real(frequency) * 0 + cm_now
  let loop_gain = -(v(junction_p) - v(junction_m)) / (v(inp) - v(inm))
  let tre = real(loop_gain)
  let tim = imag(loop_gain)
  wrdata loop.dat cm tre tim
  let point = point + 1
end
.endc
.end
