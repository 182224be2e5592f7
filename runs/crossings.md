# Crossings

Written by `tools/crossings.py` (`make crossings`) from `signoff sim runs/crossings.toml`, each
bench once at each crossing, with the input core from its extraction and every other block
schematic, on 2026-12-25 at commit 6eee091.
A row missed here, or a bench that failed, is either a project row at its crossing or a line
in `signoff/pending`.

## ss_cold at 3.6 V

`--corner ss_cold --at vdd=3.6`

| Bench | Figures |
|---|---|
| gm | ratio = 1.111, min_us = 211.5, max_us = 235.1 |
| ol | ugf_min_mhz = 50.55, ugf_max_mhz = 55.06, ugf_ratio = 1.089, gain_min_db = 77.93 |
| loop | pm_min_deg = 70.75 |
| cmloop | pm_min_deg = 56.03 |
| zener | pm_deg = 73.87, ugf_mhz = 48.05, vicm_v = 1.98 |
| startup | t_enable = 5.044e-08, t_supply = 1.49e-07, t_ok = 9.288e-08, final = 9.572e-05 to 0.0001107, t_in = 1.061e-07 to 2.354e-07, settle_ns = 121.1, enable_settle_ns = 121.1, ramp_settle_ns = 86.37, ok_delay_ns = 42.44 |
| wake | settle_ns = 419.5, gain_error_pct = 0.02191, ready_margin_ns = 51.72 |
| shifter | rise_s = 2.997e-09, fall_s = 7.864e-10, outb_fall = 1.573e-09, outb_rise = 2.911e-09, idd_high = -8.062e-08, idd_low = -1.127e-07, delay_ns = 2.996, static_na = 112.7 |
| hold | idd = -0.0004109, ip_before = -1.745e-12, im_before = 1.368e-12, ip_after = -2.96e-12, im_after = 1.55e-13, vp_before = 2.05, vp_after = 2.25, vm_before = 1.55, vm_after = 1.75, idd_ua = 410.9, out_ua = 2.96e-06, rout_kohm = 1.647e+08 |

Rows missed: none.

## ff_hot at 3.0 V

`--corner ff_hot --at vdd=3.0`

| Bench | Figures |
|---|---|
| gm | ratio = 1.146, min_us = 229.6, max_us = 263.1 |
| ol | ugf_min_mhz = 62.25, ugf_max_mhz = 69.2, ugf_ratio = 1.112, gain_min_db = 66.97 |
| loop | pm_min_deg = 65.67 |
| cmloop | pm_min_deg = 51.39 |
| zener | pm_deg = 69.96, ugf_mhz = 42.16, vicm_v = 1.5 |
| startup | t_enable = 5.027e-08, t_supply = 1.49e-07, t_ok = 1.093e-07, final = 0.0002116 to 0.0002496, t_in = 8.521e-08 to 2.024e-07, settle_ns = 81.78, enable_settle_ns = 81.78, ramp_settle_ns = 53.36, ok_delay_ns = 59.01 |
| wake | settle_ns = 380.8, gain_error_pct = 0.0875, ready_margin_ns = 90.39 |
| shifter | rise_s = 1.473e-09, fall_s = 3.137e-10, outb_fall = 5.531e-10, outb_rise = 2.192e-09, idd_high = 6.76e-08, idd_low = -2.378e-07, delay_ns = 1.473, static_na = 237.8 |
| hold | idd = -0.0007995, ip_before = -2.067e-09, im_before = -1.023e-09, ip_after = -2e-09, im_after = -1.1e-09, vp_before = 1.75, vp_after = 1.95, vm_before = 1.25, vm_after = 1.45, idd_ua = 799.5, out_ua = 0.002067, rout_kohm = 2.589e+06 |

Rows missed: none.

## ff_hot at 3.3 V

`--corner ff_hot --at vdd=3.3`

