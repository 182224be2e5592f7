# Crossings

Written by `tools/crossings.py` (`make crossings`) from `signoff sim runs/crossings.toml`, each
bench once at each crossing, on the schematic netlists, on 2026-12-25, at commit a11cf33 (the first
cut with the R9 level-shifter hold). The startup lines marked failed are not bench failures: the
runner of that commit refused the ranges (low..high) that startup prints, and now keeps them.
A row missed here, or a bench that failed, is either a project row at its crossing or a line
in `signoff/pending`.

## ss_cold at 3.6 V

`--corner ss_cold --at vdd=3.6`

| Bench | Figures |
|---|---|
| gm | ratio = 1.125, min_us = 204.7, max_us = 230.2 |
| ol | ugf_min_mhz = 49.77, ugf_max_mhz = 56.19, ugf_ratio = 1.129, gain_min_db = 75.15 |
| loop | pm_min_deg = 76.59 |
| cmloop | pm_min_deg = 50.63 |
| zener | pm_deg = 70.56, ugf_mhz = 148.1, vicm_v = 1.8 |
| startup | failed: t_enable=5.0437e-08, t_supply=1.49e-07, t_ok=8.5906e-08, final=9.5716e-05..0.00011072, t_in=1.1099e-07..1.859e-07, settle_ns=66.786, enable_settle_ns=66.786, ramp_settle_ns=36.899, ok_delay_ns=35.469 |
| wake | settle_ns = 354.3, gain_error_pct = 0.03151, ready_margin_ns = 116.9 |
| shifter | rise_s = 2.126e-09, fall_s = 7.882e-10, outb_fall = 9.942e-10, outb_rise = 2.176e-09, idd_high = -7.977e-08, idd_low = -9.712e-08, delay_ns = 2.126, static_na = 97.12 |
| hold | idd = -0.0003417, ip_before = -1.225e-12, im_before = 8.692e-13, ip_after = -2.042e-12, im_after = 5.512e-14, vp_before = 2.05, vp_after = 2.25, vm_before = 1.55, vm_after = 1.75, idd_ua = 341.8, out_ua = 2.042e-06, rout_kohm = 2.451e+08 |

Rows missed: none.

## ff_hot at 3.0 V

`--corner ff_hot --at vdd=3.0`

| Bench | Figures |
|---|---|
| gm | ratio = 1.127, min_us = 214.7, max_us = 241.9 |
| ol | failed: the post of bench ol exited with 1: ol: response starts below unity; see build/crossings/ff_hot/vdd_3.0/spec/ol/ff_hot_vdd_3.0/post.log |
| loop | failed: the post of bench loop exited with 1: loop: response starts below unity; see build/crossings/ff_hot/vdd_3.0/spec/loop/ff_hot_vdd_3.0/post.log |
| cmloop | failed: the post of bench cmloop exited with 1: cmloop: loop gain is not positive at low frequency, check the sign; see build/crossings/ff_hot/vdd_3.0/spec/cmloop/ff_hot_vdd_3.0/post.log |
| zener | pm_deg = 69.35, ugf_mhz = 109.1, vicm_v = 1.35 |
| startup | failed: t_enable=5.0269e-08, t_supply=1.49e-07, t_ok=9.8258e-08, final=0.00021162..0.00024964, t_in=9.4626e-08..1.7997e-07, settle_ns=57.244, enable_settle_ns=57.244, ramp_settle_ns=30.971, ok_delay_ns=47.989 |
| wake | settle_ns = 338.5, gain_error_pct = 2.545, ready_margin_ns = 132.7 |
| shifter | rise_s = 1.231e-09, fall_s = 3.139e-10, outb_fall = 3.903e-10, outb_rise = 1.604e-09, idd_high = 6.79e-08, idd_low = -2.215e-07, delay_ns = 1.231, static_na = 221.5 |
| hold | idd = -0.0006663, ip_before = -1.885e-09, im_before = -1.055e-09, ip_after = -1.883e-09, im_after = -1.16e-09, vp_before = 1.75, vp_after = 1.95, vm_before = 1.25, vm_after = 1.45, idd_ua = 666.3, out_ua = 0.001885, rout_kohm = 1.914e+06 |

Rows missed: function 2.54456 (at most 1); function_tt 2.54456 (at most 1).

## ff_hot at 3.3 V

`--corner ff_hot --at vdd=3.3`

