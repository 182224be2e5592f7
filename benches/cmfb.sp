cmfb error amplifier, output common mode swept around vocm
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/cmfb.spice
.param vdd=3.3 vccd=1.8
.csparam vddc={vdd}

* SUPPLIES AND REFERENCES
vvdd vdd 0 {vdd}
vown vdd vdd_cmfb 0
vvocm vocm 0 {vdd/2}

* BIAS STAND-IN
inb vdd nb 10u
xnb nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
ipb pb 0 10u
xpb pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* ENABLES
* Both steps fall in the transient only. The dc sweep sees the values at time zero.
vcmfb_en cmfb_en 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
vcmfb_enb cmfb_enb 0 pwl(0 0 2u 0 2.01u {vdd})
vout_en out_en 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0)
vout_enb out_enb 0 pwl(0 0 0.5u 0 0.51u {vdd})

* OUTPUTS THROUGH 1 KOHM
vcm drive 0 {vdd/2}
xdrive_p drive outp 0 sky130_fd_pr__res_high_po w=1.41 l=3.14 mult=1 m=1
xdrive_m drive outm 0 sky130_fd_pr__res_high_po w=1.41 l=3.14 mult=1 m=1

* SUMMING-CIRCUIT STAND-IN
* Two P units and two N units as diodes, with IA and IB read between them and the cell.
xcmp_diode cmp_diode cmp_diode vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
via cmp_diode cmp 0
xcmn_diode cmn_diode cmn_diode 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
vib cmn cmn_diode 0

xdut vdd_cmfb 0 nb pb cmfb_en cmfb_enb out_en out_enb outp outm vocm cmp cmn cmfb

.control
set num_threads=1
let mid = vddc / 2
let low = mid - 0.5
let high = mid + 0.5

* COMMON-MODE SWEEP
dc vcm $&low $&high 5m
let ia = i(via)
let ib = i(vib)
let slope = deriv(ia - ib)
meas dc ia_mid find ia at=$&mid
meas dc ib_mid find ib at=$&mid
meas dc slope_mid find slope at=$&mid
meas dc own_mid find i(vown) at=$&mid
let ia_ua = ia_mid * 1e6
let ib_ua = ib_mid * 1e6
let gm_ms = slope_mid * 1e3
let ia_max_ua = ia[length(ia) - 1] * 1e6
let ib_max_ua = ib[0] * 1e6
let idd_ua = own_mid * 1e6
echo "ia_ua = $&ia_ua"
echo "ib_ua = $&ib_ua"
echo "gm_ms = $&gm_ms"
echo "ia_max_ua = $&ia_max_ua"
echo "ib_max_ua = $&ib_max_ua"
echo "idd_ua = $&idd_ua"

* EDGES OF THE VOCM RANGE
* vocm and the output common mode move together by 0.3 V either way.
foreach shift -0.3 0.3
  let vocm_now = mid + $shift
  let start = vocm_now - 0.05
  let stop = vocm_now + 0.05
  set vocm_now = "$&vocm_now"
  alter vvocm dc = $vocm_now
  dc vcm $&start $&stop 5m
  let ia = i(via)
  let ib = i(vib)
  let slope = deriv(ia - ib)
  meas dc slope_edge find slope at=$vocm_now
  meas dc ia_edge find ia at=$vocm_now
  meas dc ib_edge find ib at=$vocm_now
  let gm_edge_ms = slope_edge * 1e3
  let balance_edge_ua = (ia_edge - ib_edge) * 1e6
  let sum_edge_ua = (ia_edge + ib_edge) * 1e6
  if $shift < 0
    echo "gm_low_ms = $&gm_edge_ms"
    echo "balance_low_ua = $&balance_edge_ua"
    echo "sum_low_ua = $&sum_edge_ua"
  else
    echo "gm_high_ms = $&gm_edge_ms"
    echo "balance_high_ua = $&balance_edge_ua"
    echo "sum_high_ua = $&sum_edge_ua"
  end
end
alter vvocm dc = $&mid

* HOLD, THEN POWER-DOWN
* out_en falls at 0.5 us with the outputs at the bottom of their range, cmfb_en falls at 2 us.
alter vcm dc = 0.2
tran 10n 5u
meas tran ia_hold avg i(via) from=1.5u to=2u
meas tran ib_hold avg i(vib) from=1.5u to=2u
meas tran ia_off avg i(via) from=4.5u to=5u
meas tran ib_off avg i(vib) from=4.5u to=5u
meas tran own_off avg i(vown) from=4.5u to=5u
let hold_error_ua = abs(ia_hold - ib_hold) * 1e6
let off_na = (abs(ia_off) + abs(ib_off)) * 1e9
let idd_off_na = own_off * 1e9
echo "hold_error_ua = $&hold_error_ua"
echo "off_na = $&off_na"
echo "idd_off_na = $&idd_off_na"
.endc
.end
