bias generator, enable through a shifter, loaded gate lines
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/level_shifter.spice
.include ../build/netlist/bias.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vbias vdd_bias vdd 0
vvccd vccd 0 {vccd}
vdrain drain 0 1.65

* ENABLE, POWERED DOWN FIRST
va a 0 pulse(0 {vccd} 100n 200p 200p 1 2)
xbuf a 0 0 vccd vccd en_core sky130_fd_sc_hd__buf_2
xshift vccd vdd 0 en_core en enb level_shifter

xbias vdd_bias vccd 0 en enb nb pb bias_ok bias

* LINE LOADS, 64 UNITS AND WIRE ON EACH
xload_n drain nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=256 nf=64 ad=37.12 as=37.12 pd=293.12 ps=293.12 nrd=0.0011 nrs=0.0011 sa=0 sb=0 sd=0
xload_p drain pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=640 nf=64 ad=92.8 as=92.8 pd=677.12 ps=677.12 nrd=0.00045 nrs=0.00045 sa=0 sb=0 sd=0
cwire_n nb 0 100f
cwire_p pb 0 100f

* MEASURED UNITS
vmeas_n drain_n 0 1.65
vmeas_p drain_p 0 1.65
xunit_n drain_n nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xunit_p drain_p pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
cok bias_ok 0 5f

.control
set num_threads=1
save en_core bias_ok nb pb vccd i(vbias) i(vmeas_n) i(vmeas_p)
tran 50p 400n
let in_half = mean(v(vccd)) / 2
let unit_n = -i(vmeas_n)
let unit_p = i(vmeas_p)
meas tran final_n avg unit_n from=370n to=400n
meas tran final_p avg unit_p from=370n to=400n
meas tran idd_off avg i(vbias) from=50n to=95n
meas tran idd_on avg i(vbias) from=370n to=400n
meas tran ok_off max v(bias_ok) from=50n to=95n
meas tran t_enable when v(en_core)=$&in_half rise=1
let error_n = abs(unit_n / final_n - 1)
let error_p = abs(unit_p / final_p - 1)
meas tran t_n when error_n=0.05 fall=last
meas tran t_p when error_p=0.05 fall=last
meas tran t_ok when v(bias_ok)=$&in_half rise=1
let unit_ua = final_n * 1e6
let unit_p_ua = final_p * 1e6
let settle = t_n
if t_p > settle
  let settle = t_p
end
let settle_ns = (settle - t_enable) * 1e9
let pd_na = abs(idd_off) * 1e9
let idd_ua = abs(idd_on) * 1e6
let ok_delay_ns = (t_ok - t_enable) * 1e9
echo "unit_ua = $&unit_ua"
echo "unit_p_ua = $&unit_p_ua"
echo "settle_ns = $&settle_ns"
echo "pd_na = $&pd_na"
echo "idd_ua = $&idd_ua"
echo "ok_off_v = $&ok_off"
echo "ok_delay_ns = $&ok_delay_ns"
.endc
.end
