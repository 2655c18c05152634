# Prediction from the equations

Written by `tcam size` (src/tcam/sizing.py); do not edit. Every figure here comes from the equations (src/tcam/equations.py, src/tcam/montecarlo.py) before any simulation of the array.

- Specification signoff/tcam.limits.toml, our own rows from signoff/tcam.toml.
- Device table design/device_table.toml, measured lines design/line_caps.toml, start from design/sizes.toml.
- The sizes of design/sizes.toml as they stand, without a search.
- Comparator sizings design/comparator_sizings.toml, each with its cheapest strobe over 20 generations.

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

- Sense input: clocked comparator against V_ref (least slack -44.3%) over the ML-gated nMOS sense input (least slack -97.9%).
- Release: stated search setup time (least slack -44.3%) over the replica search-line release (least slack -75.0%).
- Search setup: the drivers' latches are transparent while CLK is low and close at CLK rising, so SEARCH and MASK are set up 0.82 ns before CLK rising, inside the 1.85 ns precharge phase of the 3.70 ns cycle.
- Least slack: search_errors_mc at ff_cold, -44.3% (2.457).
- Cannot meet: search_delay at ss_hot, best figure 1.8 (-20.0%).
- Cannot meet: search_energy at tt, best figure 3.957 (-31.9%).
- Cannot meet: search_energy at ss_hot, best figure 3.92 (-30.7%).
- Cannot meet: search_energy at ff_cold, best figure 3.942 (-31.4%).
- Cannot meet: search_energy at ff_hot, best figure 4.146 (-38.2%).
- Cannot meet: search_errors_mc at tt, best figure 2.764 (-37.3%).
- Cannot meet: search_errors_mc at ss_hot, best figure 2.858 (-35.1%).
- Cannot meet: search_errors_mc at ff_cold, best figure 2.457 (-44.3%).
- Cannot meet: search_errors_mc at ff_hot, best figure 2.753 (-37.5%).
- Not predicted by the equations: cell_area, write_read_errors.

Predicted rows, from the equations before any simulation of the array

| row | limit | tt | ss_hot | ff_cold | ff_hot | least slack |
|---|---|---|---|---|---|---|
| search_delay (ns) | <= 1.5 | 1.39 | 1.8 (miss) | 1.06 | 1.09 | -20.0% |
| search_energy (fJ/bit) | <= 3 | 3.96 (miss) | 3.92 (miss) | 3.94 (miss) | 4.15 (miss) | -38.2% |
| sense_margin (mV) | >= 150 | 214 | 215 | 191 | 180 | +20.1% |
| search_errors_mc (sigma) | >= 4.41 sigma | 2.76 (miss) | 2.86 (miss) | 2.46 (miss) | 2.75 (miss) | -44.3% |
| line_search_ff (fF) | <= 28 | 26 | 25.6 | 26.4 | 26.4 | +5.6% |
| line_match_ff (fF) | <= 44 | 43.5 | 43.7 | 43.6 | 43.7 | +0.7% |
| line_dummy_pct (%) | >= -2 and <= 2 | -0.5 | -0.5 | -0.499 | -0.498 | +75.0% |

| figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| search time from the sampling edge (ns) | 2.04 | 2.62 | 1.56 | 1.59 |
| setup, SEARCH pin to the search lines settled (ns) | 0.653 | 0.825 | 0.498 | 0.507 |
| lead, matching line over V_ref (mV) | 158 | 157 | 141 | 114 |
| mismatch side, V_ref over the single mismatch (mV) | 51.3 | 53.2 | 47 | 62.7 |
| kick at the decision, match line less V_ref (mV) | -2.59 | -2.58 | -2.84 | -3.15 |
| energy, every pair toggling (fJ/bit) | 5.31 | 5.26 | 5.32 | 5.52 |
| C_SL, rising search line with driver (fF) | 26.8 | 26.5 | 27.3 | 27.2 |
| C_ML, matching line with periphery (fF) | 46.2 | 46.3 | 46.2 | 46.3 |
| dummy line with lead (fF) | 47.4 | 47.6 | 47.5 | 47.6 |
| R_stack at the settled level (kOhm) | 5.06 | 6.65 | 4.26 | 5.54 |
| I_ML at 0.15 V (uA) | 19.8 | 15.3 | 23.1 | 22 |
| V_ref (V) | 0.15 | 0.152 | 0.144 | 0.177 |
| detector trip point (V) | 0.103 | 0.105 | 0.0989 | 0.126 |
| CLK pin buffer (ps) | 59.3 | 74.7 | 46.7 | 46.6 |
| release, pin buffer to the precharge off (ps) | 109 | 137 | 85.6 | 85.4 |
| race, release to the detector trip (ps) | 245 | 324 | 202 | 271 |
| detector latency (ps) | 477 | 620 | 368 | 342 |
| matching line at the strobe (mV) | 310 | 312 | 285 | 291 |
| single mismatch at the strobe (mV) | 96.2 | 97.5 | 93.5 | 111 |
| precharge phase needed (ns) | 0.653 | 0.825 | 0.514 | 0.656 |
| race phase needed (ns) | 1.44 | 1.85 | 1.11 | 1.14 |

Search delay by part, CLK pin to the last MATCH

| part (ps) | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| CLK pin buffer | 59 | 75 | 47 | 47 |
| release | 109 | 137 | 86 | 85 |
| race, release to the strobe | 722 | 944 | 570 | 612 |
| comparator, strobe to MATCH | 496 | 644 | 360 | 341 |
| search delay | 1386 | 1800 | 1062 | 1086 |

Energy by term, mean search of the sequence (half the pairs change), cycle 3.70 ns, beside the budget of the lean periphery

| term (fJ) | tt | ss_hot | ff_cold | ff_hot | budget, tt | budget, worst corner |
|---|---|---|---|---|---|---|
| search lines | 281.6 | 278.2 | 286.1 | 285.6 | 265 | 270 |
| search-line drivers | 49.6 | 49.6 | 49.6 | 49.6 | 55 | 60 |
| match lines | 300.3 | 301.6 | 276.2 | 280.1 | 250 | 265 |
| comparators | 145.3 | 147.2 | 149.1 | 170.3 | 140 | 165 |
| clock, release and strobe | 160.8 | 159.9 | 161.7 | 161.1 | 110 | 115 |
| detector | 49.0 | 46.2 | 56.3 | 72.6 | 15 | 20 |
| bias and V_ref buffer | 26.4 | 20.5 | 30.1 | 29.0 | 20 | 23 |
| storage leakage | 0.0 | 0.2 | 0.0 | 13.2 | 0 | 13 |
| total (fJ per search) | 1013.0 | 1003.4 | 1009.2 | 1061.5 | 855 | 931 |
| per bit (fJ) | 3.957 | 3.920 | 3.942 | 4.146 | 3.34 | 3.64 |

Match-line floor, 17 VDD (C_ML (V_mm + margin) + I_ML t_off), margin the larger of the limit of sense_margin and the need of search_errors_mc, I_ML lowered to the limit of search_delay; worst corner ff_hot

| figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| match-line floor (fJ) | 260.2 | 265.7 | 247.3 | 287.0 |
| match-line term (fJ) | 300.3 | 301.6 | 276.2 | 280.1 |

Monte Carlo prediction from the kit's mismatch coefficients

| figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| sigma of charge current (%) | 1.29 | 1.22 | 1.36 | 1.08 |
| sigma of stack resistance (%) | 2.47 | 2.46 | 2.43 | 2.22 |
| sigma of bias reference (%) | 1.4 | 1.34 | 1.46 | 1.19 |
| sigma of comparator offset (mV) | 18.3 | 18.4 | 18.9 | 22.6 |
| sigma of detector offset (mV) | 3 | 3 | 3 | 3 |
| sigma of strobe time (ps) | 22 | 28.1 | 15.7 | 12.6 |
| sigma of lead (mV) | 21 | 20.9 | 20.8 | 23.6 |
| sigma of mismatch side (mV) | 18.6 | 18.6 | 19.1 | 22.8 |
| lead in its sigmas | 7.54 | 7.51 | 6.78 | 4.83 |
| mismatch side in its sigmas | 2.76 | 2.86 | 2.46 | 2.75 |
| required on each side | 4.41 | 4.41 | 4.41 | 4.41 |
| P(wrong), matching word | 2.37e-14 | 3.02e-14 | 6.20e-12 | 6.86e-07 |
| P(wrong), single-mismatch word | 2.85e-03 | 2.13e-03 | 7.00e-03 | 2.95e-03 |
| yield over 40 samples | 0.0258 | 0.0654 | 0.0001 | 0.0227 |
| expected failing samples in 1,000 | 87.4 | 65.9 | 201 | 90.2 |
| failing samples drawn, 40 | 2 | 2 | 6 | 2 |
| failing samples drawn, 1,000 | 58 | 43 | 135 | 59 |

Planted fault, compare widths halved to 0.200 um (dummy and lead follow, the replica does not), at the real strobe time

| figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| sense margin (mV) | 201.1 | 193.5 | 183.9 | 162.3 |
| strobe after the release (ps) | 650 | 841 | 516 | 548 |
| C_ML (fF) | 36.9 | 37.1 | 36.8 | 37.0 |
| R_stack (kOhm) | 8.51 | 11.61 | 6.94 | 9.33 |
| lead (mV) | 196.6 | 190.9 | 179.4 | 148.6 |
| mismatch side (mV) | -0.2 | -2.1 | 0.9 | 10.1 |
| least sigma per decision | -0.01 | -0.11 | 0.05 | 0.43 |
| rows it fails | search_errors_mc | search_errors_mc | search_errors_mc | search_errors_mc |

Stretch rows at 0.9 V (gate nothing)

| row | condition | predicted |  |
|---|---|---|---|
| search_delay_0v9 | tt_0v9 | 2.48 | missed |
| search_delay_0v9 | ss_hot_0v9 | 3.18 | missed |
| search_energy_0v9 | tt_0v9 | 2.94 | met |
| search_energy_0v9 | ss_hot_0v9 | 2.9 | met |
| sense_margin_0v9 | tt_0v9 | 251 | met |
| sense_margin_0v9 | ss_hot_0v9 | 246 | met |
| search_errors_0v9 | tt_0v9 | 0 | met |
| search_errors_0v9 | ss_hot_0v9 | 0 | met |

Comparator sizing and strobe: the cheapest strobe for each sizing, cheapest first

| sizing | loop, V_ref and detector taps, mirror units | lead columns | V_ref at tt (V) | least sigma | delay, worst (ns) | comparators, match lines and detector, worst corner (fJ) | energy at tt (fJ/bit) | rows missed |
|---|---|---|---|---|---|---|---|---|
| today | 21, 20, 14, 11 | 3 | 0.182 | 4.42 | 1.891 | 522.2 | 4.035 | search_delay |
| scaled_1p5 | 25, 24, 14, 16 | 2 | 0.184 | 4.38 | 1.731 | 595.5 | 4.340 | search_delay, search_errors_mc |
| input_1p6 | 23, 22, 14, 14 | 2 | 0.183 | 4.34 | 1.744 | 595.8 | 4.298 | search_delay, search_errors_mc |
| scaled_2 | 22, 21, 10, 16 | 3 | 0.183 | 4.46 | 1.642 | 662.2 | 4.707 | search_delay |
| input_2p4_long | 21, 19, 13, 12 | 0 | 0.172 | 4.31 | 1.772 | 712.3 | 4.736 | search_delay, search_errors_mc |
| input_3p2_long | 21, 20, 14, 12 | 0 | 0.182 | 4.37 | 1.869 | 904.0 | 5.418 | search_delay, search_errors_mc |
