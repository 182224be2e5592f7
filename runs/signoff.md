# Sign-off run ci-2026-12-25e

Run `ci-2026-12-25e`: `bash .ci/run` in a fresh clone of commit 14d35f0 with an empty HOME, on
2026-12-25, 8 cores, 15 min 26 s. The tables below are the files `build/signoff/core/spec/table.md`
and `build/signoff/wisgm/spec/table.md` that `signoff run signoff/core.toml` and `signoff run
signoff/wisgm.toml` wrote in that run, copied unchanged. In both the input core is simulated from
its Magic extraction; every other block is its schematic netlist with estimated wire loads, and
the status column's words "on the schematic" are the tool's for such a mixed netlist. The model
rows compare the real-number model with that netlist, and the sequencer and flow rows come from
the RTL in Icarus and the routed block.

The core's run ended in SIGNOFF PASS, after DRC, LVS and both of its planted faults. The whole
circuit's run ended in SIGNOFF OPEN: every row is met except the project row
shifter_static_current, listed with its three recorded attempts in `signoff/pending`, and the
stretch row offset_sigma, which gates nothing. Both of its planted faults (the Miller capacitor on
vss, the short ready count) were caught.

## signoff/core.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-stage gm max/min over input common mode 0 V to VDD, extracted core | at most 1.2 | 1.1561 |  | ss_hot | 1.1068 | 1.1561 | met |

