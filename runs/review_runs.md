# Review runs

Written by `tools/review_runs.py` (`make review-runs`) from `signoff sim benches/runs.toml`, with
the input core from its extraction and every other block schematic, on
2026-12-25 at commit 6eee091. Each run's command
is given with its figures.

## Differential steps at three input common modes

The gain-one loop takes 0.5 V differential source steps, up and back, at input common mode VDD/2, 0.5 V and VDD-0.5 V, each held by a servo in the bench. Slews are 10% to 90% in V/us, and settle_max_ns is the slowest entry into 0.5% of the final step.

| Run | Command | Figures | Checks |
|---|---|---|---|
| tt | `signoff sim benches/runs.toml steps --corner tt --out build/review/steps/tt -j 1` | slew_fall_low_v_us = 59.37, slew_rise_low_v_us = 59.36, vicm_low_v = 0.5003, slew_rise_mid_v_us = 68.51, slew_fall_mid_v_us = 68.41, vicm_mid_v = 1.65, slew_rise_high_v_us = 69.2, slew_fall_high_v_us = 69.18, vicm_high_v = 2.798, slew_min_v_us = 59.36, settle_max_ns = 21.19 | printed only |
| ss_cold | `signoff sim benches/runs.toml steps --corner ss_cold --out build/review/steps/ss_cold -j 1` | slew_fall_low_v_us = 43.51, slew_rise_low_v_us = 43.5, vicm_low_v = 0.5004, slew_rise_mid_v_us = 47.86, slew_fall_mid_v_us = 47.8, vicm_mid_v = 1.5, slew_rise_high_v_us = 52.34, slew_fall_high_v_us = 52.32, vicm_high_v = 2.498, slew_min_v_us = 43.5, settle_max_ns = 27.95 | printed only |
| ss_hot | `signoff sim benches/runs.toml steps --corner ss_hot --out build/review/steps/ss_hot -j 1` | slew_fall_low_v_us = 42.6, slew_rise_low_v_us = 42.59, vicm_low_v = 0.5009, slew_rise_mid_v_us = 46.98, slew_fall_mid_v_us = 46.95, vicm_mid_v = 1.5, slew_rise_high_v_us = 44.85, slew_fall_high_v_us = 44.84, vicm_high_v = 2.497, slew_min_v_us = 42.59, settle_max_ns = 28.68 | printed only |
| ff_cold | `signoff sim benches/runs.toml steps --corner ff_cold --out build/review/steps/ff_cold -j 1` | slew_fall_low_v_us = 86.26, slew_rise_low_v_us = 86.24, vicm_low_v = 0.5001, slew_rise_mid_v_us = 108.4, slew_fall_mid_v_us = 108.1, vicm_mid_v = 1.8, slew_rise_high_v_us = 111.8, slew_fall_high_v_us = 111.8, vicm_high_v = 3.1, slew_min_v_us = 86.24, settle_max_ns = 14.98 | printed only |
| ff_hot | `signoff sim benches/runs.toml steps --corner ff_hot --out build/review/steps/ff_hot -j 1` | slew_fall_low_v_us = 92.56, slew_rise_low_v_us = 92.55, vicm_low_v = 0.5002, slew_rise_mid_v_us = 103.9, slew_fall_mid_v_us = 103.7, vicm_mid_v = 1.8, slew_rise_high_v_us = 93.92, slew_fall_high_v_us = 93.89, vicm_high_v = 3.099, slew_min_v_us = 92.55, settle_max_ns = 14.01 | printed only |

## Zener current, pair overdrive and tail margin

The gain-one loop's input common mode is walked from 0 V to VDD in 50 mV steps. The figures hold over the zener's region, where it carries at least half its peak current: overdrive is |vgs| - |vth| of one device of each pair, tail margin is |vds| - vdsat of each tail. Every step's row is in command.log in the run's folder.

