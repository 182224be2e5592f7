# Sign-off run ci-2026-12-25

Run `ci-2026-12-25`: `bash .ci/run` in a fresh clone of commit dea0d6b with an empty HOME, on 2026-12-25, 8 cores. The table below is the file `build/signoff/wisgm/spec/table.md` that `signoff run signoff/wisgm.toml` wrote in that run, copied unchanged. Every figure is from the schematic netlists. The run ended in SIGNOFF OPEN with 15 of 26 rows met; the rest are open in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop differential gain error after wake-up, whole circuit, typical corner | at most 1 | 0.074221 | % | tt | 0.074221 | 0.074221 | met on the schematic |
| closed-loop differential gain error after wake-up, whole circuit, every corner | at most 1 | 2.7273 | % | ff_hot | 0.040581 | 2.7273 | missed on the schematic |
| unity-gain frequency max/min over input common mode 0 V to VDD, open loop | at most 1.2 | 1.2393 |  | ff_hot | 1.1389 | 1.2393 | missed on the schematic |
| input-stage gm max/min over input common mode 0 V to VDD | at most 1.2 | 1.1548 |  | ss_cold | 1.1297 | 1.1548 | met on the schematic |
| open-loop unity-gain frequency, lowest over input common mode 0 V to VDD | at least 40 | 38.657 | MHz | ss_hot | 38.657 | 73.163 | missed on the schematic |
| phase margin of the gain-one loop, worst input common mode | at least 55 | 67.942 | deg | ff_hot | 67.942 | 75.541 | met on the schematic |
| open-loop differential DC gain, lowest over input common mode 0.2 V to VDD-0.2 V | at least 66 | 36.471 | dB | ff_hot | 36.471 | 73.696 | missed on the schematic |
| enable to differential output within 0.5% of final, 0.5 V differential input, sequencer running | at most 500 | 419.42 | ns | ss_hot | 353.45 | 419.42 | met on the schematic |
| supply current powered down | at most 1 | 0.0026676 | uA | ff_hot | 0.0026676 | 0.0026676 | met on the schematic |
| supply current enabled, from a transient | at most 1.5 | 1.4627 | mA | tt | 1.4627 | 1.4627 | met on the schematic |
| phase margin of the common-mode feedback loop, worst input common mode | at least 45 | 45.911 | deg | ff_cold | 45.911 | 54.874 | met on the schematic |
| phase margin of the electronic zener's control loop | at least 45 | 68.723 | deg | ff_hot | 68.723 | 73.021 | met on the schematic |
| bias current within 5% of final after enable or supply ramp, worst case | at most 150 | 84.156 | ns | ss_cold | 48.635 | 84.156 | met on the schematic |
| settling time to 0.5% of the 0.5 V differential step, model against transistors | at most 15 |  | % |  |  |  | not measured |
| self-checking sequencer bench around the amplifier model, Icarus | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| violations after routing, OpenROAD flow on sky130_fd_sc_hd | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| input offset sigma, untrimmed, fixed-seed mismatch | at most 3 | 20.421 | mV | tt, sigma of 30 samples | 20.421 | 20.421 | missed on the schematic (stretch) |
| total harmonic distortion, 1.2 Vpp differential at 1 MHz, closed loop | at most -60 | -71.949 | dBc | ss_cold | -87.348 | -71.949 | met on the schematic (stretch) |
| ready rises after the differential output has settled to 0.5% | at least 0 | 51.766 | ns | ss_hot | 51.766 | 117.74 | met on the schematic |
| enable level shifter, both edges, vccd 1.60 V with vdd raised to 3.6 V, slow and cold | at most 5 | 1.7063 | ns | ss_cold vdd=3.6 | 1.7063 | 1.7063 | met on the schematic |
| time with ready high while the differential output is outside 0.5% of final, slow supply ramp with en high | at most 0 | 48.645 | ns | ss_hot | 0 | 48.645 | missed on the schematic |
| output current with bias and CMFB on and out_en low, before and after a 0.2 V source step | at most 1 | 0.0023233 | uA | ff_hot | 1.995e-06 | 0.0023233 | met on the schematic |
| output impedance with bias and CMFB on and out_en low | at least 100 | 1.6157e+06 | kOhm | ff_hot | 1.6157e+06 | 2.4408e+08 | met on the schematic |
| vdd at which bias_ok first rises, supply ramped at 3 V/ms with bias_en high; the zener stack holds about 2.3 V of thresholds and its tail a saturation voltage more | at least 2.5 | 2.569 | V | ff_cold | 2.569 | 2.6873 | met on the schematic |
| bias_ok at the end of the same ramp, 0.9 of the lowest vccd | at least 1.44 | 1.6 | V | ss_cold | 1.6 | 1.95 | met on the schematic |