| Bench | Figures |
|---|---|
| gm | ratio = 1.148, min_us = 236.3, max_us = 271.3 |
| ol | ugf_min_mhz = 64.39, ugf_max_mhz = 72.65, ugf_ratio = 1.128, gain_min_db = 66.9 |
| loop | pm_min_deg = 65.51 |
| cmloop | pm_min_deg = 52.39 |
| zener | pm_deg = 69.51, ugf_mhz = 44.9, vicm_v = 1.815 |
| startup | t_enable = 5.027e-08, t_supply = 1.49e-07, t_ok = 9.511e-08, final = 0.0002229 to 0.0002655, t_in = 1e-07 to 1.724e-07, settle_ns = 54.93, enable_settle_ns = 54.93, ramp_settle_ns = 23.39, ok_delay_ns = 44.84 |
| wake | settle_ns = 380.8, gain_error_pct = 0.08568, ready_margin_ns = 90.41 |
| shifter | rise_s = 1.509e-09, fall_s = 3.362e-10, outb_fall = 6.182e-10, outb_rise = 2.075e-09, idd_high = 3.561e-08, idd_low = -2.103e-07, delay_ns = 1.509, static_na = 210.3 |
| hold | idd = -0.0008753, ip_before = -2.269e-09, im_before = -1.133e-09, ip_after = -2.261e-09, im_after = -1.226e-09, vp_before = 1.9, vp_after = 2.1, vm_before = 1.4, vm_after = 1.6, idd_ua = 875.3, out_ua = 0.002269, rout_kohm = 2.157e+06 |

Rows missed: none.

## ss_cold, res and cap low

`--corner ss_cold_rc_low`

| Bench | Figures |
|---|---|
| gm | ratio = 1.158, min_us = 244.3, max_us = 283.1 |
| ol | ugf_min_mhz = 65.72, ugf_max_mhz = 74.74, ugf_ratio = 1.137, gain_min_db = 74.52 |
| loop | pm_min_deg = 63.41 |
| cmloop | pm_min_deg = 46.17 |
| zener | pm_deg = 73.65, ugf_mhz = 42.66, vicm_v = 1.35 |
| startup | t_enable = 5.044e-08, t_supply = 1.49e-07, t_ok = 1.395e-07, final = 0.0001405 to 0.0001628, t_in = 8.651e-08 to 2.394e-07, settle_ns = 117.2, enable_settle_ns = 117.2, ramp_settle_ns = 90.4, ok_delay_ns = 89.05 |
| wake | settle_ns = 376.5, gain_error_pct = 0.03408, ready_margin_ns = 94.69 |
| shifter | rise_s = 2.776e-09, fall_s = 7.867e-10, outb_fall = 1.424e-09, outb_rise = 2.724e-09, idd_high = -8.041e-08, idd_low = -1.084e-07, delay_ns = 2.776, static_na = 108.4 |
| hold | idd = -0.0005403, ip_before = -1.71e-12, im_before = 1.389e-12, ip_after = -2.897e-12, im_after = 1.759e-13, vp_before = 1.75, vp_after = 1.95, vm_before = 1.25, vm_after = 1.45, idd_ua = 540.2, out_ua = 2.897e-06, rout_kohm = 1.651e+08 |

Rows missed: none.

## ss_hot, res and cap low

`--corner ss_hot_rc_low`

| Bench | Figures |
|---|---|
| gm | ratio = 1.146, min_us = 228.1, max_us = 261.4 |
| ol | ugf_min_mhz = 60.56, ugf_max_mhz = 68.25, ugf_ratio = 1.127, gain_min_db = 67.92 |
| loop | pm_min_deg = 64.98 |
| cmloop | pm_min_deg = 49.65 |
| zener | pm_deg = 71.71, ugf_mhz = 38.56, vicm_v = 1.5 |
| startup | t_enable = 5.039e-08, t_supply = 1.49e-07, t_ok = 1.346e-07, final = 0.0002249 to 0.0002575, t_in = 1.313e-07 to 2.339e-07, settle_ns = 112.9, enable_settle_ns = 112.9, ramp_settle_ns = 84.94, ok_delay_ns = 84.17 |
| wake | settle_ns = 380.2, gain_error_pct = 0.08047, ready_margin_ns = 91.02 |
| shifter | rise_s = 3.063e-09, fall_s = 7.944e-10, outb_fall = 1.559e-09, outb_rise = 3.011e-09, idd_high = -4.785e-08, idd_low = -2.782e-07, delay_ns = 3.063, static_na = 278.2 |
| hold | idd = -0.0007815, ip_before = -4.387e-10, im_before = -2.312e-10, ip_after = -4.144e-10, im_after = -2.464e-10, vp_before = 1.75, vp_after = 1.95, vm_before = 1.25, vm_after = 1.45, idd_ua = 781.5, out_ua = 0.0004387, rout_kohm = 8.217e+06 |

