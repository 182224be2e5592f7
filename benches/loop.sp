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
* Tian's probe at both inputs, driven differentially: the zero-volt sources close the loop for
* DC, one AC run drives them and the other injects current into the network's side.
vprobe_p inp junction_p dc 0 ac 0
vprobe_m inm junction_m dc 0 ac 0
iprobe_p 0 junction_p dc 0 ac 0
iprobe_m 0 junction_m dc 0 ac 0

* OPERATING POINT
* Without a starting point for the outputs the operating point can settle on a railed state.
.nodeset v(outp)={vdd/2} v(outm)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
* COMMON-MODE POINTS
* 0, 0.1 and 0.2 V, fifteen steps to vdd-0.2 V, then vdd-0.1 V and vdd. The points are taken from
* mid-supply down, then up, and each operating point starts from the last one: the input common
* mode is walked in steps of at most 50 mV, since a cold start can land on railed outputs.
let top = vddc
let mid = top / 2
let vocm_now = mid
let stride = 0.05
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
let targets = vector(20) * 0
let slot = 0
let step = 9
while step >= 0
  let targets[$&slot] = cms[$&step]
  let slot = slot + 1
  let step = step - 1
end
let step = 10
while step < 20
  let targets[$&slot] = cms[$&step]
  let slot = slot + 1
  let step = step + 1
end
let here = mid
let point = 0
while point < 20
  let target = targets[$&point]
  let moving = 1
  while moving > 0
    if target > here + stride
      let here = here + stride
    else
      if target < here - stride
        let here = here - stride
      else
        let here = target
        let moving = 0
      end
    end
    let source_now = 2 * here - vocm_now
    alter vsrc dc = $&source_now
    op
    destroy all
  end
  alter vprobe_p ac = 1
  alter vprobe_m ac = -1
  alter iprobe_p ac = 0
  alter iprobe_m ac = 0
  ac dec 10 1k 3e9
  set voltage_run = $curplot
  let voltage_gain = -(v(junction_p) - v(junction_m)) / (v(inp) - v(inm))
  alter vprobe_p ac = 0
  alter vprobe_m ac = 0
  alter iprobe_p ac = 1
  alter iprobe_m ac = -1
  ac dec 10 1k 3e9
  let probe_current = -(i(vprobe_p) - i(vprobe_m)) / 2
  let current_gain = (1 - probe_current) / probe_current
  let loop_gain = ({$voltage_run}.voltage_gain * current_gain - 1) / ({$voltage_run}.voltage_gain + current_gain + 2)
  let cm = real(frequency) * 0 + target
  let tre = real(loop_gain)
  let tim = imag(loop_gain)
  wrdata loop.dat cm tre tim
  destroy all
  let point = point + 1
end
.endc
.end
