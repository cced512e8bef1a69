# Block benches at the crossing corners

Written by scripts/crossings.py (`make crossings`) from the run of `signoff sim records/crossings.toml loops dcloop backend startup --schematic --samples 0 --corner ss_cold,ss_hot,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs`. Each figure that a row judges shows whether it meets that row's limit. A case without a figure gave none in that run, for the reason listed below its table.

Every judged figure meets its row at every case.

## loops

| Figure | Row | Limit | ss_cold | ss_hot | ff_hot_3v0 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|
| tia_bw_mhz | tia_bandwidth | at least 1.5 | 2.013 (meets) | 1.696 (meets) | 2.562 (meets) | 3.009 (meets) | 1.73 (meets) |
| dcloop_bw_khz | dcloop_bandwidth | at least 0.5, at most 2 | 0.8322 (meets) | 0.8247 (meets) | 1.233 (meets) | 1.241 (meets) | 0.8261 (meets) |
| tia_pm_deg | tia_stability | at least 45 | 97.08 (meets) | 95.75 (meets) | 87.44 (meets) | 88.01 (meets) | 95.66 (meets) |
| int1_pm_deg | int1_stability | at least 45 | 93.59 (meets) | 78.6 (meets) | 71.22 (meets) | 80.92 (meets) | 83.44 (meets) |
| int2_pm_deg | int2_stability | at least 45 | 103.5 (meets) | 89.28 (meets) | 79.61 (meets) | 88.12 (meets) | 93.09 (meets) |
| dcloop_pm_deg | dcloop_stability | at least 45 | 73.29 (meets) | 72.57 (meets) | 72.45 (meets) | 73.17 (meets) | 72.62 (meets) |
| dcloop_fast_pm_deg | dcloop_fast_stability | at least 45 | 64.34 (meets) | 61.31 (meets) | 56.53 (meets) | 60.44 (meets) | 61.42 (meets) |
| post_pm_deg | post_stability | at least 45 | 65.73 (meets) | 65.78 (meets) | 59.68 (meets) | 59.47 (meets) | 65.69 (meets) |
| cmfb_pm_deg | cmfb_stability | at least 45 | 63.1 (meets) | 61.69 (meets) | 54.72 (meets) | 56.78 (meets) | 61.02 (meets) |
| aux_pm_deg | aux_stability | at least 45 | 78.01 (meets) | 78.2 (meets) | 63.38 (meets) | 75.97 (meets) | 78.53 (meets) |
| vtia_n_mv |  |  | -0.364 | -0.8021 | -0.8464 | -0.1349 | -1.541 |
| vtia_residual_n_uv |  |  | 333.3 | 487.2 | 12.09 | 1.158 | 150.1 |
| vtia_drift_n_uv |  |  | 63.57 | 98.1 | 7.453 | 0.3756 | 32.61 |
| int2_n_v |  |  | 0.6484 | 0.661 | 0.5468 | 0.5341 | 0.6715 |
| int2_residual_n_mv |  |  | 0.0132 | 0.01891 | 0.0001248 | 0.0004679 | 0.005524 |
| vtia_z_mv |  |  | -0.3642 | -0.8019 | -0.8462 | -0.1348 | -1.541 |
| vtia_residual_z_uv |  |  | 140.1 | 239.6 | 16.96 | 26.69 | 101 |
| vtia_drift_z_uv |  |  | 26.46 | 48.89 | 8.376 | 12.77 | 17.64 |
| int2_z_v |  |  | 1.731 | 1.765 | 1.451 | 1.42 | 1.776 |
| int2_residual_z_mv |  |  | 0.005208 | 0.008735 | 0.0005687 | 0.001547 | 0.004726 |
| vtia_f_mv |  |  | -0.3639 | -0.7916 | -0.8327 | -0.1347 | -1.516 |
| vtia_residual_f_uv |  |  | 0.3602 | 0.8676 | 0.1556 | 0.292 | 0.03681 |
| vtia_drift_f_uv |  |  | 0.6036 | 0.1056 | 0.2419 | 0.9539 | 0.01747 |
| int2_f_v |  |  | 0.6484 | 0.661 | 0.5468 | 0.5341 | 0.6715 |
| int2_residual_f_mv |  |  | 0.0005708 | 0.0005908 | 0.0003441 | 0.0005314 | 5.867e-05 |
| vtia_p_mv |  |  | -17.28 | -13.37 | -7.362 | -7.181 | -15.26 |
| vtia_residual_p_uv |  |  | 0.1275 | 0.0729 | 0.027 | 0.06247 | 0.1048 |
| vtia_drift_p_uv |  |  | 0.0763 | 0.1392 | 0.05816 | 0.01445 | 0.04835 |
| int2_p_v |  |  | 0.6491 | 0.6615 | 0.5471 | 0.5344 | 0.6721 |
| int2_residual_p_mv |  |  | 9e-06 | 3.327e-06 | 2.58e-06 | 6.003e-06 | 5.759e-06 |
| vtia_q_mv |  |  | -17.27 | -13.37 | -7.36 | -7.179 | -15.26 |
| vtia_residual_q_uv |  |  | 0.004055 | 0.08232 | 0.003435 | 0.02852 | 0.05065 |
| vtia_drift_q_uv |  |  | 0.06485 | 0.04352 | 0.0162 | 0.03316 | 0.003763 |
| int2_q_v |  |  | 1.731 | 1.766 | 1.451 | 1.42 | 1.776 |
| int2_residual_q_mv |  |  | 2.455e-06 | 2.93e-06 | 1.277e-06 | 3.717e-06 | 6.592e-07 |

