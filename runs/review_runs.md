# Review runs

Written by `tools/review_runs.py` (`make review-runs`) from `signoff sim benches/runs.toml`, on the
schematic netlists, on 2026-12-25 at commit 641f7cc. Each run's command
is given with its figures.

## Differential steps at three input common modes

The gain-one loop takes 0.5 V differential source steps, up and back, at input common mode VDD/2, 0.5 V and VDD-0.5 V, each held by a servo in the bench. Slews are 10% to 90% in V/us, and settle_max_ns is the slowest entry into 0.5% of the final step.

| Run | Command | Figures | Checks |
|---|---|---|---|
| tt | `signoff sim benches/runs.toml steps --corner tt --out build/review/steps/tt -j 1` | slew_fall_low_v_us = 61.88, slew_rise_low_v_us = 61.88, vicm_low_v = 0.5, slew_fall_mid_v_us = 70.73, slew_rise_mid_v_us = 70.73, vicm_mid_v = 1.65, slew_rise_high_v_us = 68.11, slew_fall_high_v_us = 68.11, vicm_high_v = 2.8, slew_min_v_us = 61.88, settle_max_ns = 22.22 | printed only |
| ss_cold | `signoff sim benches/runs.toml steps --corner ss_cold --out build/review/steps/ss_cold -j 1` | slew_fall_low_v_us = 42.65, slew_rise_low_v_us = 42.65, vicm_low_v = 0.5, slew_fall_mid_v_us = 48.82, slew_rise_mid_v_us = 48.82, vicm_mid_v = 1.5, slew_fall_high_v_us = 50.7, slew_rise_high_v_us = 50.71, vicm_high_v = 2.5, slew_min_v_us = 42.65, settle_max_ns = 29.27 | printed only |
| ss_hot | `signoff sim benches/runs.toml steps --corner ss_hot --out build/review/steps/ss_hot -j 1` | slew_fall_low_v_us = 43.76, slew_rise_low_v_us = 43.76, vicm_low_v = 0.5, slew_fall_mid_v_us = 48.53, slew_rise_mid_v_us = 48.53, vicm_mid_v = 1.5, slew_rise_high_v_us = 43.83, slew_fall_high_v_us = 43.83, vicm_high_v = 2.5, slew_min_v_us = 43.76, settle_max_ns = 29.27 | printed only |
| ff_cold | `signoff sim benches/runs.toml steps --corner ff_cold --out build/review/steps/ff_cold -j 1` | slew_fall_low_v_us = 81.96, slew_rise_low_v_us = 81.96, vicm_low_v = 0.5, slew_fall_mid_v_us = 137.7, slew_rise_mid_v_us = 137.7, vicm_mid_v = 1.8, slew_rise_high_v_us = 109, slew_fall_high_v_us = 109, vicm_high_v = 3.1, slew_min_v_us = 81.96, settle_max_ns = 16.05 | printed only |
| ff_hot | `signoff sim benches/runs.toml steps --corner ff_hot --out build/review/steps/ff_hot -j 1` | slew_fall_low_v_us = 80.16, slew_rise_low_v_us = 80.16, vicm_low_v = 0.5, slew_rise_mid_v_us = 78.75, slew_fall_mid_v_us = 78.75, vicm_mid_v = 1.8, slew_rise_high_v_us = 64.86, slew_fall_high_v_us = 64.86, vicm_high_v = 3.1, slew_min_v_us = 64.86, settle_max_ns = 23.53 | printed only |

## Zener current, pair overdrive and tail margin

The gain-one loop's input common mode is walked from 0 V to VDD in 50 mV steps. The figures hold over the zener's region, where it carries at least half its peak current: overdrive is |vgs| - |vth| of one device of each pair, tail margin is |vds| - vdsat of each tail. Every step's row is in command.log in the run's folder.

