# Prediction from the equations

Written by `tcam size` (src/tcam/sizing.py); do not edit. Every figure here comes from the equations (src/tcam/equations.py, src/tcam/montecarlo.py) before any simulation of the array.

- Specification signoff/tcam.limits.toml, our own rows from signoff/tcam.toml.
- Device table design/device_table.toml, measured lines design/line_caps.toml, start from design/sizes.toml.
- Differential evolution, seed 1, 80 generations of 12 per variable, for each sense input and release.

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

- Sense input: clocked comparator against V_ref (least slack -22.5%) over the ML-gated nMOS sense input (least slack -74.1%).
- Release: stated search setup time (least slack -22.5%) over the replica search-line release (least slack -45.0%).
- Search setup: SEARCH and MASK are sampled at CLK falling, and the search lines settle 1.56 ns later, inside the 1.90 ns precharge phase of the 3.80 ns cycle.
- Least slack: search_errors_mc at ff_hot, -22.5% (3.414).
- Cannot meet: search_delay at ss_hot, best figure 1.821 (-21.4%).
- Cannot meet: search_energy at tt, best figure 3.646 (-21.5%).
- Cannot meet: search_energy at ss_hot, best figure 3.616 (-20.5%).
- Cannot meet: search_energy at ff_cold, best figure 3.648 (-21.6%).
- Cannot meet: search_energy at ff_hot, best figure 3.486 (-16.2%).
- Cannot meet: sense_margin at ff_hot, best figure 142.6 (-4.9%).
- Cannot meet: search_errors_mc at tt, best figure 3.827 (-13.2%).
- Cannot meet: search_errors_mc at ss_hot, best figure 3.855 (-12.5%).
- Cannot meet: search_errors_mc at ff_cold, best figure 3.749 (-14.9%).
- Cannot meet: search_errors_mc at ff_hot, best figure 3.414 (-22.5%).
- Not predicted by the equations: cell_area, write_read_errors.

Predicted rows, from the equations before any simulation of the array

| row | limit | tt | ss_hot | ff_cold | ff_hot | least slack |
|---|---|---|---|---|---|---|
| search_delay (ns) | <= 1.5 | 1.43 | 1.82 (miss) | 1.12 | 1.09 | -21.4% |
| search_energy (fJ/bit) | <= 3 | 3.65 (miss) | 3.62 (miss) | 3.65 (miss) | 3.49 (miss) | -21.6% |
| sense_margin (mV) | >= 150 | 212 | 201 | 205 | 143 (miss) | -4.9% |
| search_errors_mc (sigma) | >= 4.41 sigma | 3.83 (miss) | 3.85 (miss) | 3.75 (miss) | 3.41 (miss) | -22.5% |
| line_search_ff (fF) | <= 28 | 26 | 25.6 | 26.4 | 26.4 | +5.6% |
| line_match_ff (fF) | <= 44 | 43.5 | 43.7 | 43.6 | 43.7 | +0.7% |
| line_dummy_pct (%) | >= -2 and <= 2 | -0.5 | -0.5 | -0.499 | -0.498 | +75.0% |

| figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| search time from the sampling edge (ns) | 3.33 | 3.72 | 3.02 | 2.99 |
| search lines settled after the sampling edge (ns) | 1.25 | 1.56 | 0.972 | 0.992 |
| lead, matching line over V_ref (mV) | 152 | 142 | 146 | 78.1 |
| mismatch side, V_ref over the single mismatch (mV) | 59.2 | 59.7 | 59.7 | 64.5 |
| kick at the decision, match line less V_ref (mV) | -2.53 | -2.53 | -2.76 | -3.07 |
| energy, every pair toggling (fJ/bit) | 4.73 | 4.73 | 4.71 | 4.56 |
| C_SL, rising search line with driver (fF) | 28 | 27.7 | 28.4 | 28.4 |
| C_ML, matching line with periphery (fF) | 46.2 | 46.3 | 46.2 | 46.3 |
| dummy line with lead (fF) | 50.9 | 50.8 | 51.2 | 51.1 |
| R_stack at the settled level (kOhm) | 5.04 | 6.61 | 4.26 | 5.39 |
| I_ML at 0.15 V (uA) | 19.3 | 14.7 | 22.8 | 18 |
| V_ref (V) | 0.15 | 0.15 | 0.15 | 0.15 |
| detector trip point (V) | 0.102 | 0.102 | 0.102 | 0.102 |
| release, CLK to the precharge off (ps) | 201 | 251 | 160 | 159 |
| race, release to the detector trip (ps) | 268 | 350 | 227 | 287 |
| detector latency (ps) | 463 | 576 | 378 | 305 |
| matching line at the strobe (mV) | 305 | 294 | 298 | 231 |
| single mismatch at the strobe (mV) | 93.4 | 92.9 | 93.1 | 88.5 |
| precharge phase needed (ns) | 1.25 | 1.56 | 0.972 | 0.992 |
| race phase needed (ns) | 1.48 | 1.87 | 1.17 | 1.14 |

