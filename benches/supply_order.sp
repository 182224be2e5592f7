wisgm with vdd up and vccd absent, then vccd ramped and the sequencer released
.include $ROOT/spice/wisgm.spice
.include $ROOT/benches/common/fixtures.spice
.csparam vddc={vdd}
.csparam vccdc={vccd}

* SUPPLIES
* vdd is up after 0.5 us while vccd stays at 0 until 3 us and reaches its level at 4 us. The
* sequencer's reset is held until 4.5 us, as a power-on reset in the vccd domain would hold it.
vdd vdd 0 pwl(0 0 0.5u {vdd})
vccd vccd 0 pwl(0 0 3u 0 4u {vccd})

* SOURCE, ZERO DIFFERENTIAL AT VOCM
* vocm follows the supply, as the ADC's reference does.
evocm vocm 0 vdd 0 0.5
vsrc src vocm 0

* AMPLIFIER IN ITS NETWORK
xnet src src inp inm outp outm 0 gain_one_network
xdut vdd vccd 0 inp inm outp outm vocm bias_en cmfb_en out_en bias_ok wisgm

* SEQUENCER
* en is high throughout; the bridges have no unknown band (see the wake bench).
vclk clk 0 pulse(0 {vccd} 10n 0.2n 0.2n 9.8n 20n)
vrst rst_n 0 pwl(0 0 4.5u 0 4.5002u {vccd})
ven en 0 {vccd}
.model logic_in adc_bridge(in_low={vccd/2} in_high={vccd/2} rise_delay=50p fall_delay=50p)
.model logic_out dac_bridge(out_low=0 out_high={vccd} t_rise=0.2n t_fall=0.2n)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/wake_sequencer"]
abridge_in [clk rst_n en bias_ok] [clk_d rst_n_d en_d bias_ok_d] logic_in
aseq [clk_d rst_n_d en_d bias_ok_d] [bias_en_d cmfb_en_d out_en_d ready_d] sequencer
abridge_out [bias_en_d cmfb_en_d out_en_d ready_d] [bias_en_l cmfb_en_l out_en_l ready] logic_out
xdrivers bias_en_l cmfb_en_l out_en_l bias_en cmfb_en out_en vccd 0 enable_drivers
cready ready 0 5f

.control
set num_threads=1
save i(vdd) v(vdd) v(bias_en) v(xdut.bias_en_hv) v(xdut.cmfb_en_hv) v(xdut.out_en_hv)
tran 1n 5.2u 0 5n

* ENABLES WHILE VCCD IS ABSENT OR RISING
* The highest of the three vdd-side enables from vdd up to the release of reset, as a share of vdd.
meas tran bias_peak max v(xdut.bias_en_hv) from=0.6u to=4.5u
meas tran cmfb_peak max v(xdut.cmfb_en_hv) from=0.6u to=4.5u
meas tran out_peak max v(xdut.out_en_hv) from=0.6u to=4.5u
let peak = max(max(bias_peak, cmfb_peak), out_peak)
let enable_peak_pct = peak / vddc * 100
echo "enable_peak_pct = $&enable_peak_pct"

* SUPPLY CURRENT WITH VCCD ABSENT
meas tran idd_avg avg i(vdd) from=2.5u to=3u
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"

* RELEASE
* The bias enable must still follow the sequencer, or the figures above would prove nothing.
let logic_half = vccdc / 2
let supply_half = vddc / 2
meas tran release_ns trig v(bias_en) val=$&logic_half rise=1 targ v(xdut.bias_en_hv) val=$&supply_half rise=1
let release_ns = release_ns * 1e9
echo "release_ns = $&release_ns"
.endc
.end
