wisgm common-mode loop broken at both outputs, gain-one network
.include $ROOT/benches/common/fixtures.spice
.csparam vddc={vdd}

* SUPPLIES
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
vocm vocm 0 {vdd/2}

* AMPLIFIER WITH ITS OUTPUTS OPENED
* As wisgm, but the output stages drive amp_p and amp_m while the CMFB senses outp and outm.
.subckt wisgm_cm_break vdd vccd vss inp inm outp outm amp_p amp_m vocm bias_en cmfb_en out_en bias_ok
xshift_bias vccd vdd vss bias_en bias_en_hv bias_en_hvb level_shifter
xshift_cmfb vccd vdd vss cmfb_en cmfb_en_hv cmfb_en_hvb level_shifter
xshift_out vccd vdd vss out_en out_en_hv out_en_hvb level_shifter
xbias vdd vccd vss bias_en_hv bias_en_hvb nb pb bias_ok bias
xinput vdd vss inp inm nb pb ftp ftm fbp fbm input_stage
xsumming vdd vss nb pb cmp cmn out_en_hv out_en_hvb ftp ftm fbp fbm gpp gpm gnp gnm summing
xoutp vdd vss nb pb out_en_hv out_en_hvb gpp gnp ftp fbp amp_p output_stage
xoutm vdd vss nb pb out_en_hv out_en_hvb gpm gnm ftm fbm amp_m output_stage
xcmfb vdd vss nb pb cmfb_en_hv cmfb_en_hvb out_en_hv out_en_hvb outp outm vocm cmp cmn cmfb
.ends wisgm_cm_break

* AMPLIFIER IN ITS NETWORK
xdrivers vccd vccd vccd bias_en cmfb_en out_en vccd 0 enable_drivers
xdut vdd vccd 0 inp inm outp outm amp_p amp_m vocm bias_en cmfb_en out_en bias_ok wisgm_cm_break
xnet src src inp inm outp outm 0 gain_one_network
vsrc src 0 0

* LOOP BREAK
* Tian's probe at both outputs, driven in common mode: the zero-volt sources close the loop for
* DC, one AC run drives them and the other injects current into the output stages' side.
vprobe_p outp amp_p dc 0 ac 0
vprobe_m outm amp_m dc 0 ac 0
iprobe_p 0 amp_p dc 0 ac 0
iprobe_m 0 amp_m dc 0 ac 0

* OPERATING POINT
* Without a starting point for the outputs the operating point can settle on a railed state.
.nodeset v(outp)={vdd/2} v(outm)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
* COMMON-MODE POINTS
* Mid-supply, then down through the lower N-P transition (1.5 to 0.6 V), then from mid-supply up
* through the upper one (vdd-1.5 to vdd-0.6 V). Each operating point starts from the last one, so
* the input common mode is walked in steps of at most 50 mV; a cold start can land on railed outputs.
let top = vddc
let mid = top / 2
let vocm_now = mid
let stride = 0.05
let targets = vector(15) * 0
let targets[0] = mid
let step = 0
while step < 7
  let lower = step + 1
  let upper = step + 8
  let targets[$&lower] = 1.5 - step * 0.15
  let targets[$&upper] = top - 1.5 + step * 0.15
  let step = step + 1
end
let here = mid
let point = 0
while point < 15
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
  alter vprobe_m ac = 1
  alter iprobe_p ac = 0
  alter iprobe_m ac = 0
  * The CMFB's integrating path puts a pole near 1 kHz, so the sweep starts well below it.
  ac dec 10 1 3e9
  set voltage_run = $curplot
  let voltage_gain = -(v(amp_p) + v(amp_m)) / (v(outp) + v(outm))
  alter vprobe_p ac = 0
  alter vprobe_m ac = 0
  alter iprobe_p ac = 1
  alter iprobe_m ac = 1
  ac dec 10 1 3e9
  let probe_current = -(i(vprobe_p) + i(vprobe_m)) / 2
  let current_gain = (1 - probe_current) / probe_current
  let loop_gain = ({$voltage_run}.voltage_gain * current_gain - 1) / ({$voltage_run}.voltage_gain + current_gain + 2)
  let cm = real(frequency) * 0 + target
  let tre = real(loop_gain)
  let tim = imag(loop_gain)
  wrdata cmloop.dat cm tre tim
  destroy all
  let point = point + 1
end
.endc
.end
