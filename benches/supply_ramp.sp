wisgm whole circuit under a supply ramp from 0 V with en held high, sequencer running
.include $ROOT/spice/wisgm.spice
.include $ROOT/benches/common/fixtures.spice

* SUPPLY RAMP
* vdd rises linearly from 0 V to its final value in ramp_time, which the run sets with
* --at ramp_time=...; vccd is up from the start.
.csparam ramp_end={ramp_time + 3u}
vdd vdd 0 pwl(0 0 {ramp_time} {vdd})
vccd vccd 0 {vccd}

* SOURCE, 0.5 V DIFFERENTIAL ABOUT VOCM
* vocm follows the supply, as the ADC's reference does.
evocm vocm 0 vdd 0 0.5
vsrcp srcp vocm 0.25
vsrcm srcm vocm -0.25

* AMPLIFIER IN ITS NETWORK
xnet srcp srcm inp inm outp outm 0 gain_one_network
xdut vdd vccd 0 inp inm outp outm vocm bias_en cmfb_en out_en bias_ok wisgm

* SEQUENCER
* en is high from the end of reset; the bridges have no unknown band (see the wake bench).
vclk clk 0 pulse(0 {vccd} 10n 0.2n 0.2n 9.8n 20n)
vrst rst_n 0 pwl(0 0 5n 0 5.2n {vccd})
ven en 0 pwl(0 0 10n 0 10.2n {vccd})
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
save v(outp) v(outm) v(ready) v(srcp) v(srcm) v(vdd) v(bias_en) v(bias_ok) v(out_en)
tran 1n $&ramp_end 0 2n
let vd = v(outp) - v(outm)
let srcd = v(srcp) - v(srcm)
let ready = v(ready)
let supply = v(vdd)
let bias_en = v(bias_en)
let bias_ok = v(bias_ok)
let out_en = v(out_en)
set wr_singlescale
set wr_vecnames
wrdata ramp.dat vd ready srcd supply bias_en bias_ok out_en
.endc
.end
