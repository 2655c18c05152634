# Storage cell stability under mismatch

Each ternary cell holds its bit in two 6T storage cells, X and Y, sized alike. The full array of 16 words by 16 bits therefore holds 512 storage cells, and a single cell that flips on a read or refuses a write spoils the chip. We check both margins for one cell under local mismatch at every corner, with the sizes of `design/sizes.toml`.

| Device | Role | W/L (um) | Model |
|---|---|---|---|
| pd1, pd2 | pull-down | 0.40/0.13 | sg13_lv_nmos |
| pg1, pg2 | access | 0.26/0.13 | sg13_lv_nmos |
| pu1, pu2 | pull-up | 0.15/0.13 | sg13_lv_pmos |

The cell ratio is 1.54 and the pull-up ratio 0.58.

## Bench

`benches/storage_stability.sp` holds one cell with the device list of `storage_devices`. The gates of the two inverters are separate nodes (ga, gb) driven by behavioural sources, so the same six devices, with the same mismatch draw, serve four DC sweeps in one run:

| Sweep | Loop | Wordline | BL, BLB | Result |
|---|---|---|---|---|
| rotated read | open | VDD | VDD, VDD | read SNM of each lobe |
| plain read | open | VDD | VDD, VDD | both transfer curves, written to `butterfly.txt` |
| write X | closed, X = 1 at start | VDD | falls from VDD, VDD | BL voltage at the flip |
| write XB | closed, XB = 1 at start | VDD | VDD, falls from VDD | BLB voltage at the flip |

The corner section, supply, temperature, seed and the three device sizes are plain lines at the top of the deck. `src/tcam/stability.py` fills them in and writes one deck per run into its own folder under `build/stability/`, with the kit's `.spiceinit` beside it. At most two ngspice runs go at once, each on one thread.

Mismatch comes from the kit's own `mos_<corner>_mismatch` sections of the low-voltage MOS corner library. They give every device instance its own Gaussian draw of threshold shift, mobility factor, width and length. The threshold sigma is 3.9 mV um / sqrt(WL) for nMOS and 2.2 mV um / sqrt(WL) for pMOS, which is 17 mV for the pull-down, 21 mV for the access device and 16 mV for the pull-up. Sample n runs with `.option seed=n`, and every corner uses the same seeds, so a rerun gives the same numbers.

## Margin definitions

- Read SNM is the side of the largest square that fits in each lobe of the read butterfly, with the wordline and both bitlines at VDD. The smaller lobe counts. The deck finds it with the rotated-axis method of "Static-Noise Margin Analysis of MOS SRAM Cells" (IEEE Journal of Solid-State Circuits, 1987), sweeping along lines of slope one in 0.5 mV steps. Points whose gate leaves the range 0 to VDD are dropped, because past a stable point the curves swap sides and would give a false lobe.
- For every sample the tool also finds the largest square directly on the plain transfer curves, in the original axes, and stops the study if the two SNM values differ by more than 5 mV.
- Write margin is the bitline voltage at which the cell flips, with the wordline at VDD and the other bitline at VDD. The pulled bitline falls in 1 mV steps from VDD to 1.5 V below VDD. The smaller of the two write directions counts. A cell that cannot be written with its bitline at ground has a margin at or below zero.

Both margins are static. They ignore the write pulse width, bitline and wordline delay, and layout parasitics.

## Requirement

No more than 1% of arrays may hold a failing cell. With 512 cells the per-cell failure probability must stay at or below 0.01 / 512 = 1.95e-5, which is 4.11 sigma one-sided under a Gaussian fit. The margin in sigma is the mean over the samples divided by their standard deviation, and it must be at least 4.11 for both margins at every corner.

Each margin is the smaller of two halves (two lobes, two write directions), and either half can fail the cell. Held against half the loss each, a half needs 4.27 sigma. We report this stricter reading too, because the smaller of two near-Gaussian values has a longer lower tail than a Gaussian.

## Corners

All corners run at 1.08 V. The first four are the corners of the specification. The fs section makes the nMOS faster and the pMOS slower than typical, and sf does the reverse.

| Corner | Section | Temperature (C) |
|---|---|---|
| tt | mos_tt | 27 |
| ss_hot | mos_ss | 125 |
| ff_cold | mos_ff | -40 |
| ff_hot | mos_ff | 125 |
| fs | mos_fs | 27 |
| fs_hot | mos_fs | 125 |
| sf | mos_sf | 27 |
| sf_hot | mos_sf | 125 |

## Results