Energy by term, mean search of the sequence (half the pairs change), cycle 3.80 ns

| term (fJ) | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| search lines | 191.0 | 202.4 | 184.7 | 188.0 |
| search-line drivers | 55.1 | 54.4 | 55.8 | 55.4 |
| equalizer control | 40.9 | 40.0 | 41.9 | 41.3 |
| match lines | 294.7 | 284.9 | 287.5 | 222.9 |
| comparators | 143.5 | 145.5 | 147.2 | 168.2 |
| control | 180.2 | 175.4 | 185.1 | 189.9 |
| bias and V_ref buffer | 28.0 | 23.3 | 31.6 | 26.7 |
| total (fJ per search) | 933.4 | 925.8 | 933.8 | 892.4 |
| per bit (fJ) | 3.646 | 3.616 | 3.648 | 3.486 |

Monte Carlo prediction from the kit's mismatch coefficients

| figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| sigma of charge current (%) | 1.31 | 1.24 | 1.37 | 1.18 |
| sigma of stack resistance (%) | 2.47 | 2.46 | 2.43 | 2.22 |
| sigma of bias reference (%) | 1.57 | 1.52 | 1.62 | 1.42 |
| sigma of comparator offset (mV) | 15.2 | 15.2 | 15.6 | 18.7 |
| sigma of detector offset (mV) | 11.5 | 11.1 | 11.5 | 11.2 |
| sigma of strobe time (ps) | 30.5 | 38.5 | 26.1 | 31.8 |
| sigma of lead (mV) | 20.1 | 19.8 | 20.6 | 22.6 |
| sigma of mismatch side (mV) | 15.5 | 15.5 | 15.9 | 18.9 |
| P(wrong), matching word | 1.79e-14 | 3.72e-13 | 6.69e-13 | 2.69e-04 |
| P(wrong), single-mismatch word | 6.49e-05 | 5.80e-05 | 8.88e-05 | 3.20e-04 |
| yield over 40 samples | 0.9202 | 0.9285 | 0.8925 | 0.5589 |
| expected failing samples in 1,000 | 2.08 | 1.85 | 2.84 | 14.4 |
| failing samples drawn, 40 | 0 | 0 | 0 | 0 |
| failing samples drawn, 1,000 | 1 | 1 | 1 | 16 |

Planted fault, compare widths halved to 0.200 um (dummy and lead follow, the replica does not), at the real strobe time

| figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| sense margin (mV) | 199.5 | 182.3 | 198.4 | 130.5 |
| strobe after the release (ps) | 659 | 828 | 548 | 536 |
| C_ML (fF) | 36.9 | 37.1 | 36.8 | 37.0 |
| R_stack (kOhm) | 8.48 | 11.53 | 6.94 | 9.07 |
| caught by the margin row | no | no | no | yes |

Stretch rows at 0.9 V (gate nothing)

| row | condition | predicted |  |
|---|---|---|---|
| search_delay_0v9 | tt_0v9 | 2.34 | missed |
| search_delay_0v9 | ss_hot_0v9 | 2.98 | missed |
| search_energy_0v9 | tt_0v9 | 2.68 | met |
| search_energy_0v9 | ss_hot_0v9 | 2.66 | met |
| sense_margin_0v9 | tt_0v9 | 203 | met |
| sense_margin_0v9 | ss_hot_0v9 | 198 | met |
| search_errors_0v9 | tt_0v9 | 0 | met |
| search_errors_0v9 | ss_hot_0v9 | 0 | met |
