wisgm supply current, powered down
.include $ROOT/spice/wisgm.spice
.include $ROOT/benches/common/fixtures.spice

* SUPPLIES AND SOURCE
* Zero differential input, source common mode at vocm
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
vocm vocm 0 {vdd/2}
vsrc src 0 {vdd/2}

* AMPLIFIER, POWERED DOWN, IN ITS NETWORK
xdrivers 0 0 0 bias_en cmfb_en out_en vccd 0 enable_drivers
xdut vdd vccd 0 inp inm outp outm vocm bias_en cmfb_en out_en bias_ok wisgm
xnet src src inp inm outp outm 0 gain_one_network

.control
set num_threads=1
save i(vdd)
tran 1n 2u 0 5n
meas tran idd_avg avg i(vdd) from=1.5u to=2u
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
