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

The table is from the sign-off run `ci-2026-12-25e` (`bash .ci/run` in a fresh clone of commit
14d35f0 with an empty HOME, 8 cores), whose tables are copied into `runs/signoff.md`; the datasheet
(`doc/datasheet.rst`) lists the same figures with the row descriptions, the model's own figures and
the main curves. Every transistor row is simulated in ngspice with the input core (both pairs, their
tails and the electronic zener) from its Magic extraction and every other block from its schematic
netlist with estimated wire loads (source "extracted core"). The bias and level-shifter rows use
benches that hold no input core (source "schematic"). model_agreement compares the real-number model
with the transistors at each corner, the sequencer rows come from its RTL in Icarus, and the flow
rows from the routed block. The tt column is the typical corner; the worst column is the worst over
the row's own corners and supplies, and a blank tt cell marks a row stated at another corner only.
From model_agreement to thd the rows are the specification's model, logic and stretch rows, and from
ready_margin on they are the project's own.

| Row | Limit | tt | Worst, where | Source | Status |
|---|---|---|---|---|---|
| function_tt | at most 1 % | 0.0311 % | 0.0311 %, tt | extracted core | met |
| function | at most 1 % | 0.0311 % | 0.0864 %, ff_hot | extracted core | met |
| ugf_spread | at most 1.2 | 1.092 | 1.148, ss_hot | extracted core | met |
| gm_ratio | at most 1.2 | 1.107 | 1.156, ss_hot | extracted core | met |
| ugf | at least 40 MHz | 56.74 MHz | 41.73 MHz, ss_hot | extracted core | met |
| phase_margin | at least 55 deg | 68.54 deg | 64.86 deg, ff_cold | extracted core | met |
| dc_gain | at least 66 dB | 74.79 dB | 66.74 dB, ff_hot | extracted core | met |
| settle | at most 500 ns | 398.3 ns | 421.5 ns, ss_hot | extracted core | met |
| pd_current | at most 1 uA |  | 0.00358 uA, ff_hot | extracted core | met |
| supply_current | at most 1.5 mA | 1.379 mA | 1.379 mA, tt | extracted core | met |
| cmfb_phase_margin | at least 45 deg | 53.3 deg | 49.48 deg, ff_cold | extracted core | met |
| zener_phase_margin | at least 45 deg | 71.5 deg | 69.43 deg, ff_hot | extracted core | met |
| bias_startup | at most 150 ns | 95.33 ns | 123.6 ns, ss_cold | schematic | met |
| model_agreement | at most 15 % | 0.1648 % | 4.461 %, ff_hot | model against extracted core | met |
| sequencer_bench | at most 0 | 0 | 0 | RTL in Icarus | met |
| sequencer_reset | at most 0 | 0 | 0 | RTL in Icarus | met |
| flow_routing | at most 0 | 0 | 0 | routed block, OpenROAD | met |
| flow_setup_slack | at least 0 ns | 9.316 ns | 9.316 ns | routed block, OpenROAD | met |
| flow_hold_slack | at least 0 ns | 0.1054 ns | 0.1054 ns | routed block, OpenROAD | met |
| offset_sigma (stretch) | at most 3 mV | 11.46 mV | 11.46 mV, tt, sigma of 30 samples | extracted core | open (stretch) |
| thd (stretch) | at most -60 dBc | -86.83 dBc | -69.13 dBc, ss_cold | extracted core | met |
| ready_margin | at least 0 ns | 72.92 ns | 49.71 ns, ss_hot | extracted core | met |
| shifter_high_vdd | at most 5 ns |  | 2.98 ns, ss_cold vdd=3.6 | schematic | met |
| shifter_static_current | at most 5 nA | 122.8 nA | 164.7 nA, ss_cold vdd=3.6 | schematic | open, pending |
| vccd_fall_disables | at most 10 % | 8.38e-05 % | 0.000487 %, ff_cold vdd=3.0 | schematic | met |
| ramp_ready | at most 0 ns | 0 ns | 0 ns, tt | extracted core | met |
| hold_output_current | at most 1 uA | 3.7e-05 uA | 0.00253 uA, ff_hot | extracted core | met |
| hold_output_impedance | at least 100 kOhm | 6.57e+07 kOhm | 1.75e+06 kOhm, ff_hot | extracted core | met |
| bias_ok_supply | at least 2.5 V | 2.615 V | 2.568 V, ff_cold | schematic | met |
| bias_ok_rises | at least 1.44 V | 1.8 V | 1.6 V, ss_cold | schematic | met |
| vccd_absent_enables | at most 10 % | 0.00869 % | 0.01419 %, ss_cold | extracted core | met |
| vccd_absent_current | at most 1 uA | 0.01529 uA | 0.03696 uA, ff_hot | extracted core | met |
| supply_current_target | at most 1.4 mA | 1.379 mA | 1.379 mA, tt | extracted core | met |
| branch_ratio | at most 1.5 | 1.368 | 1.443, ss_hot | extracted core | met |
| output_cm_error | at most 25 mV | 0.45 mV | 1.78 mV, ss_cold | extracted core | met |
| output_cm_error_low_supply | at most 25 mV |  | 0.72 mV, ff_hot vdd=3.0 | extracted core | met |
| wake_rail_settle | at most 500 ns | 399.2 ns | 422.1 ns, ss_hot source_share=1 | extracted core | met |
| wake_rail_ready_margin | at least 0 ns | 72.02 ns | 49.06 ns, ss_hot source_share=1 | extracted core | met |
| supply_ramp_ready | at most 0 ns |  | 0 ns, ss_cold ramp_time=1e-07 | extracted core | met |
| restart_settle | at most 500 ns | 448 ns | 471.1 ns, ss_hot low_cycles=1 | extracted core | met |
| restart_ready_margin | at least 0 ns | 72.9 ns | 49.71 ns, ss_hot low_cycles=1 | extracted core | met |
| restart_function | at most 1 % | 0.0311 % | 0.08626 %, ff_hot low_cycles=1 | extracted core | met |
| output_cm_error_swing | at most 25 mV | 4.442 mV | 9.039 mV, ff_hot | extracted core | met |
| core_gm_ratio, signoff/core.toml | at most 1.2 | 1.107 | 1.156, ss_hot | extracted core | met |