- ss_cold: n_error                                1.36477
- ss_hot: n_error                                1.33521
- ff_hot_3v0: n_error                                1.35311
- ss_cold_bcs: n_error                                1.40318
- ff_hot_wcs: n_error                                1.32487

## dcloop

| Figure | Row | Limit | ss_cold | ss_hot | ff_hot_3v0 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|
| shift_mv | dc_shift | at least -100, at most 100 | 7.5e-06 (meets) | -8.08e-05 (meets) | 0.0003065 (meets) | 0.0001028 (meets) | 0.000205 (meets) |
| vtia0_mv |  |  | -0.3689 | -0.8176 | -0.8376 | -0.1285 | -1.543 |
| vtia1_mv |  |  | -0.3689 | -0.8177 | -0.8373 | -0.1284 | -1.543 |
| residual0_mv |  |  | 0.0002091 | 0.0004696 | 8.32e-05 | 0.0003119 | 0.000986 |
| residual1_mv |  |  | 0.0004021 | 0.0007934 | 0.0005276 | 0.0003748 | 0.001137 |
| release0_mv |  |  | -1.626 | -2.766 | 3.142 | 3.709 | 3.029 |
| release1_mv |  |  | -5.181 | -7.324 | -1.412 | 0.1271 | -1.57 |
| int2_0_v |  |  | 1.698 | 1.736 | 1.427 | 1.393 | 1.746 |
| int2_1_v |  |  | 0.6161 | 0.632 | 0.5225 | 0.5074 | 0.6418 |

## backend

| Figure | Row | Limit | ss_cold | ss_hot | ff_hot_3v0 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|
| offset_na | offset (no mismatch) | at least -2, at most 2 | 1.461e-05 (meets) | 1.034e-06 (meets) | -7.857e-06 (meets) | 6.473e-06 (meets) | -3.193e-05 (meets) |
| iq_mismatch_pct | iq_mismatch (no mismatch) | at least -0.5, at most 0.5 | -1.413e-06 (meets, stretch) | -0.0003996 (meets, stretch) | 1.871e-06 (meets, stretch) | -1.124e-06 (meets, stretch) | 4.245e-06 (meets, stretch) |
| gain_i |  |  | 12.31 | 12.26 | 12.13 | 12.17 | 12.28 |
| gain_q |  |  | 12.31 | 12.26 | 12.13 | 12.17 | 12.28 |
| zt_equiv_mohm |  |  | 2.955 | 2.943 | 2.911 | 2.922 | 2.948 |
| crosstalk_pct |  |  | 1.376 | 3.047 | -3.747 | -5.136 | 2.911 |
| postamp_dc_mv |  |  | -0.3279 | -0.02174 | 0.2935 | -0.3822 | 0.6658 |
| buf_offset_mv |  |  | -0.007022 | 0.008216 | 0.02064 | -0.01285 | 0.04203 |
| postamp_ua |  |  | 178.6 | 178.9 | 178.9 | 176.4 | 181.5 |
| offset_step_na |  |  | -4.94e-06 | -3.132e-07 | 3.888e-06 | -4.982e-06 | 1.069e-05 |
| gain_i_raw |  |  | 10.56 | 10.42 | 11.17 | 11.27 | 10.44 |
| gain_q_raw |  |  | 10.56 | 10.42 | 11.17 | 11.27 | 10.44 |

## startup

| Figure | Row | Limit | ss_cold | ss_hot | ff_hot_3v0 | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|
| bias_us | startup | at most 50 | 10.83 (meets) | 11.24 (meets) | 8.066 (meets) | 7.831 (meets) | 11.05 (meets) |
| bias_a_us |  |  | 10.27 | 9.97 | 5.45 | 7.213 | 7.47 |
| bias_b_us |  |  | 10.83 | 11.24 | 8.066 | 7.831 | 11.05 |
| pdx_release_a_us |  |  | 1.389 | 0.9762 | -0.4742 | 0.9919 | -0.9653 |
| pdx_release_b_us |  |  | 1.95 | 2.202 | 1.733 | 1.602 | 2.465 |
| porb_release_a_us |  |  | 1.38 | 0.9643 | -0.4826 | 0.9839 | -0.973 |
| porb_release_b_us |  |  | 1.942 | 2.19 | 1.724 | 1.594 | 2.457 |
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
| pd_supply_ua |  |  | 3.477e-05 | 0.001052 | 0.03211 | 3.54e-05 | 0.03731 |
