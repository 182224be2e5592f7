* Ideal two-pole loop behind the input stage's ports
* Loop gain 100, poles at 796 kHz (100 kOhm, 1 pF on zx and 1 pF of gate) and 159 MHz (100 kOhm, 10 fF)

.subckt stub_pfet d g s b
cgate g s 1p
gforward s d g s 100u
.ends stub_pfet

.subckt input_stage vdd vss inp inm nb pb dnp dnm dpp dpm
xmc stage zx vss vss stub_pfet
rstage stage vss 100k
cstage stage vss 10f
greturn zx vss stage vss 100u
rsense zx vss 100k
csense zx vss 1p
.ends input_stage
