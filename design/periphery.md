Periphery benches, written by `tcam periphery` (src/tcam/periphery/bench.py) from design/sizes.toml
and design/line_caps.toml, against the prediction in design/prediction.toml.

| bench | condition | figure | unit | bench value | predicted | off |
|---|---|---|---|---|---|---|
| driver | tt | drive_ps | ps | 1076 | 1076 | -0.0% |
| driver | tt | drive_rise_ps | ps | 1021 | none |  |
| driver | tt | drive_fall_ps | ps | 1076 | none |  |
| driver | tt | share_width_ps | ps | 256 | 256.9 | -0.4% |
| driver | tt | shared_level_v | V | 0.4223 | 0.4212 | +0.3% |
| driver | tt | energy_pulse_fj | fJ | 155.6 | 155.1 | +0.3% |
| driver | tt | energy_keep_fj | fJ | 4.359 | 4.362 | -0.1% |
| driver | tt | energy_clock_fj | fJ | 1.883 | 1.878 | +0.3% |
| driver | tt | energy_change_fj | fJ | 55.66 | 55.69 | -0.1% |
| driver | tt | energy_unmask_fj | fJ | 40.64 | 40.57 | +0.2% |
| driver | tt | energy_mask_fj | fJ | 9.001 | none |  |
| driver | tt | energy_search_fj | fJ | 741.5 | 741.1 | +0.0% |
| driver | tt | energy_keep_plain_fj | fJ | 2.425 | none |  |
| driver | tt | energy_clock_plain_fj | fJ | 2.761 | none |  |
| driver | tt | energy_change_plain_fj | fJ | 43.17 | 40.57 | +6.4% |
| driver | tt | energy_unmask_plain_fj | fJ | 38.17 | none |  |
| driver | tt | energy_mask_plain_fj | fJ | 4.872 | none |  |
| driver | tt | energy_search_plain_fj | fJ | 466.5 | none |  |
| driver | tt | sharing_saving_fj | fJ | -275 | none |  |
| driver | ss_hot | drive_ps | ps | 1407 | 1360 | +3.5% |
| driver | ss_hot | drive_rise_ps | ps | 1319 | none |  |
| driver | ss_hot | drive_fall_ps | ps | 1407 | none |  |
| driver | ss_hot | share_width_ps | ps | 338.6 | 323.7 | +4.6% |
| driver | ss_hot | shared_level_v | V | 0.4359 | 0.4212 | +3.5% |
| driver | ss_hot | energy_pulse_fj | fJ | 152.2 | 155.1 | -1.9% |
| driver | ss_hot | energy_keep_fj | fJ | 4.366 | 4.362 | +0.1% |
| driver | ss_hot | energy_clock_fj | fJ | 1.823 | 1.878 | -2.9% |
| driver | ss_hot | energy_change_fj | fJ | 54.69 | 55.3 | -1.1% |
| driver | ss_hot | energy_unmask_fj | fJ | 40.19 | 40.18 | +0.0% |
| driver | ss_hot | energy_mask_fj | fJ | 8.924 | none |  |
| driver | ss_hot | energy_search_fj | fJ | 729 | 737.6 | -1.2% |
| driver | ss_hot | energy_keep_plain_fj | fJ | 2.432 | none |  |
| driver | ss_hot | energy_clock_plain_fj | fJ | 2.668 | none |  |
| driver | ss_hot | energy_change_plain_fj | fJ | 42.62 | 40.18 | +6.1% |
| driver | ss_hot | energy_unmask_plain_fj | fJ | 37.56 | none |  |
| driver | ss_hot | energy_mask_plain_fj | fJ | 4.945 | none |  |
| driver | ss_hot | energy_search_plain_fj | fJ | 460.1 | none |  |
| driver | ss_hot | sharing_saving_fj | fJ | -268.8 | none |  |
| driver | ff_cold | drive_ps | ps | 832.2 | 825.1 | +0.9% |
| driver | ff_cold | drive_rise_ps | ps | 778.2 | none |  |
| driver | ff_cold | drive_fall_ps | ps | 832.2 | none |  |
| driver | ff_cold | share_width_ps | ps | 193.9 | 202.3 | -4.1% |
| driver | ff_cold | shared_level_v | V | 0.4182 | 0.4212 | -0.7% |
| driver | ff_cold | energy_pulse_fj | fJ | 159.7 | 155.1 | +2.9% |
| driver | ff_cold | energy_keep_fj | fJ | 4.436 | 4.362 | +1.7% |
| driver | ff_cold | energy_clock_fj | fJ | 1.986 | 1.878 | +5.8% |
| driver | ff_cold | energy_change_fj | fJ | 56.77 | 56.18 | +1.0% |
| driver | ff_cold | energy_unmask_fj | fJ | 41.7 | 41.12 | +1.4% |
| driver | ff_cold | energy_mask_fj | fJ | 9.242 | none |  |
| driver | ff_cold | energy_search_fj | fJ | 758.3 | 745.6 | +1.7% |
| driver | ff_cold | energy_keep_plain_fj | fJ | 2.461 | none |  |
| driver | ff_cold | energy_clock_plain_fj | fJ | 2.899 | none |  |
| driver | ff_cold | energy_change_plain_fj | fJ | 43.89 | 41.12 | +6.7% |
| driver | ff_cold | energy_unmask_plain_fj | fJ | 38.94 | none |  |
| driver | ff_cold | energy_mask_plain_fj | fJ | 4.9 | none |  |
| driver | ff_cold | energy_search_plain_fj | fJ | 475.8 | none |  |
| driver | ff_cold | sharing_saving_fj | fJ | -282.5 | none |  |
| driver | ff_hot | drive_ps | ps | 871.9 | 837.3 | +4.1% |
| driver | ff_hot | drive_rise_ps | ps | 799.2 | none |  |
| driver | ff_hot | drive_fall_ps | ps | 871.9 | none |  |
| driver | ff_hot | share_width_ps | ps | 201.6 | 201.9 | -0.2% |
| driver | ff_hot | shared_level_v | V | 0.4555 | 0.4212 | +8.1% |
| driver | ff_hot | energy_pulse_fj | fJ | 159.7 | 155.1 | +3.0% |
| driver | ff_hot | energy_keep_fj | fJ | 5.061 | 4.362 | +16.0% (over 10%) |
| driver | ff_hot | energy_clock_fj | fJ | 1.975 | 1.878 | +5.2% |
| driver | ff_hot | energy_change_fj | fJ | 57.18 | 56.05 | +2.0% |
| driver | ff_hot | energy_unmask_fj | fJ | 42.08 | 41.05 | +2.5% |
| driver | ff_hot | energy_mask_fj | fJ | 9.497 | none |  |
| driver | ff_hot | energy_search_fj | fJ | 771.8 | 744.4 | +3.7% |
| driver | ff_hot | energy_keep_plain_fj | fJ | 2.652 | none |  |
| driver | ff_hot | energy_clock_plain_fj | fJ | 2.888 | none |  |
| driver | ff_hot | energy_change_plain_fj | fJ | 44.43 | 41.05 | +8.2% |
| driver | ff_hot | energy_unmask_plain_fj | fJ | 39.19 | none |  |
| driver | ff_hot | energy_mask_plain_fj | fJ | 5.284 | none |  |
| driver | ff_hot | energy_search_plain_fj | fJ | 483.3 | none |  |
| driver | ff_hot | sharing_saving_fj | fJ | -288.5 | none |  |
| charge | tt | i_ml_ua | uA | 19.97 | 19.26 | +3.7% |
| charge | tt | i_level_ua | uA | 20 | none |  |
| charge | tt | replica_ua | uA | 24.91 | none |  |
| charge | tt | level_ratio |  | 0.8031 | none |  |
| charge | tt | precharge_ps | ps | 834.5 | none |  |
| charge | tt | kick_mv | mV | 25.7 | none |  |
| charge | tt | race_current_ratio |  | 1.021 | none |  |
| charge | tt | kick_recovery_ns | ns | 0.0932 | none |  |
| charge | tt | hold_recovery_ns | ns | 75.53 | none |  |
| charge | tt | cancel_energy_fj | fJ | 56.69 | none |  |
| charge | tt | chgb_energy_fj | fJ | 37.86 | none |  |
| charge | ss_hot | i_ml_ua | uA | 16.21 | 14.7 | +10.3% (over 10%) |
| charge | ss_hot | i_level_ua | uA | 16.25 | none |  |
| charge | ss_hot | replica_ua | uA | 19.32 | none |  |
| charge | ss_hot | level_ratio |  | 0.8408 | none |  |
| charge | ss_hot | precharge_ps | ps | 1112 | none |  |
| charge | ss_hot | kick_mv | mV | 25.32 | none |  |
| charge | ss_hot | race_current_ratio |  | 1.023 | none |  |
| charge | ss_hot | kick_recovery_ns | ns | 0.167 | none |  |
| charge | ss_hot | hold_recovery_ns | ns | 106 | none |  |
| charge | ss_hot | cancel_energy_fj | fJ | 56.77 | none |  |
| charge | ss_hot | chgb_energy_fj | fJ | 37.02 | none |  |
| charge | ff_cold | i_ml_ua | uA | 21.6 | 22.81 | -5.3% |
| charge | ff_cold | i_level_ua | uA | 21.63 | none |  |
| charge | ff_cold | replica_ua | uA | 28.38 | none |  |
| charge | ff_cold | level_ratio |  | 0.762 | none |  |
| charge | ff_cold | precharge_ps | ps | 697.5 | none |  |
| charge | ff_cold | kick_mv | mV | 26.03 | none |  |
| charge | ff_cold | race_current_ratio |  | 1.031 | none |  |
| charge | ff_cold | kick_recovery_ns | ns | 0.119 | none |  |
| charge | ff_cold | hold_recovery_ns | ns | 78.45 | none |  |
| charge | ff_cold | cancel_energy_fj | fJ | 56.37 | none |  |
| charge | ff_cold | chgb_energy_fj | fJ | 38.68 | none |  |
| charge | ff_hot | i_ml_ua | uA | 21.7 | 18.04 | +20.3% (over 10%) |
| charge | ff_hot | i_level_ua | uA | 21.71 | none |  |
| charge | ff_hot | replica_ua | uA | 27.83 | none |  |
| charge | ff_hot | level_ratio |  | 0.7803 | none |  |
| charge | ff_hot | precharge_ps | ps | 899.5 | none |  |
| charge | ff_hot | kick_mv | mV | 28.72 | none |  |
| charge | ff_hot | race_current_ratio |  | 1.044 | none |  |
| charge | ff_hot | kick_recovery_ns | ns | 0.1345 | none |  |
| charge | ff_hot | hold_recovery_ns | ns | 128 | none |  |
| charge | ff_hot | cancel_energy_fj | fJ | 61.56 | none |  |
| charge | ff_hot | chgb_energy_fj | fJ | 39.22 | none |  |
| charge | tt_0v9 | i_ml_ua | uA | 9.452 | 11.89 | -20.5% (over 10%) |
| charge | tt_0v9 | i_level_ua | uA | 9.479 | none |  |
| charge | tt_0v9 | replica_ua | uA | 11.71 | none |  |
| charge | tt_0v9 | level_ratio |  | 0.8094 | none |  |
| charge | tt_0v9 | precharge_ps | ps | 1317 | none |  |
| charge | tt_0v9 | kick_mv | mV | 19.49 | none |  |
| charge | tt_0v9 | race_current_ratio |  | 1.019 | none |  |
| charge | tt_0v9 | kick_recovery_ns | ns | 0.2404 | none |  |
| charge | tt_0v9 | hold_recovery_ns | ns | 76.85 | none |  |
| charge | tt_0v9 | cancel_energy_fj | fJ | 36.51 | none |  |
| charge | tt_0v9 | chgb_energy_fj | fJ | 26.41 | none |  |
| charge | ss_hot_0v9 | i_ml_ua | uA | 8.154 | 9.141 | -10.8% (over 10%) |
| charge | ss_hot_0v9 | i_level_ua | uA | 8.182 | none |  |
| charge | ss_hot_0v9 | replica_ua | uA | 9.636 | none |  |
| charge | ss_hot_0v9 | level_ratio |  | 0.8492 | none |  |
| charge | ss_hot_0v9 | precharge_ps | ps | 1750 | none |  |
| charge | ss_hot_0v9 | kick_mv | mV | 19.65 | none |  |
| charge | ss_hot_0v9 | race_current_ratio |  | 1.017 | none |  |
| charge | ss_hot_0v9 | kick_recovery_ns | ns | 0.1889 | none |  |
| charge | ss_hot_0v9 | hold_recovery_ns | ns | 103.9 | none |  |
| charge | ss_hot_0v9 | cancel_energy_fj | fJ | 36.86 | none |  |
| charge | ss_hot_0v9 | chgb_energy_fj | fJ | 24.82 | none |  |
| comparator | tt | comparator_delay_ps | ps | 531.3 | 496.1 | +7.1% |
| comparator | tt | comparator_delay_match_ps | ps | 429 | none |  |
| comparator | tt | comparator_delay_mismatch_ps | ps | 531.3 | none |  |
| comparator | tt | comparator_strobe_fall_ps | ps | 92.53 | none |  |
| comparator | tt | comparator_energy_fj | fJ | 8.007 | 8.104 | -1.2% |
| comparator | tt | comparator_energy_toggle_fj | fJ | 11.68 | 11.88 | -1.7% |
| comparator | tt | comparators_fj | fJ | 143.5 | 145.3 | -1.3% |
| comparator | tt | comparator_kickback_fc | fC | 1.118 | 1.153 | -3.0% |
| comparator | tt | comparator_kickback_ml_fc | fC | 1.134 | 1.173 | -3.3% |
| comparator | tt | comparator_kick_mv | mV | 2.086 | -2.587 | +180.7% (over 10%) |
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
| bias | tt | vref_v | V | 0.1503 | 0.15 | +0.2% |
| bias | tt | vdet_v | V | 0.1033 | 0.102 | +1.3% |
| bias | tt | vbias_v | V | 0.423 | none |  |
| bias | tt | k |  | 0.6735 | 0.65 | +3.6% |
| bias | tt | static_ua | uA | 6.638 | 6.356 | +4.4% |
| bias | tt | startup_ns | ns | 173 | none |  |
| bias | tt | bias_startup_ns | ns | 175 | none |  |
| bias | tt | vref_cap_pf | pF | 0.7908 | none |  |
| bias | tt | static_energy_fj | fJ | 27.24 | 24.02 | +13.4% (over 10%) |
| bias | ss_hot | vref_v | V | 0.1521 | 0.15 | +1.4% |
| bias | ss_hot | vdet_v | V | 0.105 | 0.102 | +3.0% |
| bias | ss_hot | vbias_v | V | 0.4272 | none |  |
| bias | ss_hot | k |  | 0.7163 | 0.65 | +10.2% (over 10%) |
| bias | ss_hot | static_ua | uA | 5.15 | 4.851 | +6.2% |
| bias | ss_hot | startup_ns | ns | 253 | none |  |
| bias | ss_hot | bias_startup_ns | ns | 245 | none |  |
| bias | ss_hot | vref_cap_pf | pF | 0.7555 | none |  |
| bias | ss_hot | static_energy_fj | fJ | 21.13 | 18.34 | +15.3% (over 10%) |
| bias | ff_cold | vref_v | V | 0.1438 | 0.15 | -4.2% |
| bias | ff_cold | vdet_v | V | 0.09902 | 0.102 | -2.9% |
| bias | ff_cold | vbias_v | V | 0.465 | none |  |
| bias | ff_cold | k |  | 0.6342 | 0.65 | -2.4% |
| bias | ff_cold | static_ua | uA | 7.568 | 7.527 | +0.5% |
| bias | ff_cold | startup_ns | ns | 141 | none |  |
| bias | ff_cold | bias_startup_ns | ns | 127 | none |  |
| bias | ff_cold | vref_cap_pf | pF | 0.8252 | none |  |
| bias | ff_cold | static_energy_fj | fJ | 31.06 | 28.45 | +9.2% |
| bias | ff_hot | vref_v | V | 0.1766 | 0.15 | +17.7% (over 10%) |
| bias | ff_hot | vdet_v | V | 0.1259 | 0.102 | +23.5% (over 10%) |
| bias | ff_hot | vbias_v | V | 0.4907 | none |  |
| bias | ff_hot | k |  | 0.6758 | 0.65 | +4.0% |
| bias | ff_hot | static_ua | uA | 7.304 | 5.953 | +22.7% (over 10%) |
| bias | ff_hot | startup_ns | ns | 131 | none |  |
| bias | ff_hot | bias_startup_ns | ns | 143 | none |  |
| bias | ff_hot | vref_cap_pf | pF | 0.8002 | none |  |
| bias | ff_hot | static_energy_fj | fJ | 29.98 | 22.5 | +33.2% (over 10%) |
| bias | tt_0v9 | vref_v | V | 0.1104 | 0.15 | -26.4% (over 10%) |
| bias | tt_0v9 | vdet_v | V | 0.07426 | 0.102 | -27.2% (over 10%) |
| bias | tt_0v9 | vbias_v | V | 0.3393 | none |  |
| bias | tt_0v9 | k |  | 0.6629 | 0.65 | +2.0% |
| bias | tt_0v9 | static_ua | uA | 3.159 | 3.923 | -19.5% (over 10%) |
| bias | tt_0v9 | startup_ns | ns | 435 | none |  |
| bias | tt_0v9 | bias_startup_ns | ns | 365 | none |  |
| bias | tt_0v9 | vref_cap_pf | pF | 0.7826 | none |  |
| bias | tt_0v9 | static_energy_fj | fJ | 10.8 | 12.36 | -12.6% (over 10%) |
| bias | ss_hot_0v9 | vref_v | V | 0.1193 | 0.15 | -20.4% (over 10%) |
| bias | ss_hot_0v9 | vdet_v | V | 0.08045 | 0.102 | -21.1% (over 10%) |
| bias | ss_hot_0v9 | vbias_v | V | 0.3437 | none |  |
| bias | ss_hot_0v9 | k |  | 0.7054 | 0.65 | +8.5% |
| bias | ss_hot_0v9 | static_ua | uA | 2.607 | 3.016 | -13.6% (over 10%) |
| bias | ss_hot_0v9 | startup_ns | ns | 539 | none |  |
| bias | ss_hot_0v9 | bias_startup_ns | ns | 485 | none |  |
| bias | ss_hot_0v9 | vref_cap_pf | pF | 0.7425 | none |  |
| bias | ss_hot_0v9 | static_energy_fj | fJ | 8.918 | 9.502 | -6.1% |
| detector | tt | detector_trip_v | V | 0.258 | 0.102 | +152.9% (over 10%) |
| detector | tt | detector_latency_ps | ps | 476.5 | 480.9 | -0.9% |
| detector | tt | detector_strobe_ps | ps | 692.2 | 730.4 | -5.2% |
| detector | tt | detector_energy_fj | fJ | 103.1 | 103.8 | -0.7% |
| detector | tt | detector_cells_ff | fF | 28.32 | none |  |
| detector | tt | detector_added_ff | fF | 15 | none |  |
| detector | ss_hot | detector_trip_v | V | 0.2621 | 0.102 | +157.0% (over 10%) |
| detector | ss_hot | detector_latency_ps | ps | 610.1 | 628.3 | -2.9% |
| detector | ss_hot | detector_strobe_ps | ps | 874.8 | 956.3 | -8.5% |
| detector | ss_hot | detector_energy_fj | fJ | 100.5 | 101 | -0.5% |
| detector | ss_hot | detector_cells_ff | fF | 31.69 | none |  |
| detector | ss_hot | detector_added_ff | fF | 11.77 | none |  |
| detector | ff_cold | detector_trip_v | V | 0.2328 | 0.102 | +128.2% (over 10%) |
| detector | ff_cold | detector_latency_ps | ps | 371 | 368.6 | +0.6% |
| detector | ff_cold | detector_strobe_ps | ps | 568.6 | 579.6 | -1.9% |
| detector | ff_cold | detector_energy_fj | fJ | 110 | 111.1 | -1.0% |
| detector | ff_cold | detector_cells_ff | fF | 22.04 | none |  |
| detector | ff_cold | detector_added_ff | fF | 21.35 | none |  |
| detector | ff_hot | detector_trip_v | V | 0.2201 | 0.102 | +115.8% (over 10%) |
| detector | ff_hot | detector_latency_ps | ps | 338.2 | 354.3 | -4.5% |
| detector | ff_hot | detector_strobe_ps | ps | 519 | 621.8 | -16.5% (over 10%) |
| detector | ff_hot | detector_energy_fj | fJ | 125.8 | 127.4 | -1.3% |
| detector | ff_hot | detector_cells_ff | fF | 31.36 | none |  |
| detector | ff_hot | detector_added_ff | fF | 12.11 | none |  |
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
| detector_offset | tt | detector_trip_mean_v | V | 0.1127 | none |  |
| detector_offset | tt | detector_sigma_mv | mV | 2.533 | 3 | -15.6% (over 10%) |
| detector_offset | tt | detector_trip_worst_mv | mV | 16.21 | none |  |
| detector_offset | tt | detector_offset_samples |  | 40 | none |  |
| detector_offset | ff_hot | detector_trip_mean_v | V | 0.1114 | none |  |
| detector_offset | ff_hot | detector_sigma_mv | mV | 3.036 | 3 | +1.2% |
| detector_offset | ff_hot | detector_trip_worst_mv | mV | 15.2 | none |  |
| detector_offset | ff_hot | detector_offset_samples |  | 40 | none |  |
| clock | tt | clock_release_ps | ps | 81.26 | 70.22 | +15.7% (over 10%) |
| clock | tt | clock_pre_ps | ps | 56.2 | none |  |
| clock | tt | clock_chgb_ps | ps | 81.26 | none |  |
| clock | tt | clock_charge_off_ps | ps | 102.7 | 98.81 | +3.9% |
| clock | tt | clock_clk_ps | ps | 166.1 | none |  |
| clock | tt | clock_pre_rise_ps | ps | 86.13 | none |  |
| clock | tt | clock_energy_fj | fJ | 165.6 | 159.6 | +3.8% |
| clock | tt | clock_input_ff | fF | 14.13 | 14.1 | +0.2% |
| clock | ss_hot | clock_release_ps | ps | 100.3 | 86.17 | +16.4% (over 10%) |
| clock | ss_hot | clock_pre_ps | ps | 70.78 | none |  |
| clock | ss_hot | clock_chgb_ps | ps | 100.3 | none |  |
| clock | ss_hot | clock_charge_off_ps | ps | 127.7 | 124.5 | +2.6% |
| clock | ss_hot | clock_clk_ps | ps | 210.9 | none |  |
| clock | ss_hot | clock_pre_rise_ps | ps | 106.2 | none |  |
| clock | ss_hot | clock_energy_fj | fJ | 161.5 | 157.9 | +2.2% |
| clock | ss_hot | clock_input_ff | fF | 13.56 | 14.1 | -3.9% |
