wisgm slow supply ramp with en held high, sequencer running
.include $ROOT/spice/wisgm.spice
.include $ROOT/benches/common/fixtures.spice

* SUPPLY RAMP
* vdd reaches 1.8 V in 1 us and then climbs to its final value over 40 us, so it moves about
* 15 to 25 mV during the 21 cycles from bias_ok to ready. vccd is up from the start.
vdd vdd 0 pwl(0 0 1u 1.8 41u {vdd})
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
save v(outp) v(outm) v(ready) v(srcp) v(srcm) v(vdd)
tran 1n 43u 0 2n
let vd = v(outp) - v(outm)
let srcd = v(srcp) - v(srcm)
let ready = v(ready)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata ramp.dat vd ready srcd supply
.endc
.end
