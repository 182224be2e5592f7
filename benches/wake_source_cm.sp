wisgm wake-up from power-down with the source common mode at a rail, sequencer running
.include $ROOT/spice/wisgm.spice
.include $ROOT/benches/common/fixtures.spice

* SUPPLIES AND SOURCE
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
vocm vocm 0 {vdd/2}
* source_share sets the source common mode as a share of vdd, 0 or 1, with --at source_share=0,1.
vsrcp srcp 0 {source_share*vdd+0.25}
vsrcm srcm 0 {source_share*vdd-0.25}

* AMPLIFIER IN ITS NETWORK
* Zero-volt sources between the network and the pins measure each pin's current.
xnet srcp srcm inp_net inm_net outp_net outm_net 0 gain_one_network
vpin_inp inp_net inp 0
vpin_inm inm_net inm 0
vpin_outp outp_net outp 0
vpin_outm outm_net outm 0
xdut vdd vccd 0 inp inm outp outm vocm bias_en cmfb_en out_en bias_ok wisgm

* SEQUENCER
* The bridges have no unknown band, because a 0-x-1 clock edge would count twice.
vclk clk 0 pulse(0 {vccd} 10n 0.2n 0.2n 9.8n 20n)
vrst rst_n 0 pwl(0 0 5n 0 5.2n {vccd})
ven en 0 pwl(0 0 40n 0 40.2n {vccd})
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
save v(outp) v(outm) v(en) v(ready) v(srcp) v(srcm) v(out_en) i(vpin_inp) i(vpin_inm) i(vpin_outp) i(vpin_outm)
tran 0.2n 800n 0 0.5n
let vd = v(outp) - v(outm)
let srcd = v(srcp) - v(srcm)
let en = v(en)
let ready = v(ready)
let out_en = v(out_en)
let outcm = (v(outp) + v(outm)) / 2
let pin_inp = i(vpin_inp)
let pin_inm = i(vpin_inm)
let pin_outp = i(vpin_outp)
let pin_outm = i(vpin_outm)
set wr_singlescale
set wr_vecnames
wrdata wake.dat vd en ready srcd out_en outcm pin_inp pin_inm pin_outp pin_outm
.endc
.end
