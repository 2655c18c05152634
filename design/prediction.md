# Prediction from the equations

Written by `tcam size` (src/tcam/sizing.py); do not edit. Every figure here comes from the equations (src/tcam/equations.py, src/tcam/montecarlo.py) before any simulation of the array.

- Specification signoff/tcam.limits.toml, our own rows from signoff/tcam.toml.
- Device table design/device_table.toml, measured lines design/line_caps.toml, start from design/sizes.toml.
- The sizes of design/sizes.toml as they stand, without a search.

Chosen variables

| variable | value |
|---|---|
| compare_w | 0.4 |
| vref | 0.15 |
| k | 0.65 |
| lead_columns | 0 |
| detector_fraction | 0.68 |
| comparator_scale | 1.0 |
| charge_w | 3.0 |
| driver_p_w | 0.6 |
| sense input | comparator |
| release | setup |

- Sense input: clocked comparator against V_ref (least slack -36.5%) over the ML-gated nMOS sense input (least slack -97.9%).
- Release: stated search setup time (least slack -36.5%) over the replica search-line release (least slack -75.8%).
- Search setup: the drivers' latches are transparent while CLK is low and close at CLK rising, so SEARCH and MASK are set up 0.82 ns before CLK rising, inside the 1.90 ns precharge phase of the 3.80 ns cycle.
- Least slack: search_errors_mc at ff_hot, -36.5% (2.799).
- Cannot meet: search_delay at ss_hot, best figure 1.812 (-20.8%).
- Cannot meet: search_energy at tt, best figure 3.933 (-31.1%).
- Cannot meet: search_energy at ss_hot, best figure 3.884 (-29.5%).
- Cannot meet: search_energy at ff_cold, best figure 3.947 (-31.6%).
- Cannot meet: search_energy at ff_hot, best figure 3.945 (-31.5%).
- Cannot meet: search_errors_mc at tt, best figure 3.192 (-27.6%).
- Cannot meet: search_errors_mc at ss_hot, best figure 3.192 (-27.6%).
- Cannot meet: search_errors_mc at ff_cold, best figure 3.16 (-28.3%).
- Cannot meet: search_errors_mc at ff_hot, best figure 2.799 (-36.5%).
- Not predicted by the equations: cell_area, write_read_errors.

Predicted rows, from the equations before any simulation of the array

| row | limit | tt | ss_hot | ff_cold | ff_hot | least slack |
|---|---|---|---|---|---|---|
| search_delay (ns) | <= 1.5 | 1.39 | 1.81 (miss) | 1.07 | 1.1 | -20.8% |
| search_energy (fJ/bit) | <= 3 | 3.93 (miss) | 3.88 (miss) | 3.95 (miss) | 3.95 (miss) | -31.6% |
| sense_margin (mV) | >= 150 | 211 | 210 | 194 | 153 | +2.0% |
| search_errors_mc (sigma) | >= 4.41 sigma | 3.19 (miss) | 3.19 (miss) | 3.16 (miss) | 2.8 (miss) | -36.5% |
| line_search_ff (fF) | <= 28 | 26 | 25.6 | 26.4 | 26.4 | +5.6% |
| line_match_ff (fF) | <= 44 | 43.5 | 43.7 | 43.6 | 43.7 | +0.7% |
| line_dummy_pct (%) | >= -2 and <= 2 | -0.5 | -0.5 | -0.499 | -0.498 | +75.0% |

| figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| search time from the sampling edge (ns) | 2.05 | 2.64 | 1.57 | 1.6 |
| setup, SEARCH pin to the search lines settled (ns) | 0.653 | 0.825 | 0.498 | 0.507 |
| lead, matching line over V_ref (mV) | 152 | 151 | 133 | 89.5 |
| mismatch side, V_ref over the single mismatch (mV) | 59.2 | 59.3 | 60.4 | 63.6 |
| kick at the decision, match line less V_ref (mV) | -2.59 | -2.58 | -2.84 | -3.15 |
| energy, every pair toggling (fJ/bit) | 5.29 | 5.23 | 5.32 | 5.32 |
| C_SL, rising search line with driver (fF) | 26.8 | 26.5 | 27.3 | 27.2 |
| C_ML, matching line with periphery (fF) | 46.2 | 46.3 | 46.2 | 46.3 |
| dummy line with lead (fF) | 47.4 | 47.6 | 47.5 | 47.6 |
| R_stack at the settled level (kOhm) | 5.04 | 6.61 | 4.26 | 5.39 |
| I_ML at 0.15 V (uA) | 19.3 | 14.7 | 22.8 | 18 |
| V_ref (V) | 0.15 | 0.15 | 0.15 | 0.15 |
| detector trip point (V) | 0.102 | 0.102 | 0.102 | 0.102 |
| CLK pin buffer (ps) | 59.3 | 74.7 | 46.7 | 46.6 |
| release, pin buffer to the precharge off (ps) | 109 | 137 | 85.6 | 85.4 |
| race, release to the detector trip (ps) | 250 | 328 | 211 | 267 |
| detector latency (ps) | 481 | 628 | 369 | 354 |
| matching line at the strobe (mV) | 305 | 304 | 286 | 243 |
| single mismatch at the strobe (mV) | 93.4 | 93.3 | 92.5 | 89.6 |
| precharge phase needed (ns) | 0.653 | 0.825 | 0.514 | 0.656 |
| race phase needed (ns) | 1.44 | 1.86 | 1.12 | 1.15 |

