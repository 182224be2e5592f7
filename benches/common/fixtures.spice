* GAIN-ONE NETWORK
* 1 kOhm res_high_po input and feedback resistors, 2 pF ADC sampling load on each output
.subckt gain_one_network srcp srcm inp inm outp outm vss
xrin_p srcp inm vss sky130_fd_pr__res_high_po w=1.41 l=3.14 mult=1 m=1
xrin_m srcm inp vss sky130_fd_pr__res_high_po w=1.41 l=3.14 mult=1 m=1
xrfb_p outp inm vss sky130_fd_pr__res_high_po w=1.41 l=3.14 mult=1 m=1
xrfb_m outm inp vss sky130_fd_pr__res_high_po w=1.41 l=3.14 mult=1 m=1
cload_p outp vss 2p
cload_m outm vss 2p
.ends gain_one_network

* OPEN-LOOP LOAD
* 2 pF and the 1 kOhm feedback resistor returned to vocm, on each output
.subckt open_loop_load outp outm vocm vss
xrfb_p outp vocm vss sky130_fd_pr__res_high_po w=1.41 l=3.14 mult=1 m=1
xrfb_m outm vocm vss sky130_fd_pr__res_high_po w=1.41 l=3.14 mult=1 m=1
cload_p outp vss 2p
cload_m outm vss 2p
.ends open_loop_load

* ENABLE DRIVERS
* Kit buffers on vccd between the logic and the shifters
.subckt enable_drivers bias_in cmfb_in out_in bias_en cmfb_en out_en vccd vss
xbuf_bias bias_in vss vss vccd vccd bias_en sky130_fd_sc_hd__buf_2
xbuf_cmfb cmfb_in vss vss vccd vccd cmfb_en sky130_fd_sc_hd__buf_2
xbuf_out out_in vss vss vccd vccd out_en sky130_fd_sc_hd__buf_2
.ends enable_drivers
