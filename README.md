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
                               source)         ^ vocm              DDA, fast pair)
```

## Results

The table is from the sign-off run `ci-2026-12-25c` (`bash .ci/run` in a fresh clone of commit
68ecb2a with an empty HOME, 8 cores), whose tables are copied into `runs/signoff.md`. Every row
of `signoff/wisgm.toml` is simulated in ngspice with the input core (both pairs, their tails and
the electronic zener) from its Magic extraction, and with every other block from its schematic
netlist with estimated wire loads. The bias and level-shifter rows use benches that hold no input
core, so they come from the schematic alone. The core's own configuration, `signoff/core.toml`,
adds DRC, LVS, the gm row on the extracted core and the core's two planted faults. No figure here
comes from a model yet. The tt column is the typical corner; the worst column is the worst over
the row's own corners and supplies. A blank tt cell marks a row stated at another corner only.

| Row | Limit | tt | Worst, where | Netlist | Status |
|---|---|---|---|---|---|
| function_tt, gain error after wake-up | at most 1% | 0.031% | 0.031%, tt | extracted core | met |
| function, gain error after wake-up | at most 1% | 0.031% | 0.086%, ff_hot | extracted core | met |
| settle, enable to 0.5% | at most 500 ns | 398 ns | 421 ns, ss_hot | extracted core | met |
| gm_ratio, input stage | at most 1.2 | 1.107 | 1.156, ss_hot | extracted core | met |
| ugf, lowest over common mode | at least 40 MHz | 56.7 MHz | 41.7 MHz, ss_hot | extracted core | met |
| ugf_spread, max/min over common mode | at most 1.2 | 1.092 | 1.148, ss_hot | extracted core | met |
| phase_margin, gain-one loop | at least 55 deg | 68.5 deg | 64.9 deg, ff_cold | extracted core | met |
| dc_gain, 0.2 V to VDD-0.2 V | at least 66 dB | 74.8 dB | 66.7 dB, ff_hot | extracted core | met |
| pd_current, powered down | at most 1 uA |  | 0.0036 uA, ff_hot | extracted core | met |
| supply_current, enabled | at most 1.5 mA | 1.379 mA | 1.379 mA, tt | extracted core | met |
| cmfb_phase_margin | at least 45 deg | 53.3 deg | 49.5 deg, ff_cold | extracted core | met |
| zener_phase_margin | at least 45 deg | 71.5 deg | 69.4 deg, ff_hot | extracted core | met |
| bias_startup | at most 150 ns | 95 ns | 124 ns, ss_cold | schematic | met |
| thd, 1.2 Vpp at 1 MHz (stretch) | at most -60 dBc | -86.8 dBc | -69.1 dBc, ss_cold | extracted core | met |
| offset_sigma, 30 samples (stretch) | at most 3 mV | 11.46 mV | 11.46 mV, tt, 30 samples | extracted core | open (stretch) |
| ready_margin (project) | at least 0 ns | 73 ns | 50 ns, ss_hot | extracted core | met |
| shifter_high_vdd, vccd 1.60 V, vdd 3.6 V (project) | at most 5 ns |  | 2.98 ns, ss_cold vdd=3.6 | schematic | met |
| shifter_static_current, vdd 3.6 V (project) | at most 5 nA | 123 nA | 165 nA, ss_cold vdd=3.6 | schematic | open |
| ramp_ready, slow supply ramp (project) | at most 0 ns | 0 ns | 0 ns, tt | extracted core | met |
| hold_output_current, out_en low (project) | at most 1 uA | 0.0000 uA | 0.0025 uA, ff_hot | extracted core | met |
| hold_output_impedance, out_en low (project) | at least 100 kOhm | 6.6e+07 kOhm | 1.8e+06 kOhm, ff_hot | extracted core | met |
| bias_ok_supply, vdd at bias_ok (project) | at least 2.5 V | 2.62 V | 2.57 V, ff_cold | schematic | met |
| bias_ok_rises (project) | at least 1.44 V | 1.80 V | 1.60 V, ss_cold | schematic | met |
| vccd_absent_enables (project) | at most 10% of vdd | 0.009% | 0.014%, ss_cold | extracted core | met |
| vccd_absent_current (project) | at most 1 uA | 0.015 uA | 0.037 uA, ff_hot | extracted core | met |
| supply_current_target (project) | at most 1.40 mA | 1.379 mA | 1.379 mA, tt | extracted core | met |
| branch_ratio (project) | at most 1.5 | 1.368 | 1.443, ss_hot | extracted core | met |
| output_cm_error, Vicm 0 V to VDD (project) | at most 25 mV | 0.45 mV | 1.78 mV, ss_cold | extracted core | met |
| output_cm_error_low_supply, ff_hot 3.0 V (project) | at most 25 mV |  | 0.72 mV, ff_hot vdd=3.0 | extracted core | met |
| output_cm_error_swing, full swing 1 MHz (project) | at most 25 mV | 4.4 mV | 9.0 mV, ff_hot | extracted core | met |
| wake_rail_settle, source CM 0 V and VDD (project) | at most 500 ns | 356 ns | 422 ns, ss_hot source 1 | extracted core | met |
| wake_rail_ready_margin (project) | at least 0 ns | 115 ns | 49 ns, ss_hot source 1 | extracted core | met |
| supply_ramp_ready, 100 ns and 10 us ramps (project) | at most 0 ns |  | 0 ns, ss_cold 100 ns ramp | extracted core | met |
| core_gm_ratio, signoff/core.toml | at most 1.2 | 1.107 | 1.156, ss_hot | extracted core | met |
| model_agreement | | | | | not built |
| sequencer_bench | | | | | not built |
| sequencer_reset | | | | | not built |
| flow_routing, after detailed routing | at most 0 | | 0, slow and fast | routed sequencer | met in `make flow`, after the recorded run |
| flow_setup_slack, 5% derate | at least 0 ns | | 9.336 ns, slow | routed sequencer | met in `make flow`, after the recorded run |
| flow_hold_slack, 5% derate | at least 0 ns | | 0.105 ns, fast | routed sequencer | met in `make flow`, after the recorded run |

Only a sign-off run whose last line reads SIGNOFF PASS is signed off. The core's configuration
ends in SIGNOFF PASS. The whole circuit's ends in SIGNOFF OPEN: every row that is built is met at
every corner except the project row shifter_static_current and the stretch row offset_sigma,
which gates nothing, and every open row, with the parts
not built yet (model and sequencer bench), is listed with its figure and reason in
`signoff/pending`, which CI prints.

## Blocks

| Block | Source | Content |
|---|---|---|
| bias | `xschem/bias.sch` | Constant-gm reference with a res_high_po resistor, start-up, power-down, gate lines nb and pb, and bias_ok |
| level_shifter | `xschem/level_shifter.sch` | vccd to vdd enable shifter with a cross-coupled load, three instances |
| input_stage | `xschem/input_stage.sch`, drawn by `layout/input_core.tcl` | N and P pairs, their tails, the electronic zener and its clamp; common-centroid layout in Magic |
| summing | `xschem/summing.sch` | Folded-cascode summing circuit, floating current source, CMFB-controlled fold units, cascode gate boost at release |
| output_stage | `xschem/output_stage.sch` | Class-AB output pair, floating class-AB control, Miller capacitors, out_en pull-offs |
| cmfb | `xschem/cmfb.sch` | res_high_po sense and attenuators, a two-stage differential-difference amplifier against vocm, and a degenerated pair driving the CMFB-controlled fold units |
| wisgm | `spice/wisgm.spice` | Top level, hand-written SPICE |
| wake_sequencer | `rtl/wake_sequencer.sv` | Releases bias, then CMFB, then the outputs, and raises ready; placed and routed by `flow/` |
| wisgm_model | `model/wisgm_model.sv`, parameters by `model/extract.py` | Real-number model of the amplifier in its gain-one network, for Icarus |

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
settles more slowly. When en falls, out_en, cmfb_en and bias_en drop on successive cycles and ready
clears with out_en. A fall of bias_ok at any step returns the sequencer to power-down in the same
order, and with en still high it starts again from the bias step.

## Set-up and use

The project needs the SKY130 PDK under `PDK_ROOT`, ngspice, xschem, Icarus Verilog, Magic, Netgen,
KLayout, OpenROAD and Yosys with the stock OpenROAD flow under `FLOW_HOME`, and `signoff`, the
sign-off command installed on these machines. The project does not build or change `signoff`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is listed in `signoff/pending`.

Two commands do the whole set-up on a fresh machine:

```
make wake        # main job: netlists and the drawn core, then the whole circuit waking and buffering at tt
bash .ci/run     # installs make, patch, time and pytest, then runs the test command, make test
```

`make test` runs the tests of the measurement code, then `signoff run signoff/core.toml` and
`signoff run signoff/wisgm.toml`. `make sim BENCH=gm CORNER=ss_cold` runs one bench at one corner.
The xschem sources of summing, output_stage and cmfb are typed out by `xschem/leaf_cells.py` from
its device lists. Outside CI:

| Target | Record |
|---|---|
| `make crossings` | `runs/crossings.md`, each block's shortest bench at the crossings of the ranges |
| `make review-runs` | `runs/review_runs.md`, the design review's own runs at their corners |
| `make headroom` | `doc/headroom.rst`, vds minus vdsat of every signal-path device |
| `make offset-contributions` | contribution of each matched group to the offset, for `doc/offset.rst` |
| `make layout-image` | `doc/input_stage.png`, the drawn core |
| `make flow` | the sequencer through the stock OpenROAD flow into `build/flow`, with its three figures |
| `make flow-image` | `doc/sequencer_layout.png`, the routed sequencer |
| `make datasheet RUN=name` | `doc/datasheet.rst` figure table and `doc/plots/`, from the sign-off run left in `build/signoff`; needs matplotlib (`python3 -m pip install matplotlib==3.9.2`) |

## Documents

- `doc/datasheet.rst`: every figure with its limit, source and run, with the main curves
- `doc/design_review.rst`: the plan's review findings, the planted faults, and what covers each
- `doc/failures.rst`: design failures met on the way, with cause and fix
- `signoff/pending`: every row not met yet and every part not built yet
- `doc/input_core.rst`: the drawn core, its floorplan and its sign-off
- `doc/sequencer_flow.rst`: the sequencer's flow settings, constraints, slack and area
- `doc/headroom.rst`: operating-point table at the worst corners
- `doc/offset.rst`: offset contributions and why 3 mV is out of reach
- `doc/model.rst`: the real-number model, where each parameter comes from, and its agreement with the transistors
- `runs/`: the recorded sign-off run, CI time, crossings, the review's runs and the wake under mismatch