| Bench | Figures |
|---|---|
| gm | ratio = 1.125, min_us = 220.7, max_us = 248.3 |
| ol | ugf_min_mhz = 42.34, ugf_max_mhz = 53.82, ugf_ratio = 1.271, gain_min_db = 36.98 |
| loop | pm_min_deg = 68.09 |
| cmloop | pm_min_deg = 53.48 |
| zener | pm_deg = 68.8, ugf_mhz = 118.8, vicm_v = 1.485 |
| startup | failed: t_enable=5.0268e-08, t_supply=1.49e-07, t_ok=8.7606e-08, final=0.00022287..0.00026546, t_in=8.3078e-08..1.5241e-07, settle_ns=48.708, enable_settle_ns=48.708, ramp_settle_ns=3.4091, ok_delay_ns=37.338 |
| wake | settle_ns = 356.2, gain_error_pct = 2.635, ready_margin_ns = 114.9 |
| shifter | rise_s = 1.239e-09, fall_s = 3.365e-10, outb_fall = 4.38e-10, outb_rise = 1.535e-09, idd_high = 3.602e-08, idd_low = -1.953e-07, delay_ns = 1.239, static_na = 195.3 |
| hold | idd = -0.0007318, ip_before = -2.059e-09, im_before = -1.16e-09, ip_after = -2.102e-09, im_after = -1.271e-09, vp_before = 1.9, vp_after = 2.1, vm_before = 1.4, vm_after = 1.6, idd_ua = 731.8, out_ua = 0.002102, rout_kohm = 1.805e+06 |

Rows missed: dc_gain 36.9749 (at least 66); function 2.63464 (at most 1); function_tt 2.63464 (at most 1); ugf_spread 1.27119 (at most 1.2).

## ss_cold, res and cap low

`--corner ss_cold_rc_low`

| Bench | Figures |
|---|---|
| gm | ratio = 1.173, min_us = 234.2, max_us = 274.7 |
| ol | ugf_min_mhz = 63.6, ugf_max_mhz = 80.27, ugf_ratio = 1.262, gain_min_db = 70.95 |
| loop | pm_min_deg = 68.63 |
| cmloop | pm_min_deg = 41.77 |
| zener | pm_deg = 73.01, ugf_mhz = 119, vicm_v = 1.35 |
| startup | failed: t_enable=5.0437e-08, t_supply=1.49e-07, t_ok=1.1933e-07, final=0.00014046..0.00016283, t_in=1.0741e-07..2.0457e-07, settle_ns=81.722, enable_settle_ns=81.722, ramp_settle_ns=55.575, ok_delay_ns=68.895 |
| wake | settle_ns = 365.6, gain_error_pct = 0.06028, ready_margin_ns = 105.5 |
| shifter | rise_s = 2.126e-09, fall_s = 7.882e-10, outb_fall = 9.942e-10, outb_rise = 2.176e-09, idd_high = -7.977e-08, idd_low = -9.712e-08, delay_ns = 2.126, static_na = 97.12 |
| hold | idd = -0.0004594, ip_before = -1.194e-12, im_before = 8.886e-13, ip_after = -1.988e-12, im_after = 7.494e-14, vp_before = 1.75, vp_after = 1.95, vm_before = 1.25, vm_after = 1.45, idd_ua = 459.4, out_ua = 1.988e-06, rout_kohm = 2.461e+08 |

Rows missed: cmfb_phase_margin 41.7721 (at least 45); ugf_spread 1.26197 (at most 1.2).

## ss_hot, res and cap low

`--corner ss_hot_rc_low`

