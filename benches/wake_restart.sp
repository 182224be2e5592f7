wisgm wake-up after en is low for a few clock cycles with ready high, sequencer running
.include $ROOT/spice/wisgm.spice
.include $ROOT/benches/common/fixtures.spice

* SUPPLIES AND SOURCE
* 50 Ohm a line. The gain is read against the source at the network's input.
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
vocm vocm 0 {vdd/2}
vsrcp srcp_source 0 {vdd/2+0.25}
vsrcm srcm_source 0 {vdd/2-0.25}
rsrcp srcp_source srcp 50
rsrcm srcm_source srcm 50

* AMPLIFIER IN ITS NETWORK
xnet srcp srcm inp inm outp outm 0 gain_one_network
xdut vdd vccd 0 inp inm outp outm vocm bias_en cmfb_en out_en bias_ok wisgm

* CLOCK AND WAKE REQUEST
* Both pass through kit buffers. en rises at 30 ns, falls at 650 ns with ready high and rises again
* low_cycles clock periods later (--at low_cycles=1,2,3). Each edge comes 0.3 ns after a rising
* clock edge, so the synchroniser takes it only at the next one, nearly a cycle late.
vclk clk_source 0 pulse(0 {vccd} 10n 0.2n 0.2n 9.8n 20n)
ven en_source 0 pwl(0 0 30.3n 0 30.5n {vccd} 650.3n {vccd} 650.5n 0
+ {650.3e-9+low_cycles*20e-9} 0 {650.5e-9+low_cycles*20e-9} {vccd})
xclk_buf clk_source 0 0 vccd vccd clk sky130_fd_sc_hd__buf_2
xen_buf en_source 0 0 vccd vccd en sky130_fd_sc_hd__buf_2
xok_load bias_ok 0 0 vccd vccd bias_ok_load sky130_fd_sc_hd__buf_2

* SEQUENCER
* The bridges have no unknown band, because a 0-x-1 clock edge would count twice.
vrst rst_n 0 pwl(0 0 5n 0 5.2n {vccd})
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
save v(outp) v(outm) v(en) v(ready) v(srcp) v(srcm)
tran 0.2n 1500n 0 0.5n
let vd = v(outp) - v(outm)
let srcd = v(srcp) - v(srcm)
let en = v(en)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata restart.dat vd en ready srcd
.endc
.end