| Run | Command | Figures | Checks |
|---|---|---|---|
| tt | `signoff sim benches/runs.toml zener_margin --corner tt --out build/review/zener_margin/tt -j 1` | zener_max_ua = 94.69, zener_from_v = 1.15, zener_to_v = 1.95, n_overdrive_min_mv = 144.1, p_overdrive_min_mv = 158.3, n_tail_min_mv = -127.1, p_tail_min_mv = -173.3, transient_points = 0 | printed only |
| ss_cold | `signoff sim benches/runs.toml zener_margin --corner ss_cold --out build/review/zener_margin/ss_cold -j 1` | zener_max_ua = 56.83, zener_from_v = 1.15, zener_to_v = 1.6, n_overdrive_min_mv = 126.7, p_overdrive_min_mv = 116.7, n_tail_min_mv = -67.53, p_tail_min_mv = -109.2, transient_points = 2 | printed only |
| ss_hot | `signoff sim benches/runs.toml zener_margin --corner ss_hot --out build/review/zener_margin/ss_hot -j 1` | zener_max_ua = 86.24, zener_from_v = 1.1, zener_to_v = 1.7, n_overdrive_min_mv = 153.4, p_overdrive_min_mv = 135.8, n_tail_min_mv = -170.7, p_tail_min_mv = -217.1, transient_points = 1 | printed only |
| ff_cold | `signoff sim benches/runs.toml zener_margin --corner ff_cold --out build/review/zener_margin/ff_cold -j 1` | zener_max_ua = 103.1, zener_from_v = 1.2, zener_to_v = 2.25, n_overdrive_min_mv = 146.5, p_overdrive_min_mv = 143.6, n_tail_min_mv = -90.73, p_tail_min_mv = -163.3, transient_points = 0 | printed only |
| ff_hot | `signoff sim benches/runs.toml zener_margin --corner ff_hot --out build/review/zener_margin/ff_hot -j 1` | zener_max_ua = 162.6, zener_from_v = 1.2, zener_to_v = 2.25, n_overdrive_min_mv = 189.9, p_overdrive_min_mv = 229, n_tail_min_mv = -212.7, p_tail_min_mv = -260.1, transient_points = 0 | printed only |

## Source common-mode steps through both transitions

The source common mode steps by 50 mV and back at fourteen input common modes, 0.6 to 1.5 V and VDD-1.5 to VDD-0.6 V. peak_max_mv is the largest move of the output common mode, shift_max_mv its largest lasting change, and settle_max_ns the slowest return within 1 mV of final. Every step's line is in post.log in the run's folder.

| Run | Command | Figures | Checks |
|---|---|---|---|
| tt | `signoff sim benches/runs.toml cm_step --corner tt --out build/review/cm_step/tt -j 1` | peak_max_mv = 47.52, peak_vicm_v = 0.8999, shift_max_mv = 31.87, settle_max_ns = 180.9, vicm_min_v = 0.6, vicm_max_v = 2.7 | printed only |
| ss_cold | `signoff sim benches/runs.toml cm_step --corner ss_cold --out build/review/cm_step/ss_cold -j 1` | peak_max_mv = 40.51, peak_vicm_v = 1.05, shift_max_mv = 30.4, settle_max_ns = 272.1, vicm_min_v = 0.6, vicm_max_v = 2.4 | printed only |
| ss_hot | `signoff sim benches/runs.toml cm_step --corner ss_hot --out build/review/cm_step/ss_hot -j 1` | peak_max_mv = 46.76, peak_vicm_v = 0.8999, shift_max_mv = 30.99, settle_max_ns = 125.5, vicm_min_v = 0.6001, vicm_max_v = 2.4 | printed only |
| ff_cold | `signoff sim benches/runs.toml cm_step --corner ff_cold --out build/review/cm_step/ff_cold -j 1` | peak_max_mv = 50.33, peak_vicm_v = 0.8999, shift_max_mv = 34.33, settle_max_ns = 71.59, vicm_min_v = 0.6, vicm_max_v = 3 | printed only |
| ff_hot | `signoff sim benches/runs.toml cm_step --corner ff_hot --out build/review/cm_step/ff_hot -j 1` | peak_max_mv = 49.48, peak_vicm_v = 0.9, shift_max_mv = 31.15, settle_max_ns = 175.4, vicm_min_v = 0.6, vicm_max_v = 3 | printed only |

