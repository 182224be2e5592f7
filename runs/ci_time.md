# CI time

Run `ci-2026-12-25d`: `bash .ci/run` in a fresh clone of commit e47df4c with an empty HOME, on a
machine with 8 cores, on 2026-12-25. It builds the netlists and the drawn core, runs the tests of
the measurement code, then `signoff run signoff/core.toml` and `signoff run signoff/wisgm.toml`,
now with the model, sequencer and flow benches and the Miller and sequencer faults. The wall time
is the whole command's; the parts are the times that signoff printed for each check. CPU time was
not measured in this run.

| Part | Wall time |
|---|---|
| Whole run | 11 min 36 s |
| Core configuration: extraction, DRC, LVS and the core_gm bench (47 s of spec) | about 1 min |
| Core configuration: its two planted faults, each rebuilt and rerun | 94 s |
| Whole circuit's spec group (every bench at its corners, extracted core, model, seq and flow) | 6 min 50 s |
| Whole circuit's two planted faults (loop at five corners, seq once) | 126 s |

The limit in the plan is 20 minutes on 8 cores. The run before the model, sequencer and flow
benches, `ci-2026-12-25c` on commit 68ecb2a, took 7 min 58 s (46 min 36 s of user CPU time).

## Benches added with the model, sequencer and flow

One run at a time on the same machine, 2026-12-25, `signoff sim signoff/wisgm.toml BENCH --corner C
-j 1`, user time of the whole command.

| Bench | CPU time | Corners in the sign-off |
|---|---|---|
| model | 37 s at ff_hot | every corner |
| seq | 50 s | once, at tt |
| flow (`make flow`, two threads) | 76 s, 71 s of wall time | once |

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
