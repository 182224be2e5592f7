wisgm input offset in the gain-one loop, three input common modes
.include $ROOT/spice/wisgm.spice
.include $ROOT/benches/common/fixtures.spice
.csparam vddc={vdd}

* SUPPLIES
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
vocm vocm 0 {vdd/2}

* AMPLIFIER IN ITS NETWORK, ZERO DIFFERENTIAL INPUT
* The source common mode 2 Vicm - vocm sets the input common mode Vicm.
xdrivers vccd vccd vccd bias_en cmfb_en out_en vccd 0 enable_drivers
xdut vdd vccd 0 inp inm outp outm vocm bias_en cmfb_en out_en bias_ok wisgm
xnet src src inp inm outp outm 0 gain_one_network
vsrc src 0 {vdd/2}

* OPERATING POINT
.nodeset v(outp)={vdd/2} v(outm)={vdd/2}

.control
set num_threads=1
* P pair alone, both pairs, N pair alone
* The offset is read across the amplifier's own inputs, where the loop holds it to within the
* output error over the open-loop gain. Half the differential output also holds the network's
* resistor mismatch times the DC current each output drives at 0.1 and 0.9 VDD, so it is printed
* apart as the loop error. Each figure is the worst common mode's, with its sign.
let vocm_now = vddc / 2
let worst = 0
let worst_loop = 0
foreach share 0.1 0.5 0.9
  let cm_now = vddc * $share
  let source_now = 2 * cm_now - vocm_now
  alter vsrc dc = $&source_now
  op
  let here = (v(inp) - v(inm)) * 1e3
  let loop_here = (v(outm) - v(outp)) / 2 * 1e3
  set here_text = "$&here"
  set loop_text = "$&loop_here"
  setplot const
  let here = $here_text
  let loop_here = $loop_text
  echo "vos_at_$share = $&here"
  echo "loop_error_at_$share = $&loop_here"
  if abs(here) > abs(worst)
    let worst = here
  end
  if abs(loop_here) > abs(worst_loop)
    let worst_loop = loop_here
  end
  destroy all
end
echo "vos_mv = $&worst"
echo "loop_error_mv = $&worst_loop"
.endc
.end