Only a sign-off run whose last line reads SIGNOFF PASS is signed off. The core's configuration
ends in SIGNOFF PASS. The whole circuit's ends in SIGNOFF OPEN: every row is met at every corner
except the project row shifter_static_current, which three recorded attempts have not met, and the
stretch row offset_sigma, which gates nothing. Both are listed with their best figures and reasons
in `signoff/pending`, which CI prints, with the design-review items that no row gates yet
(headroom_margin, wake_gain_error_mismatch, and the findings of the review of the built
specification and of the revised plan, whose fixes are not built). Two of those findings concern
met rows that their benches judge at some common modes only: supply_current at VDD/2 and
cmfb_phase_margin from 0.6 V to VDD-0.6 V. All four planted faults are caught.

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
order, and with en still high it starts again from the bias step. en has no minimum low time, and
a pulse of one cycle runs the same power-down and restart.

## Set-up and use

The project needs the SKY130 PDK under `PDK_ROOT`, ngspice, xschem, Icarus Verilog, Magic, Netgen,
KLayout, OpenROAD and Yosys with the stock OpenROAD flow under `FLOW_HOME`, and `signoff`, the
sign-off command installed on these machines. The project does not build or change `signoff`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is listed in `signoff/pending`.

Two commands do the whole set-up on a fresh machine:

```
make wake        # main job: netlists and the drawn core, then the whole circuit waking and buffering at tt
bash .ci/run     # installs make, patch, time, pytest and numpy, then runs the test command, make test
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
- `signoff/pending`: every row and design-review item not met yet, with its best figure and reason
- `doc/input_core.rst`: the drawn core, its floorplan and its sign-off
- `doc/sequencer_flow.rst`: the sequencer's flow settings, constraints, slack and area
- `doc/headroom.rst`: operating-point table at the worst corners
- `doc/offset.rst`: offset contributions and why 3 mV is out of reach
- `doc/model.rst`: the real-number model, where each parameter comes from, and its agreement with the transistors
- `runs/`: the recorded sign-off run, CI time, crossings, the review's runs and the wake under mismatch