## Wake at source common mode 0 V and VDD

The whole circuit wakes from power-down into the gain-one loop with the source held at a rail and 0.5 V differential. release_cm_v is the output common mode as out_en rises, pin_held_ua the largest mean current into an input or output pin over the 40 ns before, and pin_peak_ua its peak over the enable edges.

| Run | Command | Figures | Checks |
|---|---|---|---|
| tt, source common mode 0 V | `signoff sim benches/runs.toml wake_source_cm --corner tt --at source_share=0 --out build/review/wake_source_cm/tt_source_share_0 -j 1` | settle_ns = 443.8, gain_error_pct = 0.03117, ready_margin_ns = 27.44, release_cm_v = 8.447e-05, pin_peak_ua = 78.19, pin_held_ua = 0.04138 | settle_ns 443.8, at most 500 (the specification's wake-up row): met; ready_margin_ns 27.44, at least 0 (project row ready_margin): met |
| tt, source common mode VDD | `signoff sim benches/runs.toml wake_source_cm --corner tt --at source_share=1 --out build/review/wake_source_cm/tt_source_share_1 -j 1` | settle_ns = 399.5, gain_error_pct = 0.07426, ready_margin_ns = 71.67, release_cm_v = 3.3, pin_peak_ua = 172.2, pin_held_ua = 0.01965 | settle_ns 399.5, at most 500 (the specification's wake-up row): met; ready_margin_ns 71.67, at least 0 (project row ready_margin): met |
| ss_cold, source common mode 0 V | `signoff sim benches/runs.toml wake_source_cm --corner ss_cold --at source_share=0 --out build/review/wake_source_cm/ss_cold_source_share_0 -j 1` | settle_ns = 460.1, gain_error_pct = 0.01177, ready_margin_ns = 11.1, release_cm_v = -0.0001344, pin_peak_ua = 83.31, pin_held_ua = 0.4551 | settle_ns 460.1, at most 500 (the specification's wake-up row): met; ready_margin_ns 11.1, at least 0 (project row ready_margin): met |
| ss_cold, source common mode VDD | `signoff sim benches/runs.toml wake_source_cm --corner ss_cold --at source_share=1 --out build/review/wake_source_cm/ss_cold_source_share_1 -j 1` | settle_ns = 348.5, gain_error_pct = 0.02469, ready_margin_ns = 122.7, release_cm_v = 3, pin_peak_ua = 112.6, pin_held_ua = 0.04781 | settle_ns 348.5, at most 500 (the specification's wake-up row): met; ready_margin_ns 122.7, at least 0 (project row ready_margin): met |
| ss_hot, source common mode 0 V | `signoff sim benches/runs.toml wake_source_cm --corner ss_hot --at source_share=0 --out build/review/wake_source_cm/ss_hot_source_share_0 -j 1` | settle_ns = 493.5, gain_error_pct = 0.06565, ready_margin_ns = -22.32, release_cm_v = 6.567e-05, pin_peak_ua = 42.08, pin_held_ua = 0.09918 | settle_ns 493.5, at most 500 (the specification's wake-up row): met; ready_margin_ns -22.32, at least 0 (project row ready_margin): missed |
| ss_hot, source common mode VDD | `signoff sim benches/runs.toml wake_source_cm --corner ss_hot --at source_share=1 --out build/review/wake_source_cm/ss_hot_source_share_1 -j 1` | settle_ns = 419.1, gain_error_pct = 0.259, ready_margin_ns = 52.1, release_cm_v = 3, pin_peak_ua = 106.8, pin_held_ua = 0.03678 | settle_ns 419.1, at most 500 (the specification's wake-up row): met; ready_margin_ns 52.1, at least 0 (project row ready_margin): met |
| ff_cold, source common mode 0 V | `signoff sim benches/runs.toml wake_source_cm --corner ff_cold --at source_share=0 --out build/review/wake_source_cm/ff_cold_source_share_0 -j 1` | settle_ns = 442.5, gain_error_pct = 0.02214, ready_margin_ns = 28.68, release_cm_v = 9.545e-05, pin_peak_ua = 154.8, pin_held_ua = 0.01576 | settle_ns 442.5, at most 500 (the specification's wake-up row): met; ready_margin_ns 28.68, at least 0 (project row ready_margin): met |
| ff_cold, source common mode VDD | `signoff sim benches/runs.toml wake_source_cm --corner ff_cold --at source_share=1 --out build/review/wake_source_cm/ff_cold_source_share_1 -j 1` | settle_ns = 381.9, gain_error_pct = 0.04274, ready_margin_ns = 89.34, release_cm_v = 3.6, pin_peak_ua = 252.5, pin_held_ua = 0.01046 | settle_ns 381.9, at most 500 (the specification's wake-up row): met; ready_margin_ns 89.34, at least 0 (project row ready_margin): met |
| ff_hot, source common mode 0 V | `signoff sim benches/runs.toml wake_source_cm --corner ff_hot --at source_share=0 --out build/review/wake_source_cm/ff_hot_source_share_0 -j 1` | settle_ns = 429.6, gain_error_pct = 1.431, ready_margin_ns = 41.63, release_cm_v = 0.0002689, pin_peak_ua = 105.6, pin_held_ua = 0.1973 | settle_ns 429.6, at most 500 (the specification's wake-up row): met; ready_margin_ns 41.63, at least 0 (project row ready_margin): met |
| ff_hot, source common mode VDD | `signoff sim benches/runs.toml wake_source_cm --corner ff_hot --at source_share=1 --out build/review/wake_source_cm/ff_hot_source_share_1 -j 1` | settle_ns = 358.9, gain_error_pct = 4.115, ready_margin_ns = 112.3, release_cm_v = 3.6, pin_peak_ua = 210.3, pin_held_ua = 0.03132 | settle_ns 358.9, at most 500 (the specification's wake-up row): met; ready_margin_ns 112.3, at least 0 (project row ready_margin): met |

## Supply ramps with en held high

vdd rises from 0 V to the corner's supply in 100 ns or 10 us with vccd up, en high and the clock running. unsettled_ns is the time with ready high and the differential output outside 0.5% of final, ready_margin_ns the time from the output's entry into that band to ready.

| Run | Command | Figures | Checks |
|---|---|---|---|
| ss_cold, 100 ns ramp | `signoff sim benches/runs.toml supply_ramp --corner ss_cold --at ramp_time=1e-7 --out build/review/supply_ramp/ss_cold_ramp_time_1e-7 -j 1` | unsettled_ns = 25.64, ready_margin_ns = -23.71, ready_vdd_v = 3, gain_error_pct = 0.03762 | unsettled_ns 25.64, at most 0 (project row supply_ramp_ready): missed |
| ss_cold, 10 us ramp | `signoff sim benches/runs.toml supply_ramp --corner ss_cold --at ramp_time=1e-5 --out build/review/supply_ramp/ss_cold_ramp_time_1e-5 -j 1` | unsettled_ns = 0, ready_margin_ns = 318.4, ready_vdd_v = 2.829, gain_error_pct = 0.03762 | unsettled_ns 0, at most 0 (project row supply_ramp_ready): met |
| ff_hot, 100 ns ramp | `signoff sim benches/runs.toml supply_ramp --corner ff_hot --at ramp_time=1e-7 --out build/review/supply_ramp/ff_hot_ramp_time_1e-7 -j 1` | unsettled_ns = 0, ready_margin_ns = 123.1, ready_vdd_v = 3.6, gain_error_pct = 2.466 | unsettled_ns 0, at most 0 (project row supply_ramp_ready): met |
| ff_hot, 10 us ramp | `signoff sim benches/runs.toml supply_ramp --corner ff_hot --at ramp_time=1e-5 --out build/review/supply_ramp/ff_hot_ramp_time_1e-5 -j 1` | unsettled_ns = 0, ready_margin_ns = 189.1, ready_vdd_v = 2.898, gain_error_pct = 2.466 | unsettled_ns 0, at most 0 (project row supply_ramp_ready): met |
