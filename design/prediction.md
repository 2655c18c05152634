# Prediction from the equations

Written by `tcam size` (src/tcam/sizing.py); do not edit. Every figure here comes from the equations (src/tcam/equations.py, src/tcam/montecarlo.py) before any simulation of the array.

- Specification signoff/tcam.limits.toml, our own rows from signoff/tcam.toml.
- Device table design/device_table.toml, measured lines design/line_caps.toml, start from design/sizes.toml.
- Differential evolution, seed 1, 80 generations of 12 per variable, for each sense input and release.

Chosen variables

| variable | value |
|---|---|
| compare_w | 0.4 |
| vref | 0.175 |
| k | 0.69 |
| lead_columns | 0 |
| detector_fraction | 0.3 |
| comparator_scale | 1.0 |
| charge_w | 2.35 |
| driver_p_w | 0.6 |
| sense input | comparator |
| release | setup |

- Sense input: clocked comparator against V_ref (least slack -25.5%) over the ML-gated nMOS sense input (least slack -66.1%).
- Release: stated search setup time (least slack -25.5%) over the replica search-line release (least slack -61.2%).
- Search setup: SEARCH and MASK are sampled at CLK falling, and the search lines settle 1.56 ns later, inside the 1.95 ns precharge phase of the 3.90 ns cycle.
- Least slack: search_errors_mc at ff_hot, -25.5% (3.283).
- Cannot meet: search_delay at ss_hot, best figure 1.867 (-24.4%).
- Cannot meet: search_energy at tt, best figure 3.653 (-21.8%).
- Cannot meet: search_energy at ss_hot, best figure 3.571 (-19.0%).
- Cannot meet: search_energy at ff_cold, best figure 3.716 (-23.9%).
- Cannot meet: search_energy at ff_hot, best figure 3.642 (-21.4%).
- Cannot meet: search_errors_mc at tt, best figure 3.907 (-11.3%).
- Cannot meet: search_errors_mc at ss_hot, best figure 3.969 (-9.9%).
- Cannot meet: search_errors_mc at ff_cold, best figure 3.79 (-14.0%).
- Cannot meet: search_errors_mc at ff_hot, best figure 3.283 (-25.5%).
- Not predicted by the equations: cell_area, write_read_errors.

Predicted rows, from the equations before any simulation of the array

| row | limit | tt | ss_hot | ff_cold | ff_hot | least slack |
|---|---|---|---|---|---|---|
| search_delay (ns) | <= 1.5 | 1.49 | 1.87 (miss) | 1.2 | 1.3 | -24.4% |
| search_energy (fJ/bit) | <= 3 | 3.65 (miss) | 3.57 (miss) | 3.72 (miss) | 3.64 (miss) | -23.9% |
| sense_margin (mV) | >= 150 | 277 | 252 | 286 | 258 | +67.9% |
| search_errors_mc (sigma) | >= 4.41 sigma | 3.91 (miss) | 3.97 (miss) | 3.79 (miss) | 3.28 (miss) | -25.5% |
| line_search_ff (fF) | <= 28 | 26 | 25.6 | 26.4 | 26.4 | +5.6% |
| line_match_ff (fF) | <= 44 | 43.5 | 43.7 | 43.6 | 43.7 | +0.7% |
| line_dummy_pct (%) | >= -2 and <= 2 | -0.5 | -0.5 | -0.499 | -0.498 | +75.0% |

| figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| search time from the sampling edge (ns) | 3.44 | 3.82 | 3.15 | 3.25 |
| search lines settled after the sampling edge (ns) | 1.25 | 1.56 | 0.972 | 0.992 |
| lead, matching line over V_ref (mV) | 216 | 190 | 225 | 195 |
| mismatch side, V_ref over the single mismatch (mV) | 61.2 | 62.3 | 61.1 | 62.6 |
| kick at the decision, match line less V_ref (mV) | -2.49 | -2.49 | -2.72 | -3.05 |
| energy, every pair toggling (fJ/bit) | 4.73 | 4.69 | 4.78 | 4.71 |
| C_SL, rising search line with driver (fF) | 28 | 27.7 | 28.4 | 28.4 |
| C_ML, matching line with periphery (fF) | 46.2 | 46.3 | 46.2 | 46.3 |
| dummy line with lead (fF) | 47.9 | 48 | 48.1 | 48.1 |
| R_stack at the settled level (kOhm) | 5.25 | 6.88 | 4.41 | 5.53 |
| I_ML at 0.15 V (uA) | 23 | 17.5 | 27.3 | 21.8 |
| V_ref (V) | 0.175 | 0.175 | 0.175 | 0.175 |
| detector trip point (V) | 0.0525 | 0.0525 | 0.0525 | 0.0525 |
| release, CLK to the precharge off (ps) | 201 | 251 | 160 | 159 |
| race, release to the detector trip (ps) | 109 | 143 | 91.7 | 115 |
| detector latency (ps) | 685 | 829 | 592 | 680 |
| matching line at the strobe (mV) | 394 | 367 | 402 | 373 |
| single mismatch at the strobe (mV) | 116 | 115 | 117 | 115 |
| precharge phase needed (ns) | 1.25 | 1.56 | 0.972 | 0.992 |
| race phase needed (ns) | 1.54 | 1.92 | 1.25 | 1.35 |