The figures below were made by `python -m tcam.stability --samples 200` with `PDK_ROOT` set to the kit's parent folder, run from the top of the checkout. This is 200 samples per corner (seeds 1 to 200), 1600 ngspice runs on two workers, which took about 7 minutes here. A second run of the same command gave the same table. During the redraw of the cell, `python -m tcam.stability --samples 200 --workers 2` was run again on the committed sizes, which the redraw did not change, and printed the same two tables; it took 12 minutes on two workers on a loaded machine. The bench holds the schematic of one storage cell, and the redraw changed no storage size, so the margins below are those of the new cell's devices but not of its wiring.

| Corner | Read mean (mV) | Read sigma (mV) | Read least (mV) | Read mean/sigma | Write mean (mV) | Write sigma (mV) | Write least (mV) | Write mean/sigma |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 214.8 | 10.9 | 184.2 | 19.76 | 314.2 | 21.4 | 256.6 | 14.70 |
| ss_hot | 204.9 | 10.7 | 175.4 | 19.17 | 332.1 | 20.8 | 279.6 | 15.94 |
| ff_cold | 218.8 | 11.0 | 187.0 | 19.83 | 304.7 | 21.0 | 247.6 | 14.51 |
| ff_hot | 167.1 | 10.5 | 136.6 | 15.94 | 364.9 | 21.1 | 303.7 | 17.27 |
| fs | 190.0 | 10.7 | 159.7 | 17.77 | 369.9 | 21.1 | 315.6 | 17.51 |
| fs_hot | 158.6 | 10.5 | 128.2 | 15.05 | 405.3 | 20.9 | 350.6 | 19.39 |
| sf | 238.9 | 11.0 | 208.3 | 21.77 | 261.2 | 21.2 | 203.6 | 12.32 |
| sf_hot | 212.6 | 10.6 | 182.4 | 20.01 | 292.3 | 21.1 | 232.6 | 13.86 |

The same run prints the margin in sigma of each half:

| Corner | Read lobe 1 | Read lobe 2 | Write 0 into X | Write 0 into XB |
|---|---:|---:|---:|---:|
| tt | 15.75 | 16.17 | 14.37 | 13.67 |
| ss_hot | 15.23 | 15.75 | 15.65 | 14.92 |
| ff_cold | 15.73 | 16.15 | 14.25 | 13.42 |
| ff_hot | 12.23 | 13.05 | 17.08 | 15.90 |
| fs | 14.18 | 14.65 | 17.00 | 16.27 |
| fs_hot | 11.80 | 12.47 | 19.03 | 18.00 |
| sf | 17.31 | 17.68 | 12.14 | 11.48 |
| sf_hot | 15.57 | 16.23 | 13.73 | 12.92 |

Without mismatch, `python -m tcam.stability --nominal` gives one run per corner. The second column is the SNM found on the plain transfer curves.

| Corner | Read SNM (mV) | Read SNM from curves (mV) | Write margin (mV) |
|---|---:|---:|---:|
| tt | 224.4 | 224.5 | 322.6 |
| ss_hot | 214.5 | 214.5 | 340.6 |
| ff_cold | 228.7 | 228.7 | 312.6 |
| ff_hot | 177.1 | 177.1 | 373.6 |
| fs | 199.5 | 199.5 | 378.6 |
| fs_hot | 168.1 | 168.2 | 413.6 |
| sf | 248.7 | 248.7 | 269.6 |
| sf_hot | 222.5 | 222.5 | 300.6 |

## Verdict

Every corner meets 4.11 sigma on both margins, and every half meets 4.27 sigma. Read stability is worst at fs_hot (15.05 sigma, smaller half 11.80), with fast nMOS and slow pMOS at 125 C. Writing is hardest at sf (12.32 sigma, smaller half 11.48), where the fast pMOS pull-up fights the slow nMOS access device. The least of the 1600 samples is 128.2 mV of read SNM and 203.6 mV of write margin. We propose no size change, so there is no rerun at other sizes.

## What was not run

- Supplies other than 1.08 V.
- Global process variation as a statistical model. It enters only through the corner sections, and the combined statistical sections of the kit were not used.
- Dynamic read disturb, write pulse width, wordline and bitline delay, and extracted parasitics. The gate load of the compare devices on X and Y does not change a DC margin.
- Hold SNM with the wordline off, which is larger than the read SNM.
- Sample counts above 200 per corner. The 4.11 sigma figure extrapolates a Gaussian fit well beyond the samples, since 200 samples only reach about 2.8 sigma. With every margin above 11 sigma this leaves wide room for a heavier tail.

## Tests

`tests/test_stability.py` covers the parsing of run logs, the statistics, the 4.11 sigma edge, the worst-corner pick, the SNM found on transfer curves, the deck template and the corner list. Three tests are marked `spice` and run ngspice. One runs a nominal tt sample and compares the deck's read SNM with the one found on its transfer curves within 2 mV, one reruns a mismatch seed and expects the same values, and one expects a wrong model section to raise.
