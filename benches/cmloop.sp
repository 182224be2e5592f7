wisgm common-mode loop broken at both outputs, gain-one network
.include $ROOT/benches/common/fixtures.spice
.csparam vddc={vdd}

* SUPPLIES
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
vocm vocm 0 {vdd/2}

* AMPLIFIER WITH ITS OUTPUTS OPENED
* As wisgm, but the output stages drive amp_p and amp_m while the CMFB senses outp and outm.
.subckt wisgm_cm_break vdd vccd vss inp inm outp outm amp_p amp_m vocm bias_en cmfb_en out_en bias_ok
xshift_bias vccd vdd vss bias_en bias_en_hv bias_en_hvb level_shifter
xshift_cmfb vccd vdd vss cmfb_en cmfb_en_hv cmfb_en_hvb level_shifter
xshift_out vccd vdd vss out_en out_en_hv out_en_hvb level_shifter
xbias vdd vccd vss bias_en_hv bias_en_hvb nb pb bias_ok bias
xinput vdd vss inp inm nb pb ftp ftm fbp fbm input_stage
xsumming vdd vss nb pb cmp cmn out_en_hv out_en_hvb ftp ftm fbp fbm gpp gpm gnp gnm summing
xoutp vdd vss nb pb out_en_hv out_en_hvb gpp gnp ftp fbp amp_p output_stage
xoutm vdd vss nb pb out_en_hv out_en_hvb gpm gnm ftm fbm amp_m output_stage
xcmfb vdd vss nb pb cmfb_en_hv cmfb_en_hvb out_en_hv out_en_hvb outp outm vocm cmp cmn cmfb
.ends wisgm_cm_break

* AMPLIFIER IN ITS NETWORK
xdrivers vccd vccd vccd bias_en cmfb_en out_en vccd 0 enable_drivers
xdut vdd vccd 0 inp inm outp outm amp_p amp_m vocm bias_en cmfb_en out_en bias_ok wisgm_cm_break
xnet src src inp inm outp outm 0 gain_one_network
vsrc src 0 0

* LOOP BREAK
* Both outputs are broken together and driven in common mode. The amplifier side keeps
* a replica of the network load (2 pF, and 2 kOhm to the source through a DC block);
* the CMFB sense load is left on the driven side only.
lbreak_p amp_p outp 1g
lbreak_m amp_m outm 1g
cinject_p outp test 1
cinject_m outm test 1
vtest test 0 dc 0 ac 1
creplica_p amp_p 0 2p
creplica_m amp_m 0 2p
xreplica_p1 amp_p replica_p1 0 sky130_fd_pr__res_high_po w=1.41 l=3.14 mult=1 m=1
xreplica_p2 replica_p1 replica_p2 0 sky130_fd_pr__res_high_po w=1.41 l=3.14 mult=1 m=1
cblock_p replica_p2 src 1
xreplica_m1 amp_m replica_m1 0 sky130_fd_pr__res_high_po w=1.41 l=3.14 mult=1 m=1
xreplica_m2 replica_m1 replica_m2 0 sky130_fd_pr__res_high_po w=1.41 l=3.14 mult=1 m=1
cblock_m replica_m2 src 1

* OPERATING POINT
* Without a starting point for the outputs the operating point can settle on a railed state.
.nodeset v(outp)={vdd/2} v(outm)={vdd/2} v(amp_p)={vdd/2} v(amp_m)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
* COMMON-MODE POINTS
* Through both N-P transitions, 0.6 to 1.5 V and vdd-1.5 to vdd-0.6 V, and mid-supply
let top = vddc
let cms = vector(15) * 0
let step = 0
while step < 7
  let upper = step + 7
  let cms[$&step] = 0.6 + step * 0.15
  let cms[$&upper] = top - 1.5 + step * 0.15
  let step = step + 1
end
let cms[14] = top / 2
let vocm_now = top / 2
let point = 0
while point < 15
  let cm_now = cms[$&point]
  let source_now = 2 * cm_now - vocm_now
  alter vsrc dc = $&source_now
  op
  ac dec 10 1k 3e9
  let cm = real(frequency) * 0 + cm_now
  let loop_gain = -(v(amp_p) + v(amp_m)) / (v(outp) + v(outm))
  let tre = real(loop_gain)
  let tim = imag(loop_gain)
  wrdata cmloop.dat cm tre tim
  let point = point + 1
end
.endc
.end
