wisgm output common mode at full-swing 1 MHz differential output in the gain-one loop
.include $ROOT/spice/wisgm.spice
.include $ROOT/benches/common/fixtures.spice

* SUPPLIES
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
vocm vocm 0 {vdd/2}

* SOURCE
* Each side swings from 0.2 V to VDD-0.2 V, the specification's output range.
.param peak={vdd/2 - 0.2}
vsrcp srcp 0 sin({vdd/2} {peak} 1meg 0 0 0)
vsrcm srcm 0 sin({vdd/2} {peak} 1meg 0 0 180)

* AMPLIFIER, ENABLED, IN ITS NETWORK
xdrivers vccd vccd vccd bias_en cmfb_en out_en vccd 0 enable_drivers
xdut vdd vccd 0 inp inm outp outm vocm bias_en cmfb_en out_en bias_ok wisgm
xnet srcp srcm inp inm outp outm 0 gain_one_network

.control
set num_threads=1
save v(outp) v(outm) v(vocm)
tran 1n 5u 0 1n

* WORST COMMON MODE OVER THE LAST THREE PERIODS
let cm_offset = (v(outp) + v(outm)) / 2 - v(vocm)
let differential = v(outp) - v(outm)
meas tran cm_high max cm_offset from=2u to=5u
meas tran cm_low min cm_offset from=2u to=5u
meas tran diff_high max differential from=2u to=5u
meas tran diff_low min differential from=2u to=5u
let cm_error_mv = max(abs(cm_high), abs(cm_low)) * 1e3
let swing_vpp = diff_high - diff_low
echo "cm_error_mv = $&cm_error_mv"
echo "swing_vpp = $&swing_vpp"
.endc
.end
