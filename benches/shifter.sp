level shifter, both edges through a kit buffer
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/level_shifter.spice

* SUPPLIES AND DRIVE
vvdd vdd 0 {vdd}
vvccd vccd 0 {vccd}
* Each state is held 2 us, so the current read at its end is static.
va a 0 pulse(0 {vccd} 20n 200p 200p 2u 4u)
xbuf a 0 0 vccd vccd in sky130_fd_sc_hd__buf_2

xshift vccd vdd 0 in out outb level_shifter

* LOAD, WIRE AND ONE PULL-OFF GATE ON EACH SIDE
cout out 0 20f
coutb outb 0 20f
xgate_n 0 out 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xgate_p vdd outb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* VCCD FALLING WITH THE INPUT HIGH
* A second shifter on supplies of its own, so the figures above are untouched. Its buffer input
* is tied to its vccd, which ramps from the corner's value to 0 V between 1 and 2 us.
vvdd_down vdd_down 0 {vdd}
vvccd_down vccd_down 0 pwl(0 {vccd} 1u {vccd} 2u 0)
xbuf_down vccd_down 0 0 vccd_down vccd_down in_down sky130_fd_sc_hd__buf_2
xshift_down vccd_down vdd_down 0 in_down out_down outb_down level_shifter
cout_down out_down 0 20f
coutb_down outb_down 0 20f
xgate_n_down 0 out_down 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xgate_p_down vdd_down outb_down vdd_down vdd_down sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

.control
set num_threads=1
save vccd vdd in out outb i(vvdd) out_down outb_down in_down
tran 10p 4u 0 1n
let in_half = mean(v(vccd)) / 2
let out_half = mean(v(vdd)) / 2
meas tran rise_s trig v(in) val=$&in_half rise=1 targ v(out) val=$&out_half rise=1
meas tran fall_s trig v(in) val=$&in_half fall=1 targ v(out) val=$&out_half fall=1
meas tran outb_fall trig v(in) val=$&in_half rise=1 targ v(outb) val=$&out_half fall=1
meas tran outb_rise trig v(in) val=$&in_half fall=1 targ v(outb) val=$&out_half rise=1
meas tran idd_high avg i(vvdd) from=1.9u to=2u
meas tran idd_low avg i(vvdd) from=3.9u to=4u
* outb must flip too: its measures enter the check so that a failure prints nothing
let slowest_b = outb_fall
if outb_rise > slowest_b
  let slowest_b = outb_rise
end
let delay = rise_s
if fall_s > delay
  let delay = fall_s
end
let delay = delay * 1e9
let static = abs(idd_high)
if abs(idd_low) > static
  let static = abs(idd_low)
end
let static = static * 1e9

* OUTPUT AFTER VCCD HAS FALLEN
* The second shifter must have started enabled, or its figure would prove nothing.
meas tran down_start find v(out_down) at=0.9u
meas tran down_peak max v(out_down) from=3u to=4u
let down_started = down_start - out_half
let vccd_fall_out_pct = down_peak / mean(v(vdd)) * 100

if slowest_b > 0
  echo "delay_ns = $&delay"
  echo "static_na = $&static"
end
if down_started > 0
  echo "vccd_fall_out_pct = $&vccd_fall_out_pct"
end
.endc
.end
