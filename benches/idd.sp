wisgm supply current, enabled in the gain-one loop
.include $ROOT/spice/wisgm.spice
.include $ROOT/benches/common/fixtures.spice

* SUPPLIES AND SOURCE
* Zero differential input, source common mode at vocm
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
vocm vocm 0 {vdd/2}
vsrc src 0 {vdd/2}

* AMPLIFIER, ENABLED, IN ITS NETWORK
xdrivers vccd vccd vccd bias_en cmfb_en out_en vccd 0 enable_drivers
xdut vdd vccd 0 inp inm outp outm vocm bias_en cmfb_en out_en bias_ok wisgm
xnet src src inp inm outp outm 0 gain_one_network

.control
set num_threads=1
save i(vdd)
tran 1n 2u 0 5n
meas tran idd_avg avg i(vdd) from=1.5u to=2u
let idd_ma = -idd_avg * 1e3
echo "idd_ma = $&idd_ma"
.endc
.end
