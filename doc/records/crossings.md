# Block benches at the crossing corners

Written by scripts/crossings.py (`make crossings`) from the run of `signoff sim records/crossings.toml loops dcloop backend startup --schematic --samples 0 --corner ss_cold,ss_hot,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs`. Each figure that a row judges shows whether it meets that row's limit. A case without a figure gave none in that run, for the reason listed below its table.

| Bench | Case | Figure | Row | Verdict |
|---|---|---|---|---|
| loops | ss_hot | tia_bw_mhz | tia_bandwidth | misses |
| loops | ff_hot_wcs | tia_bw_mhz | tia_bandwidth | misses |
| loops | ff_hot_3v0 | aux_pm_deg | aux_stability | misses |

## loops

| Figure | Row | Limit | ss_cold | ss_hot | ff_hot_3v0 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|
| tia_bw_mhz | tia_bandwidth | at least 1.5 | 1.561 (meets) | 1.354 (misses) | 2.031 (meets) | 2.296 (meets) | 1.394 (misses) |
| dcloop_bw_khz | dcloop_bandwidth | at least 0.5, at most 2 | 0.8323 (meets) | 0.8249 (meets) | 1.234 (meets) | 1.241 (meets) | 0.8262 (meets) |
| tia_pm_deg | tia_stability | at least 45 | 108.2 (meets) | 107.2 (meets) | 98.2 (meets) | 99.11 (meets) | 107.4 (meets) |
| int1_pm_deg | int1_stability | at least 45 | 94.06 (meets) | 79.4 (meets) | 71.92 (meets) | 81.39 (meets) | 83.61 (meets) |
| int2_pm_deg | int2_stability | at least 45 | 103.9 (meets) | 89.71 (meets) | 80.3 (meets) | 88.62 (meets) | 93.71 (meets) |
| dcloop_pm_deg | dcloop_stability | at least 45 | 73.29 (meets) | 72.57 (meets) | 72.44 (meets) | 73.16 (meets) | 72.62 (meets) |
| dcloop_fast_pm_deg | dcloop_fast_stability | at least 45 | 64.26 (meets) | 61.16 (meets) | 56.48 (meets) | 60.36 (meets) | 61.46 (meets) |
| post_pm_deg | post_stability | at least 45 | 65.72 (meets) | 65.78 (meets) | 59.67 (meets) | 59.47 (meets) | 65.69 (meets) |
| cmfb_pm_deg | cmfb_stability | at least 45 | 63.1 (meets) | 61.69 (meets) | 54.72 (meets) | 56.78 (meets) | 61.02 (meets) |
| aux_pm_deg | aux_stability | at least 45 | 68.76 (meets) | 60.22 (meets) | 42.82 (misses) | 52.26 (meets) | 60.86 (meets) |
| vtia_n_mv |  |  | -0.365 | -0.8016 | -0.8448 | -0.1252 | -1.548 |
| vtia_residual_n_uv |  |  | 337.2 | 495.2 | 12.61 | 2.089 | 147.8 |
| vtia_drift_n_uv |  |  | 63.9 | 99.52 | 7.708 | 0.7129 | 32.01 |
| int2_n_v |  |  | 0.6484 | 0.661 | 0.5469 | 0.5342 | 0.6715 |
| int2_residual_n_mv |  |  | 0.01334 | 0.01986 | 0.0001174 | 0.0004412 | 0.005397 |
| vtia_z_mv |  |  | -0.3649 | -0.8016 | -0.8448 | -0.1252 | -1.548 |
| vtia_residual_z_uv |  |  | 147.4 | 253.2 | 14.81 | 25.16 | 86.31 |
| vtia_drift_z_uv |  |  | 27.95 | 51.18 | 7.293 | 12.06 | 14.41 |
| int2_z_v |  |  | 1.731 | 1.765 | 1.451 | 1.42 | 1.776 |
| int2_residual_z_mv |  |  | 0.005532 | 0.009268 | 0.0009611 | 0.001489 | 0.004241 |
| vtia_f_mv |  |  | -0.3649 | -0.791 | -0.8311 | -0.1251 | -1.523 |
| vtia_residual_f_uv |  |  | 0.2166 | 0.09355 | 0.1298 | 0.2136 | 0.844 |
| vtia_drift_f_uv |  |  | 0.3488 | 0.4775 | 0.2339 | 0.5174 | 0.3009 |
| int2_f_v |  |  | 0.6484 | 0.661 | 0.5469 | 0.5342 | 0.6715 |
| int2_residual_f_mv |  |  | 0.0005813 | 0.001848 | 0.0003768 | 0.0005135 | 0.000764 |
| vtia_p_mv |  |  | -6.546 | -6.707 | -4.926 | -3.653 | -7.625 |
| vtia_residual_p_uv |  |  | 0.04266 | 0.03402 | 0.01002 | 0.0125 | 0.02272 |
| vtia_drift_p_uv |  |  | 0.03078 | 0.00675 | 0.009219 | 0.02017 | 0.004789 |
| int2_p_v |  |  | 0.6487 | 0.6612 | 0.547 | 0.5343 | 0.6718 |
| int2_residual_p_mv |  |  | 4.275e-06 | 6.662e-07 | 1.851e-06 | 3.981e-06 | 2.121e-06 |
| vtia_q_mv |  |  | -6.545 | -6.706 | -4.924 | -3.652 | -7.624 |
| vtia_residual_q_uv |  |  | 0.01971 | 0.0241 | 0.03072 | 0.02655 | 0.01741 |
| vtia_drift_q_uv |  |  | 0.02838 | 0.05159 | 0.02587 | 0.001539 | 0.06246 |
| int2_q_v |  |  | 1.731 | 1.766 | 1.451 | 1.42 | 1.776 |
| int2_residual_q_mv |  |  | 1.999e-06 | 1.191e-06 | 1.001e-06 | 3.746e-06 | 9.785e-07 |

