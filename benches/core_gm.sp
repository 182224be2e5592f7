wisgm drawn input core gm into the schematic summing circuit across input common mode
* The core is the listed cell; the blocks around it stay schematic, with estimated wire loads.
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/summing.spice
.include $ROOT/build/netlist/output_stage.spice
.include $ROOT/build/netlist/cmfb.spice
.include $ROOT/benches/common/fixtures.spice
.csparam vddc={vdd}

* SUPPLIES, ENABLES HELD ON
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
vocm vocm 0 {vdd/2}
von on 0 {vdd}
voff off 0 0

* AMPLIFIER FROM ITS BLOCKS
* Zero-volt sources between the input pairs and the fold nodes measure the signal currents.
xbias vdd vccd 0 on off nb pb bias_ok bias
xinput vdd 0 inp inm nb pb dnp dnm dpp dpm input_stage
vsense_np dnp ftp 0
vsense_nm dnm ftm 0
vsense_pp dpp fbp 0
vsense_pm dpm fbm 0
xsumming vdd 0 nb pb cmp cmn on off ftp ftm fbp fbm gpp gpm gnp gnm summing
xoutp vdd 0 nb pb on off gpp gnp ftp fbp outp output_stage
xoutm vdd 0 nb pb on off gpm gnm ftm fbm outm output_stage
xcmfb vdd 0 nb pb on off on off outp outm vocm cmp cmn cmfb
xload outp outm vocm 0 open_loop_load

* INPUT WITH A SLOW DIFFERENTIAL SERVO
vcm cm 0 0
vacp acp cm dc 0 ac 0.5
vacm acm cm dc 0 ac 0.5 180
eservo servo_raw 0 outp outm -1000
rservo servo_raw servo 1g
cservo servo 0 1
esp srcp acp servo 0 0.5
esm srcm acm servo 0 -0.5
xrsp srcp inp 0 sky130_fd_pr__res_high_po w=1.41 l=3.14 mult=1 m=1
xrsm srcm inm 0 sky130_fd_pr__res_high_po w=1.41 l=3.14 mult=1 m=1

.control
set num_threads=1
* COMMON MODE 0 V TO VDD IN 50 mV STEPS
* gm is read at 1 MHz, where the open-loop output swing no longer reaches back through the fold nodes.
let top = vddc
let points = floor(top / 0.05 + 1e-6) + 1
let lowest = 1
let highest = 0
let point = 0
while point < points
  let cm_now = point * 0.05
  alter vcm dc = $&cm_now
  op
  ac lin 1 1e6 1e6
  let signal = i(vsense_np) - i(vsense_nm) + i(vsense_pp) - i(vsense_pm)
  let gm_now = abs(signal / (v(inp) - v(inm)))
  set gm_text = "$&gm_now"
  setplot const
  let gm_here = $gm_text
  if gm_here < lowest
    let lowest = gm_here
  end
  if gm_here > highest
    let highest = gm_here
  end
  destroy all
  let point = point + 1
end
let ratio = highest / lowest
let min_us = lowest * 1e6
let max_us = highest * 1e6
echo "ratio = $&ratio"
echo "min_us = $&min_us"
echo "max_us = $&max_us"
.endc
.end
