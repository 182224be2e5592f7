wisgm 50 mV source common-mode steps through both transitions of the input pairs, gain-one loop
.include $ROOT/spice/wisgm.spice
.include $ROOT/benches/common/fixtures.spice

* SUPPLIES
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
vocm vocm 0 {vdd/2}

* SOURCE
* Fourteen input common modes, 0.6 to 1.5 V and VDD-1.5 to VDD-0.6 V in 150 mV steps, 1.4 us
* apart. A servo in the bench sets the source common mode for each in its first 500 ns, because
* the outputs' common mode is not exactly vocm, and then holds it. The source common mode then
* steps up by 50 mV and back, with 1 ns edges, 400 ns apart.
vtarget target 0 pwl(0 {vdd/2} 0.3u {0.6} 1.4u {0.6} 1.7u {0.75} 2.8u {0.75} 3.1u {0.9} 4.2u {0.9}
+ 4.5u {1.05} 5.6u {1.05} 5.9u {1.2} 7u {1.2} 7.3u {1.35} 8.4u {1.35} 8.7u {1.5} 9.8u {1.5}
+ 10.1u {vdd-1.5} 11.2u {vdd-1.5} 11.5u {vdd-1.35} 12.6u {vdd-1.35} 12.9u {vdd-1.2} 14u {vdd-1.2}
+ 14.3u {vdd-1.05} 15.4u {vdd-1.05} 15.7u {vdd-0.9} 16.8u {vdd-0.9} 17.1u {vdd-0.75}
+ 18.2u {vdd-0.75} 18.5u {vdd-0.6})
vgate gate 0 pwl(0 1 0.5u 1 0.501u 0 1.4u 0 1.401u 1 1.9u 1 1.901u 0 2.8u 0 2.801u 1 3.3u 1 3.301u 0
+ 4.2u 0 4.201u 1 4.7u 1 4.701u 0 5.6u 0 5.601u 1 6.1u 1 6.101u 0 7u 0 7.001u 1 7.5u 1 7.501u 0
+ 8.4u 0 8.401u 1 8.9u 1 8.901u 0 9.8u 0 9.801u 1 10.3u 1 10.301u 0 11.2u 0 11.201u 1
+ 11.7u 1 11.701u 0 12.6u 0 12.601u 1 13.1u 1 13.101u 0 14u 0 14.001u 1 14.5u 1 14.501u 0
+ 15.4u 0 15.401u 1 15.9u 1 15.901u 0 16.8u 0 16.801u 1 17.3u 1 17.301u 0 18.2u 0 18.201u 1
+ 18.7u 1 18.701u 0)
bservo 0 hold i={1e-4 * v(gate) * (v(target) - (v(inp) + v(inm)) / 2)}
chold hold 0 1p
.ic v(hold)={vdd/2}
eheld held 0 hold 0 1
vstep src_cm held pwl(0 0 0.55u 0 0.551u 0.05 0.95u 0.05 0.951u 0
+ 1.95u 0 1.951u 0.05 2.35u 0.05 2.351u 0 3.35u 0 3.351u 0.05 3.75u 0.05 3.751u 0
+ 4.75u 0 4.751u 0.05 5.15u 0.05 5.151u 0 6.15u 0 6.151u 0.05 6.55u 0.05 6.551u 0
+ 7.55u 0 7.551u 0.05 7.95u 0.05 7.951u 0 8.95u 0 8.951u 0.05 9.35u 0.05 9.351u 0
+ 10.35u 0 10.351u 0.05 10.75u 0.05 10.751u 0 11.75u 0 11.751u 0.05 12.15u 0.05 12.151u 0
+ 13.15u 0 13.151u 0.05 13.55u 0.05 13.551u 0 14.55u 0 14.551u 0.05 14.95u 0.05 14.951u 0
+ 15.95u 0 15.951u 0.05 16.35u 0.05 16.351u 0 17.35u 0 17.351u 0.05 17.75u 0.05 17.751u 0
+ 18.75u 0 18.751u 0.05 19.15u 0.05 19.151u 0)

* AMPLIFIER IN ITS NETWORK, ENABLED THROUGH THE KIT BUFFERS
xdrivers vccd vccd vccd bias_en cmfb_en out_en vccd 0 enable_drivers
xdut vdd vccd 0 inp inm outp outm vocm bias_en cmfb_en out_en bias_ok wisgm
xnet src_cm src_cm inp inm outp outm 0 gain_one_network
.nodeset v(outp)={vdd/2} v(outm)={vdd/2}

.control
set num_threads=1
save v(outp) v(outm) v(inp) v(inm) v(src_cm) v(held)
tran 0.2n 19.6u 0 0.5n
let outcm = (v(outp) + v(outm)) / 2
let vic = (v(inp) + v(inm)) / 2
let srccm = v(src_cm)
let step = v(src_cm) - v(held)
set wr_singlescale
set wr_vecnames
wrdata cm_step.dat outcm vic srccm step
.endc
.end