## dcloop

| Figure | Row | Limit | ss_cold | ss_hot | ff_hot_3v0 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|
| shift_mv | dc_shift | at least -100, at most 100 | 0.0006824 (meets) | -0.0001765 (meets) | -0.0002862 (meets) | -7.31e-05 (meets) | -0.000188 (meets) |
| vtia0_mv |  |  | -0.3687 | -0.8001 | -0.8359 | -0.1177 | -1.549 |
| vtia1_mv |  |  | -0.368 | -0.8002 | -0.8362 | -0.1177 | -1.549 |
| residual0_mv |  |  | 0.0003343 | 0.0001459 | 0.0003196 | 0.0001552 | 0.000909 |
| residual1_mv |  |  | 2.02e-05 | 0.0001694 | 5.05e-05 | 0.0001425 | 0.001206 |
| release0_mv |  |  | -1.812 | -2.93 | 2.9 | 3.511 | 2.752 |
| release1_mv |  |  | -5.272 | -7.391 | -1.472 | -0.01339 | -1.533 |
| int2_0_v |  |  | 1.698 | 1.737 | 1.427 | 1.393 | 1.746 |
| int2_1_v |  |  | 0.6161 | 0.6322 | 0.5225 | 0.5074 | 0.6418 |

## backend

| Figure | Row | Limit | ss_cold | ss_hot | ff_hot_3v0 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|
| offset_na | offset (no mismatch) | at least -2, at most 2 | 1.49e-05 (meets) | 7.822e-07 (meets) | -7.908e-06 (meets) | 6.448e-06 (meets) | -3.204e-05 (meets) |
| iq_mismatch_pct | iq_mismatch (no mismatch) | at least -0.5, at most 0.5 | 4.826e-06 (meets, stretch) | -0.000402 (meets, stretch) | 3.226e-06 (meets, stretch) | -1.565e-06 (meets, stretch) | 9.694e-07 (meets, stretch) |
| gain_i |  |  | 12.31 | 12.26 | 12.13 | 12.17 | 12.28 |
| gain_q |  |  | 12.31 | 12.26 | 12.13 | 12.17 | 12.28 |
| zt_equiv_mohm |  |  | 2.955 | 2.943 | 2.911 | 2.922 | 2.948 |
| crosstalk_pct |  |  | 1.376 | 3.047 | -3.747 | -5.136 | 2.911 |
| postamp_dc_mv |  |  | -0.3279 | -0.02174 | 0.2939 | -0.3822 | 0.6658 |
| buf_offset_mv |  |  | -0.007022 | 0.008216 | 0.02064 | -0.01285 | 0.04203 |
| postamp_ua |  |  | 178.6 | 178.9 | 178.9 | 176.4 | 181.5 |
| offset_step_na |  |  | -4.895e-06 | -3.436e-07 | 4.096e-06 | -4.939e-06 | 1.062e-05 |
| gain_i_raw |  |  | 10.56 | 10.42 | 11.17 | 11.27 | 10.44 |
| gain_q_raw |  |  | 10.56 | 10.42 | 11.17 | 11.27 | 10.44 |

