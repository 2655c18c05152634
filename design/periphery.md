Periphery benches, written by `tcam periphery` (src/tcam/benches/bench.py) from design/sizes.toml
and design/line_caps.toml, against the prediction in design/prediction.toml.

| bench | condition | figure | unit | bench value | predicted | off |
|---|---|---|---|---|---|---|
| driver | tt | drive_ps | ps | 603.1 | 653.3 | -7.7% |
| driver | tt | drive_rise_ps | ps | 576.9 | none |  |
| driver | tt | drive_fall_ps | ps | 603.1 | none |  |
| driver | tt | stage_ps | ps | 163.4 | none |  |
| driver | tt | stages_fo4 | FO4 | 1.653 | 1.65 | +0.2% |
| driver | tt | hold_v | V | 0.00161 | none |  |
| driver | tt | clk_ff | fF | 0.9307 | 0.93 | +0.1% |
| driver | tt | search_ff | fF | 1.259 | none |  |
| driver | tt | mask_ff | fF | 1.16 | none |  |
| driver | tt | clk_gate_ff | fF | 1.313 | none |  |
| driver | tt | search_gate_ff | fF | 1.17 | none |  |
| driver | tt | mask_gate_ff | fF | 1.252 | none |  |
| driver | tt | energy_keep_fj | fJ | 0.01147 | 0.01166 | -1.6% |
| driver | tt | energy_change_fj | fJ | 37.06 | 36.78 | +0.8% |
| driver | tt | energy_unmask_fj | fJ | 34.49 | 36.78 | -6.2% |
| driver | tt | energy_mask_fj | fJ | 2.294 | none |  |
| driver | tt | energy_masked_fj | fJ | 0.001122 | none |  |
| driver | tt | c_sl_ff | fF | 26.82 | 26.82 | -0.0% |
| driver | tt | keep_ff | fF | 0.009836 | 0.01 | -1.6% |
| driver | tt | change_ff | fF | 4.953 | none |  |
| driver | tt | unmask_ff | fF | 2.748 | none |  |
| driver | tt | change_mean_ff | fF | 4.708 | 4.71 | -0.0% |
| driver | tt | energy_search_fj | fJ | 331.2 | 331.2 | -0.0% |
| driver | tt | energy_lines_fj | fJ | 281.6 | 281.6 | -0.0% |
| driver | tt | energy_drivers_fj | fJ | 49.6 | 49.63 | -0.1% |
| driver | ss_hot | drive_ps | ps | 806.9 | 824.9 | -2.2% |
| driver | ss_hot | drive_rise_ps | ps | 742.1 | none |  |
| driver | ss_hot | drive_fall_ps | ps | 806.9 | none |  |
| driver | ss_hot | stage_ps | ps | 219.8 | none |  |
| driver | ss_hot | stages_fo4 | FO4 | 1.765 | 1.65 | +7.0% |
| driver | ss_hot | hold_v | V | 0.00143 | none |  |
| driver | ss_hot | clk_ff | fF | 0.8926 | 0.93 | -4.0% |
| driver | ss_hot | search_ff | fF | 1.202 | none |  |
| driver | ss_hot | mask_ff | fF | 1.111 | none |  |
| driver | ss_hot | clk_gate_ff | fF | 1.255 | none |  |
| driver | ss_hot | search_gate_ff | fF | 1.12 | none |  |
| driver | ss_hot | mask_gate_ff | fF | 1.198 | none |  |
| driver | ss_hot | energy_keep_fj | fJ | 0.01423 | 0.01166 | +22.0% (over 10%) |
| driver | ss_hot | energy_change_fj | fJ | 36.57 | 36.41 | +0.4% |
| driver | ss_hot | energy_unmask_fj | fJ | 33.98 | 36.41 | -6.7% |
| driver | ss_hot | energy_mask_fj | fJ | 2.325 | none |  |
| driver | ss_hot | energy_masked_fj | fJ | 0.03081 | none |  |
| driver | ss_hot | c_sl_ff | fF | 26.5 | 26.5 | -0.0% |
| driver | ss_hot | keep_ff | fF | 0.0122 | 0.01 | +22.0% (over 10%) |
| driver | ss_hot | change_ff | fF | 4.848 | none |  |
| driver | ss_hot | unmask_ff | fF | 2.632 | none |  |
| driver | ss_hot | change_mean_ff | fF | 4.602 | 4.71 | -2.3% |
| driver | ss_hot | energy_search_fj | fJ | 326.8 | 327.9 | -0.3% |
| driver | ss_hot | energy_lines_fj | fJ | 278.2 | 278.2 | -0.0% |
| driver | ss_hot | energy_drivers_fj | fJ | 48.54 | 49.63 | -2.2% |
| driver | ff_cold | drive_ps | ps | 467.8 | 497.6 | -6.0% |
| driver | ff_cold | drive_rise_ps | ps | 429.4 | none |  |
| driver | ff_cold | drive_fall_ps | ps | 467.8 | none |  |
| driver | ff_cold | stage_ps | ps | 117.9 | none |  |
| driver | ff_cold | stages_fo4 | FO4 | 1.515 | 1.65 | -8.2% |
| driver | ff_cold | hold_v | V | 0.0017 | none |  |
| driver | ff_cold | clk_ff | fF | 0.9809 | 0.93 | +5.5% |
| driver | ff_cold | search_ff | fF | 1.335 | none |  |
| driver | ff_cold | mask_ff | fF | 1.231 | none |  |
| driver | ff_cold | clk_gate_ff | fF | 1.371 | none |  |
| driver | ff_cold | search_gate_ff | fF | 1.222 | none |  |
| driver | ff_cold | mask_gate_ff | fF | 1.308 | none |  |
| driver | ff_cold | energy_keep_fj | fJ | 0.01146 | 0.01166 | -1.8% |
| driver | ff_cold | energy_change_fj | fJ | 37.77 | 37.28 | +1.3% |
| driver | ff_cold | energy_unmask_fj | fJ | 35.19 | 37.28 | -5.6% |
| driver | ff_cold | energy_mask_fj | fJ | 2.303 | none |  |
| driver | ff_cold | energy_masked_fj | fJ | -0.03518 | none |  |
| driver | ff_cold | c_sl_ff | fF | 27.26 | 27.26 | +0.0% |
| driver | ff_cold | keep_ff | fF | 0.009824 | 0.01 | -1.8% |
| driver | ff_cold | change_ff | fF | 5.123 | none |  |
| driver | ff_cold | unmask_ff | fF | 2.911 | none |  |
| driver | ff_cold | change_mean_ff | fF | 4.877 | 4.71 | +3.5% |
| driver | ff_cold | energy_search_fj | fJ | 337.5 | 335.8 | +0.5% |
| driver | ff_cold | energy_lines_fj | fJ | 286.1 | 286.1 | -0.0% |
| driver | ff_cold | energy_drivers_fj | fJ | 51.38 | 49.63 | +3.5% |
| driver | ff_hot | drive_ps | ps | 520.3 | 507 | +2.6% |
| driver | ff_hot | drive_rise_ps | ps | 450.6 | none |  |
| driver | ff_hot | drive_fall_ps | ps | 520.3 | none |  |
| driver | ff_hot | stage_ps | ps | 122.6 | none |  |
| driver | ff_hot | stages_fo4 | FO4 | 1.579 | 1.65 | -4.3% |
| driver | ff_hot | hold_v | V | 0.00143 | none |  |
| driver | ff_hot | clk_ff | fF | 0.9939 | 0.93 | +6.9% |
| driver | ff_hot | search_ff | fF | 1.338 | none |  |
| driver | ff_hot | mask_ff | fF | 1.248 | none |  |
| driver | ff_hot | clk_gate_ff | fF | 1.331 | none |  |
| driver | ff_hot | search_gate_ff | fF | 1.19 | none |  |
| driver | ff_hot | mask_gate_ff | fF | 1.273 | none |  |
| driver | ff_hot | energy_keep_fj | fJ | 0.1052 | 0.01166 | +801.7% (over 10%) |
| driver | ff_hot | energy_change_fj | fJ | 37.83 | 37.23 | +1.6% |
| driver | ff_hot | energy_unmask_fj | fJ | 35.23 | 37.23 | -5.4% |
| driver | ff_hot | energy_mask_fj | fJ | 2.364 | none |  |
| driver | ff_hot | energy_masked_fj | fJ | -0.01649 | none |  |
| driver | ff_hot | c_sl_ff | fF | 27.21 | 27.21 | -0.0% |
| driver | ff_hot | keep_ff | fF | 0.09017 | 0.01 | +801.7% (over 10%) |
| driver | ff_hot | change_ff | fF | 5.226 | none |  |
| driver | ff_hot | unmask_ff | fF | 3.002 | none |  |
| driver | ff_hot | change_mean_ff | fF | 4.979 | 4.71 | +5.7% |
| driver | ff_hot | energy_search_fj | fJ | 339.5 | 335.2 | +1.3% |
| driver | ff_hot | energy_lines_fj | fJ | 285.6 | 285.6 | +0.0% |
| driver | ff_hot | energy_drivers_fj | fJ | 53.95 | 49.63 | +8.7% |
| charge | tt | i_ml_ua | uA | 19.86 | 19.83 | +0.1% |
| charge | tt | i_level_ua | uA | 19.89 | none |  |
| charge | tt | replica_ua | uA | 20.55 | none |  |
| charge | tt | level_ratio |  | 0.968 | none |  |
| charge | tt | precharge_ps | ps | 834.2 | none |  |
| charge | tt | kick_mv_2 | mV | 0.8621 | none |  |
| charge | tt | kick_mv_17 | mV | 7.308 | none |  |
| charge | tt | race_current_ratio_2 |  | 1.005 | none |  |
| charge | tt | race_current_ratio_17 |  | 1.042 | none |  |
| charge | tt | kick_recovery_ns | ns | 0.0496 | none |  |
| charge | tt | hold_recovery_ns | ns | 756.7 | none |  |
| charge | tt | chgb_energy_fj | fJ | 10.02 | none |  |
| charge | ss_hot | i_ml_ua | uA | 15.34 | 15.31 | +0.1% |
| charge | ss_hot | i_level_ua | uA | 15.36 | none |  |
| charge | ss_hot | replica_ua | uA | 15.94 | none |  |
| charge | ss_hot | level_ratio |  | 0.9636 | none |  |
| charge | ss_hot | precharge_ps | ps | 1112 | none |  |
| charge | ss_hot | kick_mv_2 | mV | 0.8775 | none |  |
| charge | ss_hot | kick_mv_17 | mV | 7.478 | none |  |
| charge | ss_hot | race_current_ratio_2 |  | 1.003 | none |  |
| charge | ss_hot | race_current_ratio_17 |  | 1.039 | none |  |
| charge | ss_hot | kick_recovery_ns | ns | 0.1008 | none |  |
| charge | ss_hot | hold_recovery_ns | ns | 935.9 | none |  |
| charge | ss_hot | chgb_energy_fj | fJ | 9.641 | none |  |
| charge | ff_cold | i_ml_ua | uA | 23.22 | 23.12 | +0.4% |
| charge | ff_cold | i_level_ua | uA | 23.25 | none |  |
| charge | ff_cold | replica_ua | uA | 23.42 | none |  |
| charge | ff_cold | level_ratio |  | 0.9929 | none |  |
| charge | ff_cold | precharge_ps | ps | 697.2 | none |  |
| charge | ff_cold | kick_mv_2 | mV | 0.8604 | none |  |
| charge | ff_cold | kick_mv_17 | mV | 7.336 | none |  |
| charge | ff_cold | race_current_ratio_2 |  | 1.005 | none |  |
| charge | ff_cold | race_current_ratio_17 |  | 1.047 | none |  |
| charge | ff_cold | kick_recovery_ns | ns | 0.0496 | none |  |
| charge | ff_cold | hold_recovery_ns | ns | 697.7 | none |  |
| charge | ff_cold | chgb_energy_fj | fJ | 10.26 | none |  |
| charge | ff_hot | i_ml_ua | uA | 22.15 | 22.03 | +0.6% |
| charge | ff_hot | i_level_ua | uA | 22.17 | none |  |
| charge | ff_hot | replica_ua | uA | 22.96 | none |  |
| charge | ff_hot | level_ratio |  | 0.9656 | none |  |
| charge | ff_hot | precharge_ps | ps | 899.3 | none |  |
| charge | ff_hot | kick_mv_2 | mV | 1.044 | none |  |
| charge | ff_hot | kick_mv_17 | mV | 8.86 | none |  |
| charge | ff_hot | race_current_ratio_2 |  | 1.005 | none |  |
| charge | ff_hot | race_current_ratio_17 |  | 1.044 | none |  |
| charge | ff_hot | kick_recovery_ns | ns | 0.1008 | none |  |
| charge | ff_hot | hold_recovery_ns | ns | 859.6 | none |  |
| charge | ff_hot | chgb_energy_fj | fJ | 9.969 | none |  |
| charge | tt_0v9 | i_ml_ua | uA | 9.343 | 11.89 | -21.4% (over 10%) |
| charge | tt_0v9 | i_level_ua | uA | 9.369 | none |  |
| charge | tt_0v9 | replica_ua | uA | 9.662 | none |  |
| charge | tt_0v9 | level_ratio |  | 0.9697 | none |  |
| charge | tt_0v9 | precharge_ps | ps | 1317 | none |  |
| charge | tt_0v9 | kick_mv_2 | mV | 0.6295 | none |  |
| charge | tt_0v9 | kick_mv_17 | mV | 5.365 | none |  |
| charge | tt_0v9 | race_current_ratio_2 |  | 1.003 | none |  |
| charge | tt_0v9 | race_current_ratio_17 |  | 1.042 | none |  |
| charge | tt_0v9 | kick_recovery_ns | ns | 0.1008 | none |  |
| charge | tt_0v9 | hold_recovery_ns | ns | 974.2 | none |  |
| charge | tt_0v9 | chgb_energy_fj | fJ | 6.951 | none |  |
| charge | ss_hot_0v9 | i_ml_ua | uA | 7.578 | 9.141 | -17.1% (over 10%) |
| charge | ss_hot_0v9 | i_level_ua | uA | 7.599 | none |  |
| charge | ss_hot_0v9 | replica_ua | uA | 7.949 | none |  |
| charge | ss_hot_0v9 | level_ratio |  | 0.956 | none |  |
| charge | ss_hot_0v9 | precharge_ps | ps | 1750 | none |  |
| charge | ss_hot_0v9 | kick_mv_2 | mV | 0.6532 | none |  |
| charge | ss_hot_0v9 | kick_mv_17 | mV | 5.537 | none |  |
| charge | ss_hot_0v9 | race_current_ratio_2 |  | 1.004 | none |  |
| charge | ss_hot_0v9 | race_current_ratio_17 |  | 1.04 | none |  |
| charge | ss_hot_0v9 | kick_recovery_ns | ns | 0.1008 | none |  |
| charge | ss_hot_0v9 | hold_recovery_ns | ns | 1181 | none |  |
| charge | ss_hot_0v9 | chgb_energy_fj | fJ | 6.728 | none |  |
| comparator | tt | comparator_delay_ps | ps | 531.3 | 496.1 | +7.1% |
| comparator | tt | comparator_delay_match_ps | ps | 429 | none |  |
| comparator | tt | comparator_delay_mismatch_ps | ps | 531.3 | none |  |
| comparator | tt | comparator_strobe_fall_ps | ps | 92.53 | none |  |
| comparator | tt | comparator_energy_fj | fJ | 8.007 | 8.104 | -1.2% |
| comparator | tt | comparator_energy_toggle_fj | fJ | 11.68 | 11.88 | -1.7% |
| comparator | tt | comparators_fj | fJ | 143.5 | 145.3 | -1.3% |
| comparator | tt | comparator_kickback_fc | fC | 1.118 | 1.153 | -3.0% |
| comparator | tt | comparator_kickback_ml_fc | fC | 1.134 | 1.173 | -3.3% |
| comparator | tt | comparator_kick_mv | mV | 2.086 | -2.587 | +180.6% (over 10%) |
| comparator | tt | comparator_input_cap_ff | fF | 0.8612 | 0.8612 | +0.0% |
| comparator | ss_hot | comparator_delay_ps | ps | 691.7 | 644.4 | +7.3% |
| comparator | ss_hot | comparator_delay_match_ps | ps | 546.2 | none |  |
| comparator | ss_hot | comparator_delay_mismatch_ps | ps | 691.7 | none |  |
| comparator | ss_hot | comparator_strobe_fall_ps | ps | 117.6 | none |  |
| comparator | ss_hot | comparator_energy_fj | fJ | 8.068 | 8.219 | -1.8% |
| comparator | ss_hot | comparator_energy_toggle_fj | fJ | 11.72 | 11.97 | -2.1% |
| comparator | ss_hot | comparators_fj | fJ | 144.5 | 147.2 | -1.9% |
| comparator | ss_hot | comparator_kickback_fc | fC | 1.07 | 1.116 | -4.1% |
| comparator | ss_hot | comparator_kickback_ml_fc | fC | 1.087 | 1.135 | -4.3% |
| comparator | ss_hot | comparator_kick_mv | mV | 0.6371 | -2.582 | +124.7% (over 10%) |
| comparator | ss_hot | comparator_input_cap_ff | fF | 0.8362 | 0.8363 | -0.0% |
| comparator_offset | tt | comparator_offset_mean_mv | mV | -1.194 | none |  |
| comparator_offset | tt | comparator_offset_sigma_mv | mV | 18.77 | 18.32 | +2.5% |
| comparator_offset | tt | comparator_offset_worst_mv | mV | -40 | none |  |
| comparator_offset | tt | comparator_hysteresis_worst_mv | mV | -0.5 | none |  |
| comparator_offset | tt | comparator_band_worst_mv | mV | 3.5 | none |  |
| comparator_offset | tt | comparator_undecided |  | 13 | none |  |
| comparator_offset | tt | comparator_offset_samples |  | 40 | none |  |
| comparator_offset | ff_hot | comparator_offset_mean_mv | mV | -1.694 | none |  |
| comparator_offset | ff_hot | comparator_offset_sigma_mv | mV | 22.54 | 22.58 | -0.2% |
| comparator_offset | ff_hot | comparator_offset_worst_mv | mV | 47 | none |  |
| comparator_offset | ff_hot | comparator_hysteresis_worst_mv | mV | 4 | none |  |
| comparator_offset | ff_hot | comparator_band_worst_mv | mV | 2.5 | none |  |
| comparator_offset | ff_hot | comparator_undecided |  | 0 | none |  |
| comparator_offset | ff_hot | comparator_offset_samples |  | 40 | none |  |
| bias | tt | vref_v | V | 0.1503 | 0.1503 | +0.1% |
| bias | tt | vdet_v | V | 0.1033 | 0.1031 | +0.1% |
| bias | tt | vbias_v | V | 0.424 | none |  |
| bias | tt | k |  | 0.669 | 0.65 | +2.9% |
| bias | tt | line_ua | uA | 19.89 | none |  |
| bias | tt | static_ua | uA | 6.639 | 6.544 | +1.4% |
| bias | tt | startup_ns | ns | 177 | none |  |
| bias | tt | bias_startup_ns | ns | 2019 | none |  |
| bias | tt | vref_cap_pf | pF | 0.7908 | none |  |
| bias | tt | vbias_cap_pf | pF | 3.68 | none |  |
| bias | tt | static_energy_fj | fJ | 27.24 | 26.37 | +3.3% |
| bias | ss_hot | vref_v | V | 0.1521 | 0.1523 | -0.1% |
| bias | ss_hot | vdet_v | V | 0.105 | 0.105 | +0.0% |
| bias | ss_hot | vbias_v | V | 0.4378 | none |  |
| bias | ss_hot | k |  | 0.6707 | 0.65 | +3.2% |
| bias | ss_hot | line_ua | uA | 15.36 | none |  |
| bias | ss_hot | static_ua | uA | 5.16 | 5.054 | +2.1% |
| bias | ss_hot | startup_ns | ns | 255 | none |  |
| bias | ss_hot | bias_startup_ns | ns | 2475 | none |  |
| bias | ss_hot | vref_cap_pf | pF | 0.7555 | none |  |
| bias | ss_hot | vbias_cap_pf | pF | 3.452 | none |  |
| bias | ss_hot | static_energy_fj | fJ | 21.17 | 20.5 | +3.3% |
| bias | ff_cold | vref_v | V | 0.1438 | 0.1437 | +0.1% |
| bias | ff_cold | vdet_v | V | 0.09902 | 0.09893 | +0.1% |
| bias | ff_cold | vbias_v | V | 0.454 | none |  |
| bias | ff_cold | k |  | 0.6886 | 0.65 | +5.9% |
| bias | ff_cold | line_ua | uA | 23.25 | none |  |
| bias | ff_cold | static_ua | uA | 7.566 | 7.629 | -0.8% |
| bias | ff_cold | startup_ns | ns | 141 | none |  |
| bias | ff_cold | bias_startup_ns | ns | 1755 | none |  |
| bias | ff_cold | vref_cap_pf | pF | 0.8252 | none |  |
| bias | ff_cold | vbias_cap_pf | pF | 3.874 | none |  |
| bias | ff_cold | static_energy_fj | fJ | 31.05 | 30.13 | +3.1% |
| bias | ff_hot | vref_v | V | 0.1766 | 0.1767 | -0.1% |
| bias | ff_hot | vdet_v | V | 0.1259 | 0.1259 | +0.0% |
| bias | ff_hot | vbias_v | V | 0.4866 | none |  |
| bias | ff_hot | k |  | 0.6919 | 0.65 | +6.5% |
| bias | ff_hot | line_ua | uA | 22.17 | none |  |
| bias | ff_hot | static_ua | uA | 7.299 | 7.269 | +0.4% |
| bias | ff_hot | startup_ns | ns | 135 | none |  |
| bias | ff_hot | bias_startup_ns | ns | 1905 | none |  |
| bias | ff_hot | vref_cap_pf | pF | 0.8002 | none |  |
| bias | ff_hot | vbias_cap_pf | pF | 3.703 | none |  |
| bias | ff_hot | static_energy_fj | fJ | 29.96 | 28.97 | +3.4% |
| bias | tt_0v9 | vref_v | V | 0.1104 | 0.15 | -26.4% (over 10%) |
| bias | tt_0v9 | vdet_v | V | 0.07426 | 0.102 | -27.2% (over 10%) |
| bias | tt_0v9 | vbias_v | V | 0.3407 | none |  |
| bias | tt_0v9 | k |  | 0.6538 | 0.65 | +0.6% |
| bias | tt_0v9 | line_ua | uA | 9.369 | none |  |
| bias | tt_0v9 | static_ua | uA | 3.159 | 3.923 | -19.5% (over 10%) |
| bias | tt_0v9 | startup_ns | ns | 435 | none |  |
| bias | tt_0v9 | bias_startup_ns | ns | 3241 | none |  |
| bias | tt_0v9 | vref_cap_pf | pF | 0.7826 | none |  |
| bias | tt_0v9 | vbias_cap_pf | pF | 3.519 | none |  |
| bias | tt_0v9 | static_energy_fj | fJ | 10.8 | 13.06 | -17.3% (over 10%) |
| bias | ss_hot_0v9 | vref_v | V | 0.1193 | 0.15 | -20.4% (over 10%) |
| bias | ss_hot_0v9 | vdet_v | V | 0.08045 | 0.102 | -21.1% (over 10%) |
| bias | ss_hot_0v9 | vbias_v | V | 0.3541 | none |  |
| bias | ss_hot_0v9 | k |  | 0.6456 | 0.65 | -0.7% |
| bias | ss_hot_0v9 | line_ua | uA | 7.599 | none |  |
| bias | ss_hot_0v9 | static_ua | uA | 2.612 | 3.016 | -13.4% (over 10%) |
| bias | ss_hot_0v9 | startup_ns | ns | 543 | none |  |
| bias | ss_hot_0v9 | bias_startup_ns | ns | 3847 | none |  |
| bias | ss_hot_0v9 | vref_cap_pf | pF | 0.7425 | none |  |
| bias | ss_hot_0v9 | vbias_cap_pf | pF | 3.277 | none |  |
| bias | ss_hot_0v9 | static_energy_fj | fJ | 8.933 | 10.04 | -11.1% (over 10%) |
| kick | tt | kick_ml_mv | mV | 28.02 | none |  |
| kick | tt | kick_ml_match_mv | mV | 23.67 | none |  |
| kick | tt | kick_ml_mismatch_mv | mV | 28.02 | none |  |
| kick | tt | kick_ref_mv | mV | 25.5 | none |  |
| kick | tt | kick_match_mv | mV | -2.083 | none |  |
| kick | tt | kick_mismatch_mv | mV | 2.616 | none |  |
| kick | tt | kick_mv | mV | 2.616 | -2.587 | +201.1% (over 10%) |
| kick | tt | vref_step_mv | mV | 1.643 | none |  |
| kick | tt | vref_drift_mv | mV/search | -0.021 | none |  |
| kick | tt | vref_v | V | 0.1506 | 0.1503 | +0.2% |
| kick | ss_hot | kick_ml_mv | mV | 27.4 | none |  |
| kick | ss_hot | kick_ml_match_mv | mV | 22.79 | none |  |
| kick | ss_hot | kick_ml_mismatch_mv | mV | 27.4 | none |  |
| kick | ss_hot | kick_ref_mv | mV | 25.93 | none |  |
| kick | ss_hot | kick_match_mv | mV | -3.133 | none |  |
| kick | ss_hot | kick_mismatch_mv | mV | 1.517 | none |  |
| kick | ss_hot | kick_mv | mV | -3.133 | -2.582 | -21.4% (over 10%) |
| kick | ss_hot | vref_step_mv | mV | 1.487 | none |  |
| kick | ss_hot | vref_drift_mv | mV/search | 0.05433 | none |  |
| kick | ss_hot | vref_v | V | 0.1523 | 0.1523 | +0.0% |
| kick | ff_cold | kick_ml_mv | mV | 28.45 | none |  |
| kick | ff_cold | kick_ml_match_mv | mV | 25.03 | none |  |
| kick | ff_cold | kick_ml_mismatch_mv | mV | 28.45 | none |  |
| kick | ff_cold | kick_ref_mv | mV | 25.56 | none |  |
| kick | ff_cold | kick_match_mv | mV | -0.6523 | none |  |
| kick | ff_cold | kick_mismatch_mv | mV | 2.895 | none |  |
| kick | ff_cold | kick_mv | mV | 2.895 | -2.84 | +201.9% (over 10%) |
| kick | ff_cold | vref_step_mv | mV | 1.339 | none |  |
| kick | ff_cold | vref_drift_mv | mV/search | -0.1973 | none |  |
| kick | ff_cold | vref_v | V | 0.144 | 0.1437 | +0.2% |
| kick | ff_hot | kick_ml_mv | mV | 28.7 | none |  |
| kick | ff_hot | kick_ml_match_mv | mV | 25.42 | none |  |
| kick | ff_hot | kick_ml_mismatch_mv | mV | 28.7 | none |  |
| kick | ff_hot | kick_ref_mv | mV | 26.29 | none |  |
| kick | ff_hot | kick_match_mv | mV | -0.9332 | none |  |
| kick | ff_hot | kick_mismatch_mv | mV | 2.407 | none |  |
| kick | ff_hot | kick_mv | mV | 2.407 | -3.146 | +176.5% (over 10%) |
| kick | ff_hot | vref_step_mv | mV | -0.865 | none |  |
| kick | ff_hot | vref_drift_mv | mV/search | -0.3053 | none |  |
| kick | ff_hot | vref_v | V | 0.1768 | 0.1767 | +0.1% |
| detector | tt | detector_trip_v | V | 0.2609 | 0.1031 | +153.0% (over 10%) |
| detector | tt | detector_latency_ps | ps | 473.1 | 477.2 | -0.9% |
| detector | tt | detector_strobe_ps | ps | 684.8 | 722.3 | -5.2% |
| detector | tt | detector_energy_fj | fJ | 103 | 103.8 | -0.8% |
| detector | tt | detector_cells_ff | fF | 28.31 | none |  |
| detector | tt | detector_added_ff | fF | 15.01 | none |  |
| detector | ss_hot | detector_trip_v | V | 0.2663 | 0.105 | +153.6% (over 10%) |
| detector | ss_hot | detector_latency_ps | ps | 604 | 619.5 | -2.5% |
| detector | ss_hot | detector_strobe_ps | ps | 862.1 | 943.8 | -8.7% |
| detector | ss_hot | detector_energy_fj | fJ | 100.5 | 101 | -0.5% |
| detector | ss_hot | detector_cells_ff | fF | 31.68 | none |  |
| detector | ss_hot | detector_added_ff | fF | 11.77 | none |  |
| detector | ff_cold | detector_trip_v | V | 0.234 | 0.09893 | +136.5% (over 10%) |
| detector | ff_cold | detector_latency_ps | ps | 369.7 | 367.7 | +0.5% |
| detector | ff_cold | detector_strobe_ps | ps | 565.4 | 569.5 | -0.7% |
| detector | ff_cold | detector_energy_fj | fJ | 110 | 111.1 | -1.0% |
| detector | ff_cold | detector_cells_ff | fF | 22.04 | none |  |
| detector | ff_cold | detector_added_ff | fF | 21.35 | none |  |
| detector | ff_hot | detector_trip_v | V | 0.2372 | 0.1259 | +88.5% (over 10%) |
| detector | ff_hot | detector_latency_ps | ps | 322.2 | 341.9 | -5.8% |
| detector | ff_hot | detector_strobe_ps | ps | 480.5 | 612.5 | -21.6% (over 10%) |
| detector | ff_hot | detector_energy_fj | fJ | 125 | 127.4 | -1.8% |
| detector | ff_hot | detector_cells_ff | fF | 31.33 | none |  |
| detector | ff_hot | detector_added_ff | fF | 12.15 | none |  |
| detector | tt_0v9 | detector_trip_v | V | 0.284 | 0.102 | +178.4% (over 10%) |
| detector | tt_0v9 | detector_latency_ps | ps | 928.5 | 942.3 | -1.5% |
| detector | tt_0v9 | detector_strobe_ps | ps | 1316 | 1346 | -2.2% |
| detector | tt_0v9 | detector_energy_fj | fJ | 66.91 | 67.69 | -1.2% |
| detector | tt_0v9 | detector_cells_ff | fF | 29.63 | none |  |
| detector | tt_0v9 | detector_added_ff | fF | 13.69 | none |  |
| detector | ss_hot_0v9 | detector_trip_v | V | 0.2808 | 0.102 | +175.3% (over 10%) |
| detector | ss_hot_0v9 | detector_latency_ps | ps | 1171 | 1205 | -2.8% |
| detector | ss_hot_0v9 | detector_strobe_ps | ps | 1667 | 1731 | -3.7% |
| detector | ss_hot_0v9 | detector_energy_fj | fJ | 65.85 | 66.56 | -1.1% |
| detector | ss_hot_0v9 | detector_cells_ff | fF | 31.11 | none |  |
| detector | ss_hot_0v9 | detector_added_ff | fF | 12.34 | none |  |
| detector_offset | tt | detector_trip_mean_v | V | 0.1132 | none |  |
| detector_offset | tt | detector_sigma_mv | mV | 2.205 | 3 | -26.5% (over 10%) |
| detector_offset | tt | detector_trip_worst_mv | mV | 15.97 | none |  |
| detector_offset | tt | detector_offset_samples |  | 40 | none |  |
| detector_offset | ff_hot | detector_trip_mean_v | V | 0.1128 | none |  |
| detector_offset | ff_hot | detector_sigma_mv | mV | 2.768 | 3 | -7.7% |
| detector_offset | ff_hot | detector_trip_worst_mv | mV | 15.87 | none |  |
| detector_offset | ff_hot | detector_offset_samples |  | 40 | none |  |
| detector_trip | tt | detector_level_mean_v | V | 0.2611 | none |  |
| detector_trip | tt | detector_level_sigma_mv | mV | 7.939 | 3 | +164.6% (over 10%) |
| detector_trip | tt | detector_level_high_v | V | 0.279 | none |  |
| detector_trip | tt | detector_latency_mean_ps | ps | 473.9 | 477.2 | -0.7% |
| detector_trip | tt | detector_latency_sigma_ps | ps | 21.35 | none |  |
| detector_trip | tt | detector_latency_worst_ps | ps | 520.5 | none |  |
| detector_trip | tt | detector_strobe_sigma_ps | ps | 21.86 | 22 | -0.7% |
| detector_trip | tt | detector_trip_samples |  | 40 | none |  |
| detector_trip | ss_hot | detector_level_mean_v | V | 0.2665 | none |  |
| detector_trip | ss_hot | detector_level_sigma_mv | mV | 8.03 | 3 | +167.7% (over 10%) |
| detector_trip | ss_hot | detector_level_high_v | V | 0.2853 | none |  |
| detector_trip | ss_hot | detector_latency_mean_ps | ps | 605.6 | 619.5 | -2.2% |
| detector_trip | ss_hot | detector_latency_sigma_ps | ps | 27.09 | none |  |
| detector_trip | ss_hot | detector_latency_worst_ps | ps | 663 | none |  |
| detector_trip | ss_hot | detector_strobe_sigma_ps | ps | 27.82 | 28.1 | -1.0% |
| detector_trip | ss_hot | detector_trip_samples |  | 40 | none |  |
| detector_trip | ff_cold | detector_level_mean_v | V | 0.234 | none |  |
| detector_trip | ff_cold | detector_level_sigma_mv | mV | 6.319 | 3 | +110.6% (over 10%) |
| detector_trip | ff_cold | detector_level_high_v | V | 0.2486 | none |  |
| detector_trip | ff_cold | detector_latency_mean_ps | ps | 370.3 | 367.7 | +0.7% |
| detector_trip | ff_cold | detector_latency_sigma_ps | ps | 15.21 | none |  |
| detector_trip | ff_cold | detector_latency_worst_ps | ps | 404.2 | none |  |
| detector_trip | ff_cold | detector_strobe_sigma_ps | ps | 15.6 | 15.7 | -0.7% |
| detector_trip | ff_cold | detector_trip_samples |  | 40 | none |  |
| detector_trip | ff_hot | detector_level_mean_v | V | 0.2372 | none |  |
| detector_trip | ff_hot | detector_level_sigma_mv | mV | 4.849 | 3 | +61.6% (over 10%) |
| detector_trip | ff_hot | detector_level_high_v | V | 0.2471 | none |  |
| detector_trip | ff_hot | detector_latency_mean_ps | ps | 322.6 | 341.9 | -5.6% |
| detector_trip | ff_hot | detector_latency_sigma_ps | ps | 10.77 | none |  |
| detector_trip | ff_hot | detector_latency_worst_ps | ps | 344.3 | none |  |
| detector_trip | ff_hot | detector_strobe_sigma_ps | ps | 11.79 | 12.6 | -6.4% |
| detector_trip | ff_hot | detector_trip_samples |  | 40 | none |  |
| clock | tt | clock_pin_buffer_ps | ps | 59.38 | 59.29 | +0.2% |
| clock | tt | clock_release_ps | ps | 163 | 168 | -3.0% |
| clock | tt | clock_pre_ps | ps | 148.7 | none |  |
| clock | tt | clock_chgb_ps | ps | 163 | none |  |
| clock | tt | clock_clk_ps | ps | 165.4 | none |  |
| clock | tt | clock_charge_off_ps | ps | 92.07 | 98.81 | -6.8% |
| clock | tt | clock_pre_rise_ps | ps | 369.5 | none |  |
| clock | tt | clock_clk_fall_ps | ps | 206.7 | none |  |
| clock | tt | clock_energy_fj | fJ | 101.3 | 102.1 | -0.8% |
| clock | tt | clock_pre_load_ff | fF | 17.18 | 18.13 | -5.2% |
| clock | tt | clock_chgb_load_ff | fF | 15.76 | 15.81 | -0.3% |
| clock | tt | clock_clk_load_ff | fF | 33.18 | 32.88 | +0.9% |
| clock | tt | clock_strobe_input_ff | fF | 3.258 | none |  |
| clock | tt | clock_input_ff | fF | 2.463 | 2.47 | -0.3% |
| clock | tt | clock_internal_ff | fF | 20.71 | 20.7 | +0.1% |
| clock | tt | clock_release_stage_ps | ps | 103.6 | 108.7 | -4.7% |
| clock | ss_hot | clock_pin_buffer_ps | ps | 72.99 | 74.7 | -2.3% |
| clock | ss_hot | clock_release_ps | ps | 203.8 | 211.6 | -3.7% |
| clock | ss_hot | clock_pre_ps | ps | 187.8 | none |  |
| clock | ss_hot | clock_chgb_ps | ps | 203.8 | none |  |
| clock | ss_hot | clock_clk_ps | ps | 206.2 | none |  |
| clock | ss_hot | clock_charge_off_ps | ps | 113.8 | 124.5 | -8.6% |
| clock | ss_hot | clock_pre_rise_ps | ps | 473.2 | none |  |
| clock | ss_hot | clock_clk_fall_ps | ps | 261 | none |  |
| clock | ss_hot | clock_energy_fj | fJ | 99.21 | 101.2 | -1.9% |
| clock | ss_hot | clock_pre_load_ff | fF | 16.66 | 17.7 | -5.9% |
| clock | ss_hot | clock_chgb_load_ff | fF | 15.61 | 15.47 | +0.9% |
| clock | ss_hot | clock_clk_load_ff | fF | 32.57 | 32.88 | -0.9% |
| clock | ss_hot | clock_strobe_input_ff | fF | 3.135 | none |  |
| clock | ss_hot | clock_input_ff | fF | 2.364 | 2.47 | -4.3% |
| clock | ss_hot | clock_internal_ff | fF | 20.22 | 20.7 | -2.3% |
| clock | ss_hot | clock_release_stage_ps | ps | 130.8 | 136.9 | -4.5% |
| clock | ff_cold | clock_pin_buffer_ps | ps | 49.3 | 46.68 | +5.6% |
| clock | ff_cold | clock_release_ps | ps | 135.1 | 132.3 | +2.2% |
| clock | ff_cold | clock_pre_ps | ps | 120.9 | none |  |
| clock | ff_cold | clock_chgb_ps | ps | 135.1 | none |  |
| clock | ff_cold | clock_clk_ps | ps | 130.1 | none |  |
| clock | ff_cold | clock_charge_off_ps | ps | 71.94 | 77.8 | -7.5% |
| clock | ff_cold | clock_pre_rise_ps | ps | 278.1 | none |  |
| clock | ff_cold | clock_clk_fall_ps | ps | 164.5 | none |  |
| clock | ff_cold | clock_energy_fj | fJ | 104.6 | 103 | +1.5% |
| clock | ff_cold | clock_pre_load_ff | fF | 17.97 | 18.58 | -3.3% |
| clock | ff_cold | clock_chgb_load_ff | fF | 16.04 | 16.16 | -0.7% |
| clock | ff_cold | clock_clk_load_ff | fF | 33.99 | 32.88 | +3.4% |
| clock | ff_cold | clock_strobe_input_ff | fF | 3.42 | none |  |
| clock | ff_cold | clock_input_ff | fF | 2.583 | 2.47 | +4.6% |
| clock | ff_cold | clock_internal_ff | fF | 21.64 | 20.7 | +4.5% |
| clock | ff_cold | clock_release_stage_ps | ps | 85.83 | 85.58 | +0.3% |
| clock | ff_hot | clock_pin_buffer_ps | ps | 49.68 | 46.6 | +6.6% |
| clock | ff_hot | clock_release_ps | ps | 140.7 | 132 | +6.5% |
| clock | ff_hot | clock_pre_ps | ps | 124.4 | none |  |
| clock | ff_hot | clock_chgb_ps | ps | 140.7 | none |  |
| clock | ff_hot | clock_clk_ps | ps | 132.8 | none |  |
| clock | ff_hot | clock_charge_off_ps | ps | 73.13 | 77.67 | -5.8% |
| clock | ff_hot | clock_pre_rise_ps | ps | 285.6 | none |  |
| clock | ff_hot | clock_clk_fall_ps | ps | 170.7 | none |  |
| clock | ff_hot | clock_energy_fj | fJ | 105.4 | 102.4 | +2.9% |
| clock | ff_hot | clock_pre_load_ff | fF | 18.07 | 18.33 | -1.4% |
| clock | ff_hot | clock_chgb_load_ff | fF | 15.87 | 15.92 | -0.3% |
| clock | ff_hot | clock_clk_load_ff | fF | 34.25 | 32.88 | +4.2% |
| clock | ff_hot | clock_strobe_input_ff | fF | 3.476 | none |  |
| clock | ff_hot | clock_input_ff | fF | 2.569 | 2.47 | +4.0% |
| clock | ff_hot | clock_internal_ff | fF | 22.21 | 20.7 | +7.3% |
| clock | ff_hot | clock_release_stage_ps | ps | 91 | 85.44 | +6.5% |
| pins | tt | pin_clk_low_ff | fF | 1.683 | none |  |
| pins | tt | pin_clk_high_ff | fF | 1.888 | none |  |
| pins | tt | pin_clk_rise_ff | fF | 2.466 | none |  |
| pins | tt | pin_clk_fall_ff | fF | 2.467 | none |  |
| pins | tt | pin_clk_mid_rise_ff | fF | 1.82 | none |  |
| pins | tt | pin_clk_mid_fall_ff | fF | 1.834 | none |  |
| pins | tt | pin_clk_mid_ac_ff | fF | 8.239 | none |  |
| pins | tt | pin_search_low_ff | fF | 0.9311 | none |  |
| pins | tt | pin_search_high_ff | fF | 0.9379 | none |  |
| pins | tt | pin_search_rise_ff | fF | 1.271 | none |  |
| pins | tt | pin_search_fall_ff | fF | 1.271 | none |  |
| pins | tt | pin_search_mid_rise_ff | fF | 1.017 | none |  |
| pins | tt | pin_search_mid_fall_ff | fF | 0.966 | none |  |
| pins | tt | pin_search_mid_ac_ff | fF | 3.241 | none |  |
| pins | tt | pin_mask_low_ff | fF | 1.026 | none |  |
| pins | tt | pin_mask_high_ff | fF | 0.9824 | none |  |
| pins | tt | pin_mask_rise_ff | fF | 1.175 | none |  |
| pins | tt | pin_mask_fall_ff | fF | 1.175 | none |  |
| pins | tt | pin_mask_mid_rise_ff | fF | 1.051 | none |  |
| pins | tt | pin_mask_mid_fall_ff | fF | 1.031 | none |  |
| pins | tt | pin_mask_mid_ac_ff | fF | 1.416 | none |  |
| pins | tt | pin_clk_ff | fF | 2.467 | 2.47 | -0.1% |
| pins | tt | pin_search_ff | fF | 1.271 | 1.26 | +0.9% |
| pins | tt | pin_mask_ff | fF | 1.175 | 1.16 | +1.3% |
| pins | tt | pin_worst_ff | fF | 2.467 | none |  |
| pins | tt | pin_clk_low_hand_ff | fF | 1.739 | none |  |
| pins | tt | pin_clk_high_hand_ff | fF | 1.933 | none |  |
