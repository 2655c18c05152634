[[width]]
compare_w = 0.20
tt = { sl_rise_ff = 22.0, ml_match_ff = "34.3", dummy_pct = -0.7 }

[[width]]
compare_w = 0.40
tt = { sl_rise_ff = 26.0, ml_match_ff = 43.5, dummy_pct = -0.5 }