## signoff/wisgm.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop differential gain error after wake-up, whole circuit, typical corner | at most 1 | 0.031105 | % | tt | 0.031105 | 0.031105 | met on the schematic |
| closed-loop differential gain error after wake-up, whole circuit, every corner | at most 1 | 0.086405 | % | ff_hot | 0.026783 | 0.086405 | met on the schematic |
| unity-gain frequency max/min over input common mode 0 V to VDD, open loop | at most 1.2 | 1.1483 |  | ss_hot | 1.0833 | 1.1483 | met on the schematic |
| input-stage gm max/min over input common mode 0 V to VDD | at most 1.2 | 1.1561 |  | ss_hot | 1.1068 | 1.1561 | met on the schematic |
| open-loop unity-gain frequency, lowest over input common mode 0 V to VDD | at least 40 | 41.731 | MHz | ss_hot | 41.731 | 76.429 | met on the schematic |
| phase margin of the gain-one loop, worst input common mode | at least 55 | 64.862 | deg | ff_cold | 64.862 | 71.437 | met on the schematic |
| open-loop differential DC gain, lowest over input common mode 0.2 V to VDD-0.2 V | at least 66 | 66.738 | dB | ff_hot | 66.738 | 76.081 | met on the schematic |
| enable to differential output within 0.5% of final, 0.5 V differential input, sequencer running | at most 500 | 421.48 | ns | ss_hot | 378.6 | 421.48 | met on the schematic |
| supply current powered down | at most 1 | 0.0035848 | uA | ff_hot | 0.0035848 | 0.0035848 | met on the schematic |
| supply current enabled, from a transient | at most 1.5 | 1.3793 | mA | tt | 1.3793 | 1.3793 | met on the schematic |
| phase margin of the common-mode feedback loop, worst input common mode | at least 45 | 49.483 | deg | ff_cold | 49.483 | 57.193 | met on the schematic |
| phase margin of the electronic zener's control loop | at least 45 | 69.434 | deg | ff_hot | 69.434 | 75.387 | met |
| bias current within 5% of final after enable or supply ramp, worst case | at most 150 | 123.56 | ns | ss_cold | 68.592 | 123.56 | met on the schematic |
| settling time to 0.5% of the 0.5 V differential step, model against transistors | at most 15 | 4.4613 | % | ff_hot | 0.1025 | 4.4613 | met on the schematic |
| self-checking sequencer bench around the amplifier model, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| violations after routing, OpenROAD flow on sky130_fd_sc_hd | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners, 5% derate | at least 0 | 9.3161 | ns | tt | 9.3161 | 9.3161 | met |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.1054 | ns | tt | 0.1054 | 0.1054 | met |
| input offset sigma, untrimmed, fixed-seed mismatch | at most 3 | 11.46 | mV | tt, sigma of 30 samples | 11.46 | 11.46 | missed on the schematic (stretch) |
| total harmonic distortion, 1.2 Vpp differential at 1 MHz, closed loop | at most -60 | -69.134 | dBc | ss_cold | -92.222 | -69.134 | met on the schematic (stretch) |
| ready rises after the differential output has settled to 0.5% | at least 0 | 49.709 | ns | ss_hot | 49.709 | 92.588 | met on the schematic |
| enable level shifter, both edges, vccd 1.60 V with vdd raised to 3.6 V, slow and cold | at most 5 | 2.9799 | ns | ss_cold vdd=3.6 | 2.9799 | 2.9799 | met on the schematic |
| supply current of one enable level shifter after 2 us enabled and after 2 us disabled at vdd 3.6 V, leakage only, as the design review allows no static current once vccd is up | at most 5 | 164.68 | nA | ss_cold vdd=3.6 | 107.78 | 164.68 | missed on the schematic |
| highest true output of an enable level shifter, as a share of vdd, 1 to 2 us after vccd has ramped from its level to 0 V over 1 us with the input high | at most 10 | 0.00048745 | % | ff_cold vdd=3.0 | 1.7138e-07 | 0.00048745 | met on the schematic |
| differential output within 0.5% of final after en's last rise, en low for 1, 2 and 3 clock cycles after ready, 0.5 V differential | at most 500 | 471.15 | ns | ss_hot low_cycles=1 | 388.31 | 471.15 | met on the schematic |
| ready returns after the differential output has settled to 0.5%, en low for 1, 2 and 3 clock cycles after ready | at least 0 | 49.706 | ns | ss_hot low_cycles=1 | 49.706 | 92.56 | met on the schematic |
| closed-loop differential gain error after en low for 1, 2 and 3 clock cycles after ready | at most 1 | 0.086256 | % | ff_hot low_cycles=1 | 0.026969 | 0.086256 | met on the schematic |
| time with ready high while the differential output is outside 0.5% of final, slow supply ramp with en high | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| output current with bias and CMFB on and out_en low, before and after a 0.2 V source step | at most 1 | 0.0025291 | uA | ff_hot | 2.9017e-06 | 0.0025291 | met on the schematic |
| output impedance with bias and CMFB on and out_en low | at least 100 | 1.7518e+06 | kOhm | ff_hot | 1.7518e+06 | 1.6502e+08 | met on the schematic |
| vdd at which bias_ok first rises, supply ramped at 3 V/ms with bias_en high; the zener stack holds about 2.3 V of thresholds and its tail a saturation voltage more | at least 2.5 | 2.5683 | V | ff_cold | 2.5683 | 2.6858 | met on the schematic |
| bias_ok at the end of the same ramp, 0.9 of the lowest vccd | at least 1.44 | 1.6 | V | ss_cold | 1.6 | 1.95 | met on the schematic |
| highest vdd-side enable, as a share of vdd, with vdd up and vccd absent and then ramped, until the sequencer's reset is released | at most 10 | 0.014189 | % | ss_cold | 0.0021321 | 0.014189 | met on the schematic |
| supply current with vdd up and vccd absent, held to the powered-down limit | at most 1 | 0.036957 | uA | ff_hot | 0.006889 | 0.036957 | met on the schematic |
| supply current enabled at tt, held below the specification's limit to leave room for mismatch and the fixes of gain and common mode | at most 1.4 | 1.3793 | mA | tt | 1.3793 | 1.3793 | met on the schematic |
| summing-branch current max/min over input common mode 0 V to VDD, gain-one loop, worst cascode | at most 1.5 | 1.4429 |  | ss_hot | 1.3637 | 1.4429 | met on the schematic |
| output common mode against vocm, worst over input common mode 0 V to VDD, gain-one loop | at most 25 | 1.78 | mV | ss_cold | 0.16 | 1.78 | met on the schematic |
| output common mode against vocm over input common mode 0 V to VDD, gain-one loop, fast and hot at 3.0 V | at most 25 | 0.72 | mV | ff_hot vdd=3.0 | 0.72 | 0.72 | met on the schematic |
| differential output within 0.5% of final after en, 0.5 V differential, source common mode at 0 V and at VDD | at most 500 | 422.13 | ns | ss_hot source_share=1 | 338.64 | 422.13 | met on the schematic |
| ready rises after the differential output has settled to 0.5%, source common mode at 0 V and at VDD | at least 0 | 49.06 | ns | ss_hot source_share=1 | 49.06 | 132.55 | met on the schematic |
| time with ready high while the differential output is outside 0.5% of final, vdd ramped from 0 V in 100 ns and in 10 us with en high | at most 0 | 0 | ns | ss_cold ramp_time=1e-07 | 0 | 0 | met on the schematic |
| output common mode against vocm, worst over three periods of full-swing 1 MHz differential output, gain-one loop | at most 25 | 9.0387 | mV | ff_hot | 3.7822 | 9.0387 | met on the schematic |
