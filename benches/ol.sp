wisgm open loop across input common mode
.include $ROOT/spice/wisgm.spice
.include $ROOT/benches/common/fixtures.spice
.csparam vddc={vdd}

* SUPPLIES
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
vocm vocm 0 {vdd/2}

* AMPLIFIER, ENABLED, WITH ITS OPEN-LOOP LOAD
xdrivers vccd vccd vccd bias_en cmfb_en out_en vccd 0 enable_drivers
xdut vdd vccd 0 inp inm outp outm vocm bias_en cmfb_en out_en bias_ok wisgm
xload outp outm vocm 0 open_loop_load

* INPUT WITH A SLOW DIFFERENTIAL SERVO
* The servo holds the differential output near zero at DC and is gone above 1 Hz.
vcm cm 0 0
vacp acp cm dc 0 ac 0.5
vacm acm cm dc 0 ac 0.5 180
eservo servo_raw 0 outp outm -1000
rservo servo_raw servo 1g
cservo servo 0 1
esp srcp acp servo 0 0.5
esm srcm acm servo 0 -0.5
xrsp srcp inp 0 sky130_fd_pr__res_high_po w=1.41 l=3.14 mult=1 m=1
xrsm srcm inm 0 sky130_fd_pr__res_high_po w=1.41 l=3.14 mult=1 m=1

* OPERATING POINT
* Without a starting point for the outputs the operating point can settle on a railed state.
.nodeset v(outp)={vdd/2} v(outm)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
* COMMON-MODE POINTS
* 0, 0.1 and 0.2 V, fifteen steps to vdd-0.2 V, then vdd-0.1 V and vdd. The points are taken from
* mid-supply down, then up, and each operating point starts from the last one: the input common
* mode is walked in steps of at most 50 mV, since a cold start can land on railed outputs.
let top = vddc
let mid = top / 2
let stride = 0.05
let cms = vector(20) * 0
let cms[1] = 0.1
let cms[2] = 0.2
let step = 3
while step < 17
  let cms[$&step] = 0.2 + (step - 2) * (top - 0.4) / 15
  let step = step + 1
end
let cms[17] = top - 0.2
let cms[18] = top - 0.1
let cms[19] = top
let targets = vector(20) * 0
let slot = 0
let step = 9
while step >= 0
  let targets[$&slot] = cms[$&step]
  let slot = slot + 1
  let step = step - 1
end
let step = 10
while step < 20
  let targets[$&slot] = cms[$&step]
  let slot = slot + 1
  let step = step + 1
end
let here = mid
let point = 0
while point < 20
  let target = targets[$&point]
  let moving = 1
  while moving > 0
    if target > here + stride
      let here = here + stride
    else
      if target < here - stride
        let here = here - stride
      else
        let here = target
        let moving = 0
      end
    end
    alter vcm dc = $&here
    op
    destroy all
  end
  ac dec 10 10 3e9
  let cm = real(frequency) * 0 + target
  let hre = real(v(outp) - v(outm))
  let him = imag(v(outp) - v(outm))
  wrdata ol.dat cm hre him
  destroy all
  let point = point + 1
end
.endc
.end