Energy by term, mean search of the sequence (half the pairs change), cycle 3.90 ns

| term (fJ) | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| search lines | 191.0 | 202.4 | 184.7 | 188.0 |
| search-line drivers | 55.1 | 54.4 | 55.8 | 55.4 |
| equalizer control | 40.9 | 40.0 | 41.9 | 41.3 |
| match lines | 377.3 | 353.7 | 383.1 | 350.2 |
| comparators | 143.0 | 145.0 | 146.7 | 167.7 |
| control | 95.3 | 91.9 | 102.0 | 98.5 |
| bias and V_ref buffer | 32.6 | 26.9 | 37.2 | 31.4 |
| total (fJ per search) | 935.2 | 914.2 | 951.4 | 932.4 |
| per bit (fJ) | 3.653 | 3.571 | 3.716 | 3.642 |

Monte Carlo prediction from the kit's mismatch coefficients

| figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| sigma of charge current (%) | 1.22 | 1.17 | 1.27 | 1.1 |
| sigma of stack resistance (%) | 2.47 | 2.46 | 2.43 | 2.22 |
| sigma of bias reference (%) | 1.5 | 1.46 | 1.54 | 1.35 |
| sigma of comparator offset (mV) | 15.2 | 15.2 | 15.7 | 18.7 |
| sigma of detector offset (mV) | 29 | 29 | 29 | 29 |
| sigma of strobe time (ps) | 60.6 | 79.5 | 51.1 | 64.1 |
| sigma of lead (mV) | 33.7 | 33.6 | 33.9 | 35.4 |
| sigma of mismatch side (mV) | 15.7 | 15.7 | 16.1 | 19.1 |
| P(wrong), matching word | 6.92e-11 | 8.71e-09 | 1.77e-11 | 1.74e-08 |
| P(wrong), single-mismatch word | 4.67e-05 | 3.61e-05 | 7.54e-05 | 5.13e-04 |
| yield over 40 samples | 0.9420 | 0.9548 | 0.9080 | 0.5182 |
| expected failing samples in 1,000 | 1.49 | 1.16 | 2.41 | 16.3 |
| failing samples drawn, 40 | 0 | 0 | 0 | 0 |
| failing samples drawn, 1,000 | 1 | 0 | 1 | 11 |

Planted fault, compare widths halved to 0.200 um (dummy and lead follow, the replica does not), at the real strobe time

| figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| sense margin (mV) | 279.7 | 243.9 | 295.2 | 254.1 |
| strobe after the release (ps) | 746 | 908 | 644 | 739 |
| C_ML (fF) | 36.9 | 37.1 | 36.8 | 37.0 |
| R_stack (kOhm) | 8.82 | 12.00 | 7.19 | 9.32 |
| caught by the margin row | no | no | no | no |

Stretch rows at 0.9 V (gate nothing)

| row | condition | predicted |  |
|---|---|---|---|
| search_delay_0v9 | tt_0v9 | 2.28 | missed |
| search_delay_0v9 | ss_hot_0v9 | 2.88 | missed |
| search_energy_0v9 | tt_0v9 | 2.58 | met |
| search_energy_0v9 | ss_hot_0v9 | 2.54 | met |
| sense_margin_0v9 | tt_0v9 | 217 | met |
| sense_margin_0v9 | ss_hot_0v9 | 204 | met |
| search_errors_0v9 | tt_0v9 | 0 | met |
| search_errors_0v9 | ss_hot_0v9 | 0 | met |
