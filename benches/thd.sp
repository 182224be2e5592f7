wisgm distortion, 1.2 Vpp differential at 1 MHz in the gain-one loop
.include $ROOT/spice/wisgm.spice
.include $ROOT/benches/common/fixtures.spice

* SUPPLIES
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
vocm vocm 0 {vdd/2}

* SOURCE
* 0.3 V peak on each side gives 1.2 Vpp differential at the outputs.
vsrcp srcp 0 sin({vdd/2} 0.3 1meg 0 0 0)
vsrcm srcm 0 sin({vdd/2} 0.3 1meg 0 0 180)

* AMPLIFIER, ENABLED, IN ITS NETWORK
xdrivers vccd vccd vccd bias_en cmfb_en out_en vccd 0 enable_drivers
xdut vdd vccd 0 inp inm outp outm vocm bias_en cmfb_en out_en bias_ok wisgm
xnet srcp srcm inp inm outp outm 0 gain_one_network

.control
set num_threads=1
save v(outp) v(outm)
* Five periods; the post reads the last four.
tran 1n 5u 0 1n
let vd = v(outp) - v(outm)
set wr_singlescale
set wr_vecnames
wrdata thd.dat vd
.endc
.end