## startup

| Figure | Row | Limit | ss_cold | ss_hot | ff_hot_3v0 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|
| bias_us | startup | at most 50 | 10.81 (meets) | 11.23 (meets) | 8.063 (meets) | 7.818 (meets) | 11.04 (meets) |
| bias_a_us |  |  | 10.24 | 9.963 | 5.43 | 7.209 | 7.45 |
| bias_b_us |  |  | 10.81 | 11.23 | 8.063 | 7.818 | 11.04 |
| pdx_release_a_us |  |  | 1.387 | 0.9837 | -0.4742 | 0.9897 | -0.9639 |
| pdx_release_b_us |  |  | 1.948 | 2.2 | 1.731 | 1.6 | 2.463 |
| porb_release_a_us |  |  | 1.378 | 0.9718 | -0.4826 | 0.9818 | -0.9716 |
| porb_release_b_us |  |  | 1.939 | 2.188 | 1.722 | 1.592 | 2.455 |
| shifter_powerup_ratio |  |  | 1 | 0.9996 | 0.9941 | 0.9998 | 0.9928 |
| shifter_rise_ns |  |  | 3 | 3.1 | 1.9 | 2.9 | 1.4 |
| shifter_fall_ns |  |  | 3.3 | 3.5 | 2.1 | 3.1 | 1.6 |
| shifter_duty_skew_ns |  |  | -0.3 | -0.4 | -0.2 | -0.2 | -0.2 |
| shifter_b_rise_ns |  |  | 3.9 | 4.3 | 2.6 | 3.7 | 2.1 |
| shifter_b_fall_ns |  |  | 3.6 | 3.9 | 2.5 | 3.5 | 1.9 |
| shifter_b_duty_skew_ns |  |  | 0.3 | 0.4 | 0.1 | 0.2 | 0.2 |
| vref |  |  | 1.73 | 1.765 | 1.451 | 1.42 | 1.776 |
| vrefb_offset_mv |  |  | 0.007 | 0.002 | 0.146 | 0.082 | 0.185 |
| ib_tia_ua |  |  | 5.001 | 5.004 | 5.017 | 5.001 | 5.035 |
| ib_dcl_ua |  |  | 5.001 | 5.004 | 5.017 | 5.001 | 5.035 |
| ib_post_ua |  |  | 5.001 | 5.004 | 5.017 | 5.001 | 5.035 |
| bias_supply_ua |  |  | 66.68 | 66.68 | 66.85 | 66.49 | 67.2 |
| pd_supply_ua |  |  | 3.478e-05 | 0.001053 | 0.03212 | 3.541e-05 | 0.03732 |
