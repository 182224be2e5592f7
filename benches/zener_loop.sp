wisgm electronic zener control loop, broken at the control transistor's gate
.include header.spice
.include input_stage_cut.spice
.csparam vddc={vdd}

* SUPPLY AND BIAS STAND-INS
* Ideal 10 uA references into one N unit and one P unit give nb and pb.
vvdd vdd 0 {vdd}
iref_n vdd nb 10u
xunit_n nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
iref_p pb 0 10u
xunit_p pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* INPUTS AT COMMON MODE
* Each input sees its 1 kOhm input and feedback resistors, both returned to the source.
vcm cm 0 0
xrin_p cm inp 0 sky130_fd_pr__res_high_po w=1.41 l=3.14 mult=1 m=1
xrfb_p cm inp 0 sky130_fd_pr__res_high_po w=1.41 l=3.14 mult=1 m=1
xrin_m cm inm 0 sky130_fd_pr__res_high_po w=1.41 l=3.14 mult=1 m=1
xrfb_m cm inm 0 sky130_fd_pr__res_high_po w=1.41 l=3.14 mult=1 m=1

* FOLD NODES
* 1 kOhm stands for a cascode's input resistance, returned to the fold node's DC level.
vfold_top fold_top 0 {vdd-0.5}
vfold_bottom fold_bottom 0 0.5
rfold_np dnp fold_top 1k
rfold_nm dnm fold_top 1k
rfold_pp dpp fold_bottom 1k
rfold_pm dpm fold_bottom 1k

* CELL WITH THE CONTROL GATE CUT FROM ZX
xdut vdd 0 inp inm nb pb dnp dnm dpp dpm zx zgate input_stage_cut

* TIAN PROBE
* vprobe closes the loop for DC. One AC run drives it, the other drives iprobe into zx.
vprobe zgate zx dc 0 ac 0
iprobe 0 zx dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
save zx zgate i(vprobe)

* COMMON MODE AS A FRACTION OF VDD
foreach fraction 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75
  let cm_now = $fraction * vddc
  alter vcm dc = $&cm_now

  * VOLTAGE INJECTION
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 20 100 10g
  let cm = 0 * real(frequency) + cm_now
  let zx_re = real(v(zx))
  let zx_im = imag(v(zx))
  let gate_re = real(v(zgate))
  let gate_im = imag(v(zgate))
  wrdata zener_voltage.dat cm zx_re zx_im gate_re gate_im

  * CURRENT INJECTION
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 20 100 10g
  let cm = 0 * real(frequency) + cm_now
  let probe_re = real(i(vprobe))
  let probe_im = imag(i(vprobe))
  wrdata zener_current.dat cm probe_re probe_im
  destroy all
end
.endc
.end
