wisgm bias start-up, after bias_en and after a supply ramp
.include $ROOT/spice/wisgm.spice
.include $ROOT/benches/common/fixtures.spice

* ENABLE CASE
* vdd is up; bias_en rises at 50 ns from the vccd side through its buffer and shifter.
vdd_enable vdd_enable 0 {vdd}
vccd vccd 0 {vccd}
vbias_in bias_in 0 pwl(0 0 50n 0 50.2n {vccd})
xdrivers_enable bias_in 0 0 bias_en_enable cmfb_en_enable out_en_enable vccd 0 enable_drivers
xdut_enable vdd_enable vccd 0 in_enable in_enable out_p_enable out_m_enable vocm_enable
+ bias_en_enable cmfb_en_enable out_en_enable ok_enable wisgm
vocm_enable vocm_enable 0 {vdd/2}
vin_enable in_enable 0 {vdd/2}

* SUPPLY RAMP CASE
* bias_en is held high while vdd ramps from 0 to its final value in 100 ns.
vdd_ramp vdd_ramp 0 pwl(0 0 50n 0 150n {vdd})
xdrivers_ramp vccd 0 0 bias_en_ramp cmfb_en_ramp out_en_ramp vccd 0 enable_drivers
xdut_ramp vdd_ramp vccd 0 in_ramp in_ramp out_p_ramp out_m_ramp vocm_ramp
+ bias_en_ramp cmfb_en_ramp out_en_ramp ok_ramp wisgm
evocm_ramp vocm_ramp 0 vdd_ramp 0 0.5
ein_ramp in_ramp 0 vdd_ramp 0 0.5

.control
set num_threads=1
save i(vdd_enable) i(vdd_ramp) v(bias_en_enable) v(vdd_ramp)
tran 0.1n 1.2u 0 0.5n
let idd_enable = -i(vdd_enable)
let idd_ramp = -i(vdd_ramp)
let bias_en = v(bias_en_enable)
let vdd_ramp = v(vdd_ramp)
set wr_singlescale
set wr_vecnames
wrdata startup.dat idd_enable idd_ramp bias_en vdd_ramp
.endc
.end
