# CI time

Run `ci-2026-12-25`: `bash .ci/run` in a fresh clone of commit dea0d6b with an empty HOME, on a
machine with 8 cores, on 2026-12-25.

| Part | Wall time | CPU time |
|---|---|---|
| Whole run, set-up, netlists, unit tests and `signoff run signoff/wisgm.toml` | 3 min 30 s | 21 min 6 s user |
| Spec group of the sign-off (every bench at its corners) | 3 min 18 s | |

The plan's budget is about 130 CPU-minutes and 20 minutes on 8 cores with the model bench, the
drawn core's configuration and four faults, none of which is built yet. The slow supply ramp
(`ramp`) is the longest single run, 86 s at tt.