Search delay by part, CLK pin to the last MATCH

| part (ps) | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| CLK pin buffer | 59 | 75 | 47 | 47 |
| release | 109 | 137 | 86 | 85 |
| race, release to the strobe | 730 | 956 | 580 | 622 |
| comparator, strobe to MATCH | 496 | 644 | 360 | 341 |
| search delay | 1394 | 1812 | 1072 | 1095 |

Energy by term, mean search of the sequence (half the pairs change), cycle 3.80 ns, beside the budget of the lean periphery

| term (fJ) | tt | ss_hot | ff_cold | ff_hot | budget, tt | budget, worst corner |
|---|---|---|---|---|---|---|
| search lines | 281.6 | 278.2 | 286.1 | 285.6 | 265 | 270 |
| search-line drivers | 49.6 | 49.6 | 49.6 | 49.6 | 55 | 60 |
| match lines | 294.6 | 292.9 | 276.8 | 232.8 | 250 | 265 |
| comparators | 145.3 | 147.2 | 149.1 | 170.3 | 140 | 165 |
| clock, release and strobe | 160.8 | 159.9 | 161.7 | 161.1 | 110 | 115 |
| detector | 49.0 | 46.2 | 56.3 | 72.6 | 15 | 20 |
| bias and V_ref buffer | 26.1 | 19.9 | 30.9 | 24.4 | 20 | 23 |
| storage leakage | 0.0 | 0.2 | 0.0 | 13.6 | 0 | 13 |
| total (fJ per search) | 1007.0 | 994.2 | 1010.5 | 1009.9 | 855 | 931 |
| per bit (fJ) | 3.933 | 3.884 | 3.947 | 3.945 | 3.34 | 3.64 |

Match-line floor, 17 VDD (C_ML (V_mm + margin) + I_ML t_off), margin the larger of the limit of sense_margin and the need of search_errors_mc, I_ML lowered to the limit of search_delay; worst corner ff_hot

| figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| match-line floor (fJ) | 250.0 | 253.7 | 242.0 | 263.1 |
| match-line term (fJ) | 294.6 | 292.9 | 276.8 | 232.8 |

Monte Carlo prediction from the kit's mismatch coefficients

| figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| sigma of charge current (%) | 1.31 | 1.24 | 1.37 | 1.18 |
| sigma of stack resistance (%) | 2.47 | 2.46 | 2.43 | 2.22 |
| sigma of bias reference (%) | 1.42 | 1.36 | 1.47 | 1.28 |
| sigma of comparator offset (mV) | 18.3 | 18.4 | 18.9 | 22.6 |
| sigma of detector offset (mV) | 3 | 3 | 3 | 3 |
| sigma of strobe time (ps) | 8.08 | 10.5 | 6.89 | 8.52 |
| sigma of lead (mV) | 19 | 19 | 19.6 | 23 |
| sigma of mismatch side (mV) | 18.6 | 18.6 | 19.1 | 22.7 |
| lead in its sigmas | 7.99 | 7.94 | 6.80 | 3.89 |
| mismatch side in its sigmas | 3.19 | 3.19 | 3.16 | 2.80 |
| required on each side | 4.41 | 4.41 | 4.41 | 4.41 |
| P(wrong), matching word | 6.82e-16 | 9.88e-16 | 5.10e-12 | 5.02e-05 |
| P(wrong), single-mismatch word | 7.05e-04 | 7.07e-04 | 7.90e-04 | 2.56e-03 |
| yield over 40 samples | 0.4053 | 0.4046 | 0.3638 | 0.0362 |
| expected failing samples in 1,000 | 22.3 | 22.4 | 25 | 79.6 |
| failing samples drawn, 40 | 0 | 0 | 0 | 2 |
| failing samples drawn, 1,000 | 15 | 14 | 16 | 50 |

Planted fault, compare widths halved to 0.200 um (dummy and lead follow, the replica does not), at the real strobe time

| figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| sense margin (mV) | 198.6 | 189.9 | 185.8 | 138.4 |
| strobe after the release (ps) | 657 | 851 | 524 | 556 |
| C_ML (fF) | 36.9 | 37.1 | 36.8 | 37.0 |
| R_stack (kOhm) | 8.48 | 11.53 | 6.94 | 9.07 |
| lead (mV) | 196.1 | 190.0 | 178.2 | 125.4 |
| mismatch side (mV) | 2.6 | -0.1 | 7.7 | 13.0 |
| least sigma per decision | 0.13 | -0.00 | 0.39 | 0.56 |
| rows it fails | search_errors_mc | search_errors_mc | search_errors_mc | sense_margin, search_errors_mc |

Stretch rows at 0.9 V (gate nothing)

| row | condition | predicted |  |
|---|---|---|---|
| search_delay_0v9 | tt_0v9 | 2.48 | missed |
| search_delay_0v9 | ss_hot_0v9 | 3.18 | missed |
| search_energy_0v9 | tt_0v9 | 2.94 | met |
| search_energy_0v9 | ss_hot_0v9 | 2.91 | met |
| sense_margin_0v9 | tt_0v9 | 251 | met |
| sense_margin_0v9 | ss_hot_0v9 | 246 | met |
| search_errors_0v9 | tt_0v9 | 0 | met |
| search_errors_0v9 | ss_hot_0v9 | 0 | met |
