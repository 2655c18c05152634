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

- Sense input: clocked comparator against V_ref (least slack -98.1%) over the ML-gated nMOS sense input (least slack -164.0%).
- Release: stated search setup time (least slack -98.1%) over the replica search-line release (least slack -105.5%).
- Search setup: SEARCH and MASK are sampled at CLK falling, and the search lines settle 1.36 ns later, inside the 1.75 ns precharge phase of the 3.50 ns cycle.
- Least slack: search_energy at ff_cold, -98.1% (5.942).
- Cannot meet: search_delay at ss_hot, best figure 1.687 (-12.5%).
- Cannot meet: search_energy at tt, best figure 5.927 (-97.6%).
- Cannot meet: search_energy at ss_hot, best figure 5.875 (-95.8%).
- Cannot meet: search_energy at ff_cold, best figure 5.942 (-98.1%).
- Cannot meet: search_energy at ff_hot, best figure 5.885 (-96.2%).
- Cannot meet: search_errors_mc at tt, best figure 3.192 (-27.6%).
- Cannot meet: search_errors_mc at ss_hot, best figure 3.192 (-27.6%).
- Cannot meet: search_errors_mc at ff_cold, best figure 3.16 (-28.3%).
- Cannot meet: search_errors_mc at ff_hot, best figure 2.799 (-36.5%).
- Not predicted by the equations: cell_area, write_read_errors.

Predicted rows, from the equations before any simulation of the array

| row | limit | tt | ss_hot | ff_cold | ff_hot | least slack |
|---|---|---|---|---|---|---|
| search_delay (ns) | <= 1.5 | 1.3 | 1.69 (miss) | 0.996 | 1.02 | -12.5% |
| search_energy (fJ/bit) | <= 3 | 5.93 (miss) | 5.87 (miss) | 5.94 (miss) | 5.88 (miss) | -98.1% |
| sense_margin (mV) | >= 150 | 211 | 210 | 194 | 153 | +2.0% |
| search_errors_mc (sigma) | >= 4.41 sigma | 3.19 (miss) | 3.19 (miss) | 3.16 (miss) | 2.8 (miss) | -36.5% |
| line_search_ff (fF) | <= 28 | 26 | 25.6 | 26.4 | 26.4 | +5.6% |
| line_match_ff (fF) | <= 44 | 43.5 | 43.7 | 43.6 | 43.7 | +0.7% |
| line_dummy_pct (%) | >= -2 and <= 2 | -0.5 | -0.5 | -0.499 | -0.498 | +75.0% |

| figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| search time from the sampling edge (ns) | 3.05 | 3.44 | 2.75 | 2.77 |
| search lines settled after the sampling edge (ns) | 1.08 | 1.36 | 0.825 | 0.837 |
| lead, matching line over V_ref (mV) | 152 | 151 | 133 | 89.5 |
| mismatch side, V_ref over the single mismatch (mV) | 59.2 | 59.3 | 60.4 | 63.6 |
| kick at the decision, match line less V_ref (mV) | -2.59 | -2.58 | -2.84 | -3.15 |
| energy, every pair toggling (fJ/bit) | 7.87 | 7.81 | 7.91 | 7.85 |
| C_SL, rising search line with driver (fF) | 28 | 27.7 | 28.4 | 28.4 |
| C_ML, matching line with periphery (fF) | 46.2 | 46.3 | 46.2 | 46.3 |
| dummy line with lead (fF) | 47.4 | 47.6 | 47.5 | 47.6 |
| R_stack at the settled level (kOhm) | 5.04 | 6.61 | 4.26 | 5.39 |
| I_ML at 0.15 V (uA) | 19.3 | 14.7 | 22.8 | 18 |
| V_ref (V) | 0.15 | 0.15 | 0.15 | 0.15 |
| detector trip point (V) | 0.102 | 0.102 | 0.102 | 0.102 |
| release, CLK to the precharge off (ps) | 70.2 | 86.2 | 56.8 | 55.7 |
| race, release to the detector trip (ps) | 250 | 328 | 211 | 267 |
| detector latency (ps) | 481 | 628 | 369 | 354 |
| matching line at the strobe (mV) | 305 | 304 | 286 | 243 |
| single mismatch at the strobe (mV) | 93.4 | 93.3 | 92.5 | 89.6 |
| precharge phase needed (ns) | 1.08 | 1.36 | 0.825 | 0.837 |
| race phase needed (ns) | 1.35 | 1.74 | 1.05 | 1.07 |

Energy by term, mean search of the sequence (half the pairs change), cycle 3.50 ns

| term (fJ) | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| search lines | 192.1 | 190.2 | 194.8 | 194.7 |
| search-line drivers | 141.0 | 140.3 | 141.7 | 141.2 |
| equalizer control | 378.0 | 377.0 | 379.0 | 378.4 |
| match lines | 294.6 | 292.9 | 276.8 | 232.8 |
| comparators | 145.3 | 147.2 | 149.1 | 170.3 |
| control | 342.3 | 337.8 | 351.3 | 366.5 |
| bias and V_ref buffer | 24.0 | 18.3 | 28.5 | 22.5 |
| total (fJ per search) | 1517.3 | 1503.9 | 1521.1 | 1506.4 |
| per bit (fJ) | 5.927 | 5.875 | 5.942 | 5.885 |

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
| caught by the margin row | no | no | no | yes |

Stretch rows at 0.9 V (gate nothing)

| row | condition | predicted |  |
|---|---|---|---|
| search_delay_0v9 | tt_0v9 | 2.32 | missed |
| search_delay_0v9 | ss_hot_0v9 | 2.98 | missed |
| search_energy_0v9 | tt_0v9 | 4.33 | missed |
| search_energy_0v9 | ss_hot_0v9 | 4.29 | missed |
| sense_margin_0v9 | tt_0v9 | 251 | met |
| sense_margin_0v9 | ss_hot_0v9 | 246 | met |
| search_errors_0v9 | tt_0v9 | 0 | met |
| search_errors_0v9 | ss_hot_0v9 | 0 | met |