| Bench | Figures |
|---|---|
| gm | ratio = 1.147, min_us = 215.3, max_us = 246.8 |
| ol | failed: the post of bench ol exited with 1: ol: response starts below unity; see build/crossings/ss_hot_rc_low/own/spec/ol/ss_hot_rc_low/post.log |
| loop | failed: the post of bench loop exited with 1: loop: response starts below unity; see build/crossings/ss_hot_rc_low/own/spec/loop/ss_hot_rc_low/post.log |
| cmloop | failed: the post of bench cmloop exited with 1: cmloop: loop gain is not positive at low frequency, check the sign; see build/crossings/ss_hot_rc_low/own/spec/cmloop/ss_hot_rc_low/post.log |
| zener | pm_deg = 71.35, ugf_mhz = 100.3, vicm_v = 1.35 |
| startup | failed: t_enable=5.0392e-08, t_supply=1.49e-07, t_ok=1.1758e-07, final=0.00022489..0.00025753, t_in=9.5331e-08..2.0396e-07, settle_ns=81.307, enable_settle_ns=81.307, ramp_settle_ns=54.96, ok_delay_ns=67.187 |
| wake | failed: the post of bench wake exited with 1: wake: no rising crossing of 0.8; see build/crossings/ss_hot_rc_low/own/spec/wake/ss_hot_rc_low/post.log |
| shifter | rise_s = 2.364e-09, fall_s = 7.956e-10, outb_fall = 1.091e-09, outb_rise = 2.371e-09, idd_high = -4.706e-08, idd_low = -2.542e-07, delay_ns = 2.364, static_na = 254.2 |
| hold | idd = -0.0006549, ip_before = -4.044e-10, im_before = -2.347e-10, ip_after = -3.942e-10, im_after = -2.551e-10, vp_before = 1.75, vp_after = 1.95, vm_before = 1.25, vm_after = 1.45, idd_ua = 654.9, out_ua = 0.0004043, rout_kohm = 9.824e+06 |

Rows missed: none.

## ff_cold, res and cap high

`--corner ff_cold_rc_high`

| Bench | Figures |
|---|---|
| gm | ratio = 1.131, min_us = 200.8, max_us = 227.2 |
| ol | ugf_min_mhz = 48.39, ugf_max_mhz = 55.67, ugf_ratio = 1.15, gain_min_db = 73.45 |
| loop | pm_min_deg = 77.51 |
| cmloop | pm_min_deg = 53.69 |
| zener | pm_deg = 69.5, ugf_mhz = 144.2, vicm_v = 1.44 |
| startup | failed: t_enable=5.0264e-08, t_supply=1.49e-07, t_ok=7.611e-08, final=9.0412e-05..0.00011005, t_in=1.1325e-07..1.8886e-07, settle_ns=68.748, enable_settle_ns=68.748, ramp_settle_ns=39.863, ok_delay_ns=25.846 |
| wake | settle_ns = 355.7, gain_error_pct = 0.03782, ready_margin_ns = 115.5 |
| shifter | rise_s = 1.077e-09, fall_s = 3.361e-10, outb_fall = 4.13e-10, outb_rise = 1.31e-09, idd_high = -3.525e-08, idd_low = -4.442e-08, delay_ns = 1.077, static_na = 44.42 |
| hold | idd = -0.0003317, ip_before = -2.928e-12, im_before = -1.072e-13, ip_after = -3.886e-12, im_after = -1.03e-12, vp_before = 2.05, vp_after = 2.25, vm_before = 1.55, vm_after = 1.75, idd_ua = 331.7, out_ua = 3.886e-06, rout_kohm = 2.09e+08 |

Rows missed: none.

## ff_hot, res and cap high

`--corner ff_hot_rc_high`

| Bench | Figures |
|---|---|
| gm | ratio = 1.14, min_us = 181.8, max_us = 207.3 |
| ol | ugf_min_mhz = 39.05, ugf_max_mhz = 46.52, ugf_ratio = 1.191, gain_min_db = 52.34 |
| loop | pm_min_deg = 74.67 |
| cmloop | pm_min_deg = 55.3 |
| zener | pm_deg = 68.69, ugf_mhz = 123.4, vicm_v = 1.62 |
| startup | failed: t_enable=5.0267e-08, t_supply=1.49e-07, t_ok=8.0309e-08, final=0.00013934..0.00016971, t_in=1.1443e-07..1.8281e-07, settle_ns=66.221, enable_settle_ns=66.221, ramp_settle_ns=33.811, ok_delay_ns=30.041 |
| wake | settle_ns = 475.4, gain_error_pct = 0.4754, ready_margin_ns = -4.205 |
| shifter | rise_s = 1.266e-09, fall_s = 3.606e-10, outb_fall = 4.877e-10, outb_rise = 1.49e-09, idd_high = -2.405e-08, idd_low = -1.663e-07, delay_ns = 1.266, static_na = 166.3 |
| hold | idd = -0.0004813, ip_before = -2.115e-09, im_before = -1.246e-09, ip_after = -2.273e-09, im_after = -1.382e-09, vp_before = 2.05, vp_after = 2.25, vm_before = 1.55, vm_after = 1.75, idd_ua = 481.3, out_ua = 0.002273, rout_kohm = 1.268e+06 |

Rows missed: dc_gain 52.3397 (at least 66); ready_margin -4.20555 (at least 0); ugf 39.0473 (at least 40).
