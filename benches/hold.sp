wisgm outputs held off, bias and CMFB on, out_en low
.include $ROOT/spice/wisgm.spice
.include $ROOT/benches/common/fixtures.spice

* SUPPLIES AND SOURCE
* The source common mode steps by 0.2 V at 2 us to read the outputs' impedance.
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
vocm vocm 0 {vdd/2}
vsrcp srcp 0 pwl(0 {vdd/2+0.25} 2u {vdd/2+0.25} 2.05u {vdd/2+0.45})
vsrcm srcm 0 pwl(0 {vdd/2-0.25} 2u {vdd/2-0.25} 2.05u {vdd/2-0.05})

* AMPLIFIER IN ITS NETWORK, OUTPUTS READ THROUGH ZERO-VOLT SOURCES
xdrivers vccd vccd 0 bias_en cmfb_en out_en vccd 0 enable_drivers
xdut vdd vccd 0 inp inm amp_p amp_m vocm bias_en cmfb_en out_en bias_ok wisgm
vsense_p amp_p outp 0
vsense_m amp_m outm 0
xnet srcp srcm inp inm outp outm 0 gain_one_network

.control
set num_threads=1
save i(vdd) i(vsense_p) i(vsense_m) v(outp) v(outm)
tran 2n 4u 0 5n
meas tran idd avg i(vdd) from=1.5u to=2u
meas tran ip_before avg i(vsense_p) from=1.5u to=2u
meas tran im_before avg i(vsense_m) from=1.5u to=2u
meas tran ip_after avg i(vsense_p) from=3.5u to=4u
meas tran im_after avg i(vsense_m) from=3.5u to=4u
meas tran vp_before avg v(outp) from=1.5u to=2u
meas tran vp_after avg v(outp) from=3.5u to=4u
meas tran vm_before avg v(outm) from=1.5u to=2u
meas tran vm_after avg v(outm) from=3.5u to=4u
let idd_ua = -idd * 1e6
let out_ua = abs(ip_before) * 1e6
if abs(im_before) * 1e6 > out_ua
  let out_ua = abs(im_before) * 1e6
end
if abs(ip_after) * 1e6 > out_ua
  let out_ua = abs(ip_after) * 1e6
end
if abs(im_after) * 1e6 > out_ua
  let out_ua = abs(im_after) * 1e6
end
let rout_p = abs((vp_after - vp_before) / (ip_after - ip_before + 1e-15)) / 1e3
let rout_m = abs((vm_after - vm_before) / (im_after - im_before + 1e-15)) / 1e3
let rout_kohm = rout_p
if rout_m < rout_kohm
  let rout_kohm = rout_m
end
echo "idd_ua = $&idd_ua"
echo "out_ua = $&out_ua"
echo "rout_kohm = $&rout_kohm"
.endc
.end
