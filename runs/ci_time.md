# CI time

Run `ci-2026-12-25e`: `bash .ci/run` in a fresh clone of commit 14d35f0 with an empty HOME, on a
machine with 8 cores, on 2026-12-25. It builds the netlists and the drawn core, runs the tests of
the measurement code, then `signoff run signoff/core.toml` and `signoff run signoff/wisgm.toml`,
now with the restart bench `wake_restart` (15 runs) and the sequencer bench's restart cases. The
wall time is the whole command's; the parts are the times that signoff printed for each check. CPU
time was not measured in this run.

| Part | Wall time |
|---|---|
| Whole run | 15 min 26 s |
| Core configuration: extraction, DRC, LVS and the core_gm bench (72 s of spec) | about 1.5 min |
| Core configuration: its two planted faults, each rebuilt and rerun | 102 s |
| Whole circuit's spec group (every bench at its corners, extracted core, model, seq and flow) | 9 min 36 s |
| Whole circuit's two planted faults (loop at five corners, seq once) | 146 s |

The limit in the plan is 20 minutes on 8 cores. The run before the restart bench,
`ci-2026-12-25d` on commit e47df4c, took 11 min 36 s, with 6 min 50 s in the whole circuit's spec
group.

## Restart bench

One run alone on the same machine, 2026-12-25, `signoff sim signoff/wisgm.toml wake_restart
--corner tt --at low_cycles=2`, user time of the whole command: 28 s. The sign-off runs it at every
corner with en low for 1, 2 and 3 cycles, 15 runs.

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
