bias slow supply ramp with bias_en held high, supply at which bias_ok rises
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/level_shifter.spice
.include ../build/netlist/bias.spice

* SUPPLIES
* vdd climbs at 3 V/ms to its final value, so it takes 1 ms to reach 3.0 V at every corner.
* vccd is up from the start and bias_en is high on its side.
vvdd vdd 0 pwl(0 0 {vdd / 3000} {vdd})
vvccd vccd 0 {vccd}

* ENABLE THROUGH BUFFER AND SHIFTER
xbuf vccd 0 0 vccd vccd bias_en sky130_fd_sc_hd__buf_2
xshift vccd vdd 0 bias_en en enb level_shifter
xbias vdd vccd 0 en enb nb pb bias_ok bias

* LINE LOADS, 64 UNITS AND WIRE ON EACH
vdrain_n drain_n 0 1.0
vdrain_p vdd drain_p 1.0
xload_n drain_n nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=256 nf=64 ad=37.12 as=37.12 pd=293.12 ps=293.12 nrd=0.0011 nrs=0.0011 sa=0 sb=0 sd=0
xload_p drain_p pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=640 nf=64 ad=92.8 as=92.8 pd=677.12 ps=677.12 nrd=0.00045 nrs=0.00045 sa=0 sb=0 sd=0
cwire_n nb 0 100f
cwire_p pb 0 100f
cok bias_ok 0 5f

.control
set num_threads=1
save vdd vccd bias_ok
tran 200n 1.25m
let logic_half = mean(v(vccd)) / 2
meas tran ok_vdd find v(vdd) when v(bias_ok)=$&logic_half rise=1
meas tran ok_end find v(bias_ok) at=1.25m
let ok_end_v = ok_end
echo "ok_vdd_v = $&ok_vdd"
echo "ok_end_v = $&ok_end_v"
.endc
.end
