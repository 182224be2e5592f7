# CI time

Run `ci-2026-12-25c`: `bash .ci/run` in a fresh clone of commit 68ecb2a with an empty HOME, on a
machine with 8 cores, on 2026-12-25. It builds the netlists and the drawn core, runs the tests of
the measurement code, then `signoff run signoff/core.toml` and `signoff run signoff/wisgm.toml`.

| Part | Wall time | CPU time |
|---|---|---|
| Whole run | 7 min 58 s | 46 min 36 s user |
| Core configuration: extraction, DRC, LVS and the core_gm bench (57 s of spec) | about 1 min | |
| Core configuration: its two planted faults, each rebuilt and rerun | 88 s | |
| Whole circuit's spec group (every bench at its corners, extracted core) | 5 min 19 s | |

The earlier run of the same circuit on commit 57664f6 took 7 min 38 s and gave the same figures.
The first cut's run, `ci-2026-12-25` on commit dea0d6b, took 3 min 30 s with the schematic core,
no core configuration and fewer benches. The limit in the plan is 20 minutes on 8 cores; the
model, sequencer and flow benches are not built yet.

## Each bench at one corner

`signoff sim signoff/wisgm.toml BENCH --corner ss_cold`, one ngspice thread a run, four runs at a
time on the same machine, 2026-12-25. CPU time is the user time of the whole command.

| Bench | CPU time | Plan's line |
|---|---|---|
| gm | 23 s | 30 s |
| ol | 22 s | 2 min |
| loop | 62 s | 2 min |
| cmloop | 45 s | 90 s |
| zener | 2 s | 30 s |
| startup | 6 s | 1 min |
| wake | 6 s | 3 min |
| idd, pd | 2 s each | 1 min |
| shifter | 2 s | 30 s |
| offset, 30 samples | 61 s | 15 s a sample |
| thd | 7 s | 2.5 min |
| hold | 2 s | none |
| bias_ramp | 4 s | none |
| ramp | 84 s | none |

## Benches added for the review's runs

`signoff sim signoff/wisgm.toml BENCH --corner ss_cold -j 1`, one run at a time on the same
machine, 2026-12-25, after the sequencer's late-bias_ok count. wake_source_cm holds both source
common modes and supply_ramp both ramps.

| Bench | CPU time | Corners in the sign-off |
|---|---|---|
| steps | 9 s | every corner |
| zener_margin | 41 s | every corner |
| cm_step | 33 s | every corner |
| wake_source_cm | 8 s | every corner |
| supply_ramp | 27 s | ss_cold and ff_hot |
