[[width]]
compare_w = 0.40
tt = { sl_rise_ff = 26.0, ml_match_ff = 43.5, dummy_pct = -0.5 }