| Run | Command | Figures | Checks |
|---|---|---|---|
| tt | `signoff sim benches/runs.toml zener_margin --corner tt --out build/review/zener_margin/tt -j 1` | zener_max_ua = 94.79, zener_from_v = 1.05, zener_to_v = 2.05, n_overdrive_min_mv = 138.2, p_overdrive_min_mv = 143.9, n_tail_min_mv = -131.3, p_tail_min_mv = -183.1, transient_points = 0 | printed only |
| ss_cold | `signoff sim benches/runs.toml zener_margin --corner ss_cold --out build/review/zener_margin/ss_cold -j 1` | zener_max_ua = 56.12, zener_from_v = 1.05, zener_to_v = 1.7, n_overdrive_min_mv = 89.51, p_overdrive_min_mv = 92.68, n_tail_min_mv = -94.5, p_tail_min_mv = -130.4, transient_points = 1 | printed only |
| ss_hot | `signoff sim benches/runs.toml zener_margin --corner ss_hot --out build/review/zener_margin/ss_hot -j 1` | zener_max_ua = 85.46, zener_from_v = 1.05, zener_to_v = 1.8, n_overdrive_min_mv = 174.5, p_overdrive_min_mv = 156.2, n_tail_min_mv = -154.9, p_tail_min_mv = -207.8, transient_points = 0 | printed only |
| ff_cold | `signoff sim benches/runs.toml zener_margin --corner ff_cold --out build/review/zener_margin/ff_cold -j 1` | zener_max_ua = 104.4, zener_from_v = 1.05, zener_to_v = 2.3, n_overdrive_min_mv = 113.9, p_overdrive_min_mv = 145, n_tail_min_mv = -117.8, p_tail_min_mv = -159.8, transient_points = 0 | printed only |
| ff_hot | `signoff sim benches/runs.toml zener_margin --corner ff_hot --out build/review/zener_margin/ff_hot -j 1` | zener_max_ua = 164, zener_from_v = 1.05, zener_to_v = 2.4, n_overdrive_min_mv = 198, p_overdrive_min_mv = 207.5, n_tail_min_mv = -210.2, p_tail_min_mv = -270.8, transient_points = 0 | printed only |

## Source common-mode steps through both transitions

The source common mode steps by 50 mV and back at fourteen input common modes, 0.6 to 1.5 V and VDD-1.5 to VDD-0.6 V. peak_max_mv is the largest move of the output common mode, shift_max_mv its largest lasting change, and settle_max_ns the slowest return within 1 mV of final. Every step's line is in post.log in the run's folder.

| Run | Command | Figures | Checks |
|---|---|---|---|
| tt | `signoff sim benches/runs.toml cm_step --corner tt --out build/review/cm_step/tt -j 1` | peak_max_mv = 39.41, peak_vicm_v = 0.8965, shift_max_mv = 18.89, settle_max_ns = 308.5, vicm_min_v = 0.606, vicm_max_v = 2.7 | printed only |
| ss_cold | `signoff sim benches/runs.toml cm_step --corner ss_cold --out build/review/cm_step/ss_cold -j 1` | peak_max_mv = 39.72, peak_vicm_v = 1.797, shift_max_mv = 23.29, settle_max_ns = 295.9, vicm_min_v = 0.6057, vicm_max_v = 2.4 | printed only |
| ss_hot | `signoff sim benches/runs.toml cm_step --corner ss_hot --out build/review/cm_step/ss_hot -j 1` | peak_max_mv = 41.44, peak_vicm_v = 0.6097, shift_max_mv = 41.13, settle_max_ns = 326.5, vicm_min_v = 0.6097, vicm_max_v = 2.4 | printed only |
| ff_cold | `signoff sim benches/runs.toml cm_step --corner ff_cold --out build/review/cm_step/ff_cold -j 1` | peak_max_mv = 41.12, peak_vicm_v = 2.399, shift_max_mv = 6.42, settle_max_ns = 269.9, vicm_min_v = 0.6031, vicm_max_v = 3 | printed only |
| ff_hot | `signoff sim benches/runs.toml cm_step --corner ff_hot --out build/review/cm_step/ff_hot -j 1` | peak_max_mv = 41.52, peak_vicm_v = 0.8982, shift_max_mv = 12.5, settle_max_ns = 274, vicm_min_v = 0.6056, vicm_max_v = 3 | printed only |

