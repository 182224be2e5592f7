# Wake under mismatch

Run `mismatch_wake`: `signoff sim signoff/wisgm.toml wake --corner tt --samples 30 --out build/mc_wake -j 2`
at commit 6eee091 on 2026-12-25, with the input core extracted and every other block schematic. The
samples use signoff's fixed seeds, as the offset row does. The whole circuit wakes from
power-down with the sequencer running and buffers the 0.5 V differential input at gain one.

| Figure | Nominal | Worst of 30 | Mean | Sigma | Limit |
|---|---|---|---|---|---|
| settle_ns, en to 0.5% of final | 398.3 | 436.3 (sample 15) | 398.9 | 24.1 | at most 500 |
| ready_margin_ns | 72.9 | 34.9 (sample 15) | 72.3 | 24.1 | at least 0 |
| gain_error_pct | 0.031 | 7.82 (sample 19) | 3.71 | 2.32 | at most 1 |

Settling and the ready margin hold in every sample. The gain error exceeds 1% in 27 of the 30
samples. It is the untrimmed input offset seen at the output: the gain-one loop has a noise gain of
two, so the offset row's 11.46 mV sigma (the same device list and seeds, in the sign-off run
`ci-2026-12-25c`) puts about 23 mV sigma on the 0.5 V output, 4.6%. The bench reports the
magnitude, whose mean is about 0.8 of that sigma, 3.7%, as measured. The function row is judged at the
nominal circuit, where it reads 0.031%. Meeting 1% in every sample would take an offset near 1 mV
sigma, below the specification's own 3 mV stretch row, so the gain error under mismatch follows the
offset work and the offset trim that the specification leaves to later work.

| Sample | settle_ns | gain_error_pct | ready_margin_ns |
|---|---|---|---|
| 1 | 400.0 | 2.88 | 71.2 |
| 2 | 433.9 | 6.22 | 37.2 |
| 3 | 401.0 | 2.19 | 70.2 |
| 4 | 398.6 | 3.18 | 72.6 |
| 5 | 398.9 | 3.98 | 72.2 |
| 6 | 396.3 | 1.49 | 74.9 |
| 7 | 347.0 | 0.37 | 124.2 |
| 8 | 417.7 | 7.15 | 53.5 |
| 9 | 345.3 | 2.89 | 125.9 |
| 10 | 405.5 | 3.83 | 65.7 |
| 11 | 399.1 | 2.96 | 72.1 |
| 12 | 396.3 | 7.24 | 74.9 |
| 13 | 398.9 | 1.97 | 72.3 |
| 14 | 398.2 | 0.95 | 73.0 |
| 15 | 436.3 | 6.33 | 34.9 |
| 16 | 423.4 | 0.35 | 47.8 |
| 17 | 344.4 | 2.12 | 126.7 |
| 18 | 400.5 | 1.50 | 70.6 |
| 19 | 415.1 | 7.82 | 56.1 |
| 20 | 394.8 | 7.28 | 76.4 |
| 21 | 411.8 | 7.68 | 59.4 |
| 22 | 416.3 | 4.62 | 54.8 |
| 23 | 396.2 | 5.23 | 75.0 |
| 24 | 420.8 | 4.63 | 50.4 |
| 25 | 399.3 | 1.13 | 71.9 |
| 26 | 398.6 | 1.50 | 72.6 |
| 27 | 426.9 | 1.33 | 44.3 |
| 28 | 401.0 | 4.32 | 70.2 |
| 29 | 397.9 | 3.06 | 73.3 |
| 30 | 347.9 | 5.03 | 123.3 |
