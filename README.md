# wisgm

wisgm is a fully differential rail-to-rail amplifier for SKY130, built on the g5v0d10v5 devices and
run from 3.0 to 3.6 V over -20 to 85 C. It buffers the laser-monitor and receive-signal-strength
channels of an optical-link transceiver into a sampling ADC, closed at gain one through 1 kOhm
res_high_po resistors with 2 pF on each output. An electronic zener between the tails of its N and
P input pairs holds the sum of their gate-source voltages, and so holds gm and the unity-gain
frequency nearly constant from 0 V to VDD (after Hogervorst, Tero and Huijsing, "Compact CMOS
constant-gm rail-to-rail input stage with gm-control by an electronic zener diode").

```
 en, clk, rst_n (vccd)                          bias_ok (vccd)
        |                                              ^
 wake_sequencer --bias_en/cmfb_en/out_en--> 3 x level_shifter (vccd to vdd)
                                                  |
                              bias ---------------+----------------------------+
                               |  nb, pb                                       |
 inp ---+                      v                                               |
        +--> input_stage --> summing --> output_stage (x2) --+--> outp/outm    |
 inm ---+    (pairs, tails,   (folded     (class AB, Miller)  |                |
              zener)           cascode,                        |                |
                               floating    <-- cmfb <----------+ (res_high_po sense,
                               source)         ^ vocm              error amplifier)
```

## Results

Every figure below is from the schematic netlists in ngspice, in the sign-off run recorded in
`runs/signoff.md` (run name `ci-2026-12-25`, `signoff run signoff/wisgm.toml` in CI). Nothing
is from a model or an extracted layout yet. The tt column is the typical corner; the worst column
is the worst over the row's own corners (every corner unless the row names fewer). Rows that are
not met are listed with their reasons in `signoff/pending`. A blank tt cell marks a row that the
specification or the design review states at another corner only.

| Row | Limit | tt | Worst, corner | Status |
|---|---|---|---|---|
| function_tt, gain error after wake-up | at most 1% | 0.074% | tt only | met |
| function, gain error after wake-up | at most 1% | 0.074% | 2.73%, ff_hot | open |
| settle, enable to 0.5% | at most 500 ns | 403 ns | 419 ns, ss_hot | met |
| gm_ratio, input stage | at most 1.2 | 1.140 | 1.155, ss_cold | met |
| ugf, lowest over common mode | at least 40 MHz | 53.3 MHz | 38.7 MHz, ss_hot | open |
| ugf_spread, max/min over common mode | at most 1.2 | 1.161 | 1.239, ff_hot | open |
| phase_margin, gain-one loop | at least 55 deg | 74.1 deg | 67.9 deg, ff_hot | met |
| dc_gain, 0.2 V to VDD-0.2 V | at least 66 dB | 68.3 dB | 36.5 dB, ff_hot | open |
| pd_current, powered down | at most 1 uA | | 0.0027 uA, ff_hot only | met |
| supply_current, enabled | at most 1.5 mA | 1.463 mA | tt only | met |
| cmfb_phase_margin | at least 45 deg | 49.3 deg | 45.9 deg, ff_cold | met |
| zener_phase_margin | at least 45 deg | 69.1 deg | 68.7 deg, ff_hot | met |
| bias_startup | at most 150 ns | 61 ns | 84 ns, ss_cold | met |
| thd, 1.2 Vpp at 1 MHz (stretch) | at most -60 dBc | -85.4 dBc | -71.9 dBc, ss_cold | met |
| offset_sigma, 30 samples (stretch) | at most 3 mV | 20.4 mV | tt only | open |
| model_agreement | at most 15% | | | not built |
| sequencer_bench, sequencer_reset | 0 failures, 0 unknown outputs | | | not built |
| flow_routing, flow_setup_slack, flow_hold_slack | 0 violations, slack 0 ns or more | | | not built |
| ready_margin (project) | at least 0 ns | 68 ns | 52 ns, ss_hot | met |
| shifter_high_vdd, vccd 1.60 V, vdd 3.6 V (project) | at most 5 ns | | 1.71 ns, ss_cold only | met |
| ramp_ready, slow supply ramp (project) | at most 0 ns | 0 ns | 48.6 ns, ss_hot | open |
| bias_ok_supply, vdd at bias_ok (project) | at least 2.5 V | 2.62 V | 2.57 V, ff_cold | met |
| bias_ok_rises (project) | at least 1.44 V | 1.80 V | 1.60 V, ss_cold | met |
| hold_output_current, out_en low (project) | at most 1 uA | 3.4e-5 uA | 0.0023 uA, ff_hot | met |
| hold_output_impedance, out_en low (project) | at least 100 kOhm | 7.5e7 kOhm | 1.6e6 kOhm, ff_hot | met |

Only a sign-off run whose last line reads SIGNOFF PASS is signed off. The present run ends in
SIGNOFF OPEN: function_tt is met, and every row not met is open in `signoff/pending`.

Since that run the sequencer waits longer for ready after a late bias_ok, and ramp_ready reads 0 ns
at ss_hot and ff_hot (`signoff sim signoff/wisgm.toml ramp --corner ss_hot`, and `--corner ff_hot`).
The project rows wake_rail_settle, wake_rail_ready_margin and supply_ramp_ready were added with
their benches. Their figures, with the steps, zener-margin and common-mode-step benches at every
corner, are in `runs/review_runs.md` (`make review-runs`).

## Blocks

| Block | Source | Content |
|---|---|---|
| bias | `xschem/bias.sch` | Constant-gm reference with a res_high_po resistor, start-up, power-down, gate lines nb and pb, and bias_ok |
| level_shifter | `xschem/level_shifter.sch` | vccd to vdd enable shifter with a cross-coupled load, three instances |
| input_stage | `xschem/input_stage.sch` | N and P pairs, their tails, the electronic zener and its clamp |
| summing | `xschem/summing.sch` | Folded-cascode summing circuit, floating current source, CMFB-controlled fold sources |
| output_stage | `xschem/output_stage.sch` | Class-AB output pair, floating class-AB control, Miller capacitors, out_en pull-offs |
| cmfb | `xschem/cmfb.sch` | res_high_po common-mode sense and the error amplifier driving the fold sources |
| wisgm | `spice/wisgm.spice` | Top level, hand-written SPICE |
| wake_sequencer | `rtl/wake_sequencer.sv` | Releases bias, then CMFB, then the outputs, and raises ready |

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vccd | supply | 1.60 to 1.95 V | logic supply of the sequencer and the shifters' inputs |
| vss | ground | 0 V | ground |
| inp, inm | input | 0 V to VDD | amplifier inputs |
| outp, outm | output | 0.2 V to VDD-0.2 V | differential outputs |
| vocm | input | VDD/2 nominal | output common-mode reference |
| bias_en, cmfb_en, out_en | input | vccd | enables from the sequencer, active high |
| bias_ok | output | vccd | bias current and the zener stack's replica established |

The sequencer (`en`, `clk` at 50 MHz, `rst_n`, `ready`) releases bias_en, waits for bias_ok and at
least 9 cycles, releases cmfb_en, then out_en 4 cycles later, and raises ready 8 cycles after out_en.
When bias_ok comes more than 16 cycles after bias_en, as on a supply ramp with en high, ready waits
20 cycles after out_en, because the amplifier then runs near the bias_ok trip, below 3.0 V, and
settles more slowly.

## Set-up and use

The project needs the SKY130 PDK under `PDK_ROOT`, ngspice, xschem, Icarus Verilog and `signoff`,
the sign-off command installed on these machines. The project does not build or change `signoff`.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is listed in `signoff/pending`.

Two commands do the whole set-up on a fresh machine:

```
make wake        # main job: netlists, then the whole circuit waking and buffering at tt
bash .ci/run     # installs make, patch and pytest, then runs the test command, make test
```

`make test` runs the tests of the measurement code and then `signoff run signoff/wisgm.toml`.
`make sim BENCH=gm CORNER=ss_cold` runs one bench at one corner. `make review-runs` runs the
design review's own runs at their corners and writes `runs/review_runs.md`.

## Documents

- `doc/design_review.rst`: the plan's review findings and what covers each
- `doc/failures.rst`: design failures met on the way, with cause and fix
- `signoff/pending`: every row not met yet and every part not built yet
- `runs/`: the recorded sign-off run, CI time, crossings and the review's runs