## Wake at source common mode 0 V and VDD

The whole circuit wakes from power-down into the gain-one loop with the source held at a rail and 0.5 V differential. release_cm_v is the output common mode as out_en rises, pin_held_ua the largest mean current into an input or output pin over the 40 ns before, and pin_peak_ua its peak over the enable edges.

| Run | Command | Figures | Checks |
|---|---|---|---|
| tt, source common mode 0 V | `signoff sim benches/runs.toml wake_source_cm --corner tt --at source_share=0 --out build/review/wake_source_cm/tt_source_share_0 -j 1` | settle_ns = 355.7, gain_error_pct = 0.01522, ready_margin_ns = 115.5, release_cm_v = 0.0001697, pin_peak_ua = 42.58, pin_held_ua = 0.01728 | settle_ns 355.7, at most 500 (the specification's wake-up row): met; ready_margin_ns 115.5, at least 0 (project row ready_margin): met |
| tt, source common mode VDD | `signoff sim benches/runs.toml wake_source_cm --corner tt --at source_share=1 --out build/review/wake_source_cm/tt_source_share_1 -j 1` | settle_ns = 399.2, gain_error_pct = 0.02063, ready_margin_ns = 72.02, release_cm_v = 3.3, pin_peak_ua = 70.56, pin_held_ua = 0.06134 | settle_ns 399.2, at most 500 (the specification's wake-up row): met; ready_margin_ns 72.02, at least 0 (project row ready_margin): met |
| ss_cold, source common mode 0 V | `signoff sim benches/runs.toml wake_source_cm --corner ss_cold --at source_share=0 --out build/review/wake_source_cm/ss_cold_source_share_0 -j 1` | settle_ns = 415.1, gain_error_pct = 0.009049, ready_margin_ns = 56.06, release_cm_v = 0.0001356, pin_peak_ua = 37.33, pin_held_ua = 0.02884 | settle_ns 415.1, at most 500 (the specification's wake-up row): met; ready_margin_ns 56.06, at least 0 (project row ready_margin): met |
| ss_cold, source common mode VDD | `signoff sim benches/runs.toml wake_source_cm --corner ss_cold --at source_share=1 --out build/review/wake_source_cm/ss_cold_source_share_1 -j 1` | settle_ns = 419.6, gain_error_pct = 0.01031, ready_margin_ns = 51.59, release_cm_v = 3, pin_peak_ua = 46.89, pin_held_ua = 0.2886 | settle_ns 419.6, at most 500 (the specification's wake-up row): met; ready_margin_ns 51.59, at least 0 (project row ready_margin): met |
| ss_hot, source common mode 0 V | `signoff sim benches/runs.toml wake_source_cm --corner ss_hot --at source_share=0 --out build/review/wake_source_cm/ss_hot_source_share_0 -j 1` | settle_ns = 373.4, gain_error_pct = 0.02037, ready_margin_ns = 97.78, release_cm_v = 0.0002458, pin_peak_ua = 31.88, pin_held_ua = 0.08475 | settle_ns 373.4, at most 500 (the specification's wake-up row): met; ready_margin_ns 97.78, at least 0 (project row ready_margin): met |
| ss_hot, source common mode VDD | `signoff sim benches/runs.toml wake_source_cm --corner ss_hot --at source_share=1 --out build/review/wake_source_cm/ss_hot_source_share_1 -j 1` | settle_ns = 422.1, gain_error_pct = 0.02977, ready_margin_ns = 49.06, release_cm_v = 3, pin_peak_ua = 49.09, pin_held_ua = 0.1797 | settle_ns 422.1, at most 500 (the specification's wake-up row): met; ready_margin_ns 49.06, at least 0 (project row ready_margin): met |
| ff_cold, source common mode 0 V | `signoff sim benches/runs.toml wake_source_cm --corner ff_cold --at source_share=0 --out build/review/wake_source_cm/ff_cold_source_share_0 -j 1` | settle_ns = 338.6, gain_error_pct = 0.01368, ready_margin_ns = 132.6, release_cm_v = 0.0001506, pin_peak_ua = 78.26, pin_held_ua = 0.00637 | settle_ns 338.6, at most 500 (the specification's wake-up row): met; ready_margin_ns 132.6, at least 0 (project row ready_margin): met |
| ff_cold, source common mode VDD | `signoff sim benches/runs.toml wake_source_cm --corner ff_cold --at source_share=1 --out build/review/wake_source_cm/ff_cold_source_share_1 -j 1` | settle_ns = 380.9, gain_error_pct = 0.01472, ready_margin_ns = 90.28, release_cm_v = 3.6, pin_peak_ua = 102.2, pin_held_ua = 0.02736 | settle_ns 380.9, at most 500 (the specification's wake-up row): met; ready_margin_ns 90.28, at least 0 (project row ready_margin): met |
| ff_hot, source common mode 0 V | `signoff sim benches/runs.toml wake_source_cm --corner ff_hot --at source_share=0 --out build/review/wake_source_cm/ff_hot_source_share_0 -j 1` | settle_ns = 379.4, gain_error_pct = 0.07134, ready_margin_ns = 91.8, release_cm_v = 0.0004211, pin_peak_ua = 75.61, pin_held_ua = 0.3097 | settle_ns 379.4, at most 500 (the specification's wake-up row): met; ready_margin_ns 91.8, at least 0 (project row ready_margin): met |
| ff_hot, source common mode VDD | `signoff sim benches/runs.toml wake_source_cm --corner ff_hot --at source_share=1 --out build/review/wake_source_cm/ff_hot_source_share_1 -j 1` | settle_ns = 368.7, gain_error_pct = 0.1344, ready_margin_ns = 102.5, release_cm_v = 3.6, pin_peak_ua = 88.8, pin_held_ua = 0.03458 | settle_ns 368.7, at most 500 (the specification's wake-up row): met; ready_margin_ns 102.5, at least 0 (project row ready_margin): met |

## Supply ramps with en held high

vdd rises from 0 V to the corner's supply in 100 ns or 10 us with vccd up, en high and the clock running. unsettled_ns is the time with ready high and the differential output outside 0.5% of final, ready_margin_ns the time from the output's entry into that band to ready.

| Run | Command | Figures | Checks |
|---|---|---|---|
| ss_cold, 100 ns ramp | `signoff sim benches/runs.toml supply_ramp --corner ss_cold --at ramp_time=1e-7 --out build/review/supply_ramp/ss_cold_ramp_time_1e-7 -j 1` | unsettled_ns = 0, ready_margin_ns = 55.34, ready_vdd_v = 3, gain_error_pct = 0.02666 | unsettled_ns 0, at most 0 (project row supply_ramp_ready): met |
| ss_cold, 10 us ramp | `signoff sim benches/runs.toml supply_ramp --corner ss_cold --at ramp_time=1e-5 --out build/review/supply_ramp/ss_cold_ramp_time_1e-5 -j 1` | unsettled_ns = 0, ready_margin_ns = 287.1, ready_vdd_v = 2.829, gain_error_pct = 0.02666 | unsettled_ns 0, at most 0 (project row supply_ramp_ready): met |
| ff_hot, 100 ns ramp | `signoff sim benches/runs.toml supply_ramp --corner ff_hot --at ramp_time=1e-7 --out build/review/supply_ramp/ff_hot_ramp_time_1e-7 -j 1` | unsettled_ns = 0, ready_margin_ns = 92.21, ready_vdd_v = 3.6, gain_error_pct = 0.08642 | unsettled_ns 0, at most 0 (project row supply_ramp_ready): met |
| ff_hot, 10 us ramp | `signoff sim benches/runs.toml supply_ramp --corner ff_hot --at ramp_time=1e-5 --out build/review/supply_ramp/ff_hot_ramp_time_1e-5 -j 1` | unsettled_ns = 0, ready_margin_ns = 327.1, ready_vdd_v = 2.891, gain_error_pct = 0.08642 | unsettled_ns 0, at most 0 (project row supply_ramp_ready): met |