Rows missed: none.

## ff_cold, res and cap high

`--corner ff_cold_rc_high`

| Bench | Figures |
|---|---|
| gm | ratio = 1.094, min_us = 215.8, max_us = 236 |
| ol | ugf_min_mhz = 51.48, ugf_max_mhz = 55.14, ugf_ratio = 1.071, gain_min_db = 76.78 |
| loop | pm_min_deg = 71.07 |
| cmloop | pm_min_deg = 56.62 |
| zener | pm_deg = 72.81, ugf_mhz = 45.5, vicm_v = 1.44 |
| startup | t_enable = 5.026e-08, t_supply = 1.49e-07, t_ok = 8.063e-08, final = 9.041e-05 to 0.0001101, t_in = 1.41e-07 to 2.296e-07, settle_ns = 122, enable_settle_ns = 122, ramp_settle_ns = 80.59, ok_delay_ns = 30.37 |
| wake | settle_ns = 422.4, gain_error_pct = 0.02551, ready_margin_ns = 48.77 |
| shifter | rise_s = 1.424e-09, fall_s = 3.358e-10, outb_fall = 6.428e-10, outb_rise = 1.892e-09, idd_high = -3.581e-08, idd_low = -5.055e-08, delay_ns = 1.424, static_na = 50.55 |
| hold | idd = -0.0004106, ip_before = -3.588e-12, im_before = 3.94e-13, ip_after = -4.953e-12, im_after = -9.289e-13, vp_before = 2.05, vp_after = 2.25, vm_before = 1.55, vm_after = 1.75, idd_ua = 410.6, out_ua = 4.954e-06, rout_kohm = 1.466e+08 |

Rows missed: none.

## ff_hot, res and cap high

`--corner ff_hot_rc_high`

| Bench | Figures |
|---|---|
| gm | ratio = 1.161, min_us = 192.7, max_us = 223.8 |
| ol | ugf_min_mhz = 45.64, ugf_max_mhz = 52.37, ugf_ratio = 1.148, gain_min_db = 71.76 |
| loop | pm_min_deg = 71.47 |
| cmloop | pm_min_deg = 57.61 |
| zener | pm_deg = 71.73, ugf_mhz = 40.48, vicm_v = 2.16 |
| startup | t_enable = 5.027e-08, t_supply = 1.49e-07, t_ok = 8.529e-08, final = 0.0001393 to 0.0001697, t_in = 1.32e-07 to 2.121e-07, settle_ns = 113, enable_settle_ns = 113, ramp_settle_ns = 63.1, ok_delay_ns = 35.03 |
| wake | settle_ns = 424.1, gain_error_pct = 0.04434, ready_margin_ns = 47.06 |
| shifter | rise_s = 1.669e-09, fall_s = 3.602e-10, outb_fall = 7.548e-10, outb_rise = 2.166e-09, idd_high = -2.472e-08, idd_low = -1.855e-07, delay_ns = 1.669, static_na = 185.5 |
| hold | idd = -0.0005871, ip_before = -2.288e-09, im_before = -1.221e-09, ip_after = -2.45e-09, im_after = -1.358e-09, vp_before = 2.05, vp_after = 2.25, vm_before = 1.55, vm_after = 1.75, idd_ua = 587.1, out_ua = 0.00245, rout_kohm = 1.234e+06 |

Rows missed: none.
