# CI time

Run `ci-2026-12-25`: `bash .ci/run` in a fresh clone of commit dea0d6b with an empty HOME, on a
machine with 8 cores, on 2026-12-25.

| Part | Wall time | CPU time |
|---|---|---|
| Whole run, set-up, netlists, unit tests and `signoff run signoff/wisgm.toml` | 3 min 30 s | 21 min 6 s user |
| Spec group of the sign-off (every bench at its corners) | 3 min 18 s | |

A second run, `ci-2026-12-25b`, on commit 61fcbf0 after the measurement code's row parser was
shared, took 3 min 19 s (19 min 54 s user), ended in SIGNOFF OPEN with the same 15 of 26 rows met,
and wrote the same table to the last digit.

The plan's budget is about 130 CPU-minutes and 20 minutes on 8 cores with the model bench, the
drawn core's configuration and four faults, none of which is built yet. The slow supply ramp
(`ramp`) is the longest single run, 86 s at tt.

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
