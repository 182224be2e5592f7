wisgm bias start-up after bias_en and after a supply ramp, with the amplifier's line loads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/level_shifter.spice
.include ../build/netlist/bias.spice

* LINE LOADS
* Every nb and pb gate of the amplifier at its own size, padded to 64 units a line for the CMFB and
* wire. The input tails and one fold source of each kind carry the measured currents.
.subckt line_loads nb pb dn dp tail_n tail_p fold_n fold_p vdd vss
xtail_n tail_n nb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0.004531 nrs=0.004531 sa=0 sb=0 sd=0
xfold_n fold_n nb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=56 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64 nrd=0.005179 nrs=0.005179 sa=0 sb=0 sd=0
xrest_n dn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=136 nf=34 ad=19.72 as=20.88 pd=145.86 ps=154.44 nrd=0.002132 nrs=0.002132 sa=0 sb=0 sd=0
xtail_p tail_p pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=160 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0.001812 nrs=0.001812 sa=0 sb=0 sd=0
xfold_p fold_p pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=140 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64 nrd=0.002071 nrs=0.002071 sa=0 sb=0 sd=0
xrest_p dp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=340 nf=34 ad=49.3 as=52.2 pd=349.86 ps=370.44 nrd=0.000853 nrs=0.000853 sa=0 sb=0 sd=0
cwire_n nb vss 100f
cwire_p pb vss 100f
.ends line_loads

* ENABLE CASE
* vdd is up; bias_en rises at 50 ns on the vccd side of a kit buffer and goes through its shifter.
vvdd_e vdd_e 0 {vdd}
vvccd vccd 0 {vccd}
vin_e bias_in_e 0 pwl(0 0 50n 0 50.2n {vccd})
xbuf_e bias_in_e 0 0 vccd vccd bias_en_e sky130_fd_sc_hd__buf_2
xshift_e vccd vdd_e 0 bias_en_e en_e enb_e level_shifter
xbias_e vdd_e vccd 0 en_e enb_e nb_e pb_e ok_e bias
xload_e nb_e pb_e dn_e dp_e tn_e tp_e fn_e fp_e vdd_e 0 line_loads
vdn_e dn_e 0 1.0
vdp_e vdd_e dp_e 1.0
vetn tn_e 0 1.0
vefn fn_e 0 1.0
vetp vdd_e tp_e 1.0
vefp vdd_e fp_e 1.0
cok_e ok_e 0 5f

* SUPPLY RAMP CASE
* bias_en is held high while vdd ramps from 0 to its final value in 100 ns, from 50 ns.
vvdd_r vdd_r 0 pwl(0 0 50n 0 150n {vdd})
xbuf_r vccd 0 0 vccd vccd bias_en_r sky130_fd_sc_hd__buf_2
xshift_r vccd vdd_r 0 bias_en_r en_r enb_r level_shifter
xbias_r vdd_r vccd 0 en_r enb_r nb_r pb_r ok_r bias
xload_r nb_r pb_r dn_r dp_r tn_r tp_r fn_r fp_r vdd_r 0 line_loads
vdn_r dn_r 0 1.0
vdp_r vdd_r dp_r 1.0
vrtn tn_r 0 1.0
vrfn fn_r 0 1.0
vrtp vdd_r tp_r 1.0
vrfp vdd_r fp_r 1.0
cok_r ok_r 0 5f

.control
set num_threads=1
save vccd vdd_e bias_en_e vdd_r ok_e i(vetn) i(vefn) i(vetp) i(vefp) i(vrtn) i(vrfn) i(vrtp) i(vrfp)
tran 0.1n 500n

* START OF EACH CASE
let logic_half = mean(v(vccd)) / 2
let supply_end = 0.99 * mean(v(vdd_e))
meas tran t_enable when v(bias_en_e)=$&logic_half rise=1
meas tran t_supply when v(vdd_r)=$&supply_end rise=1
meas tran t_ok when v(ok_e)=$&logic_half rise=1

* SETTLING OF EVERY MEASURED CURRENT TO 5%
* A record that ends outside the band prints no figure, so the row fails. Each measure is cleared
* first because a failed meas would leave the previous current's value in place.
let settled = 1
let worst = 0 * vector(2)
let start = 0 * vector(2)
let start[0] = t_enable
let start[1] = t_supply
let index = 0
foreach case e r
  foreach device tn fn tp fp
    let current = -i(v$case$device)
    unlet final
    unlet t_in
    meas tran final avg current from=450n to=500n
    let error = abs(current / final - 1)
    if error[length(error) - 1] > 0.05
      echo "$device $case ends outside the 5% band"
      let settled = 0
    end
    meas tran t_in when error=0.05 fall=last
    let delay = t_in - start[index]
    if delay > worst[index]
      let worst[index] = delay
    end
  end
  let index = index + 1
end

let enable_settle_ns = worst[0] * 1e9
let ramp_settle_ns = worst[1] * 1e9
let settle_ns = enable_settle_ns
if ramp_settle_ns > settle_ns
  let settle_ns = ramp_settle_ns
end
let ok_delay_ns = (t_ok - t_enable) * 1e9
if settled
  echo "settle_ns = $&settle_ns"
  echo "enable_settle_ns = $&enable_settle_ns"
  echo "ramp_settle_ns = $&ramp_settle_ns"
  echo "ok_delay_ns = $&ok_delay_ns"
end
.endc
.end
