# Energy of a search

The energy row of the specification asks for at most 3 fJ per bit, the supply energy of one search over the 256 cells. We count it for the mean search of the search sequence, in which half of the search-line pairs change, one column goes from masked to searched, one word matches and two held outputs change. The equations (`src/tcam/equations.py`) give it by term at every corner, and each term is held against a bench of the circuit that spends it.

This note records each attempt at the row: what changed, each term as predicted and as benched at the four corners, and the floor that the measured lines set. The row stays printed as unmet, with its best figure, until an attempt meets it.

## Attempt 1: the first periphery

The first periphery shared the charge of a changing column's two search lines before driving them, through an equalizer on every column and a share pulse for the block. Each driver held the search word in five latches (the new word, the driven word on each line, and a change flag). The charge devices cancelled their kick on `vbias` with an inverter and a capacitor each, and the detector was an auto-zeroed inverter comparator.

The prediction comes from `make size` on the sizes of commit 335e124, with the device table and the constants that the periphery benches of commit bd076cd had set. In fJ per mean search:

| term | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| search lines (shared) | 192.1 | 190.2 | 194.8 | 194.7 |
| search-line drivers | 141.0 | 140.3 | 141.7 | 141.2 |
| equalizer control | 378.0 | 377.0 | 379.0 | 378.4 |
| match lines | 294.6 | 292.9 | 276.8 | 232.8 |
| comparators | 145.3 | 147.2 | 149.1 | 170.3 |
| control (clock, release, strobe, kick cancel, detector) | 342.3 | 337.8 | 351.3 | 366.5 |
| bias and V_ref buffer | 24.0 | 18.3 | 28.5 | 22.5 |
| total | 1,517 | 1,504 | 1,521 | 1,506 |
| per bit | 5.93 | 5.88 | 5.94 | 5.89 |

The benches of `make periphery` at commit bd076cd (design/periphery.md of that commit) measured these terms:

| term | bench figure | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| search lines, drivers and equalizer control | driver bench, 16 columns and the share pulse | 741.5 | 729.0 | 758.3 | 771.8 |
| the same without sharing | driver bench, the unshared driver | 466.5 | 460.1 | 475.8 | 483.3 |
| comparators | 17 decisions and two toggles, from the comparator bench | 143.5 | 144.5 | not run | not run |
| control | clock bench | 165.6 | 161.5 | not run | not run |
| control | detector bench | 103.1 | 100.5 | 110.0 | 125.8 |
| control | kick cancel, charge bench | 56.7 | 56.8 | 56.4 | 61.6 |
| bias and V_ref buffer | bias bench, static energy | 27.2 | 21.1 | 31.1 | 30.0 |

The match-line term had no bench of its own, since the charge bench measures the current and not the energy of a race. Storage leakage was not counted.

What held the row:

- Charge sharing was a net loss. It saved 11.6 fJ of line charge on a changing column and spent 26 fJ of control on that column, plus 156 fJ of share pulse on every cycle.
- The control that switches on every cycle whatever the data (share pulse, clock, kick cancel, detector and five latches per driver) took 861 fJ of the 1,517.
- The cell's two lines took 487 fJ, near the floor that the lines themselves set.

## Attempt 2: the lean periphery

What changed (the architecture plan, section "The lean periphery"):

- Charge sharing is withdrawn. Each search-line driver is one latch per column, transparent while CLK is low and closed while it is high, clocked by `clk` alone, with no share devices, no change flag and no local clock inverter. The share pulse and its line are gone.
- The kick cancel is gone. A fixed MOS capacitance on `vbias` (28 pMOS of 10/1 um in the bias cell) holds the race current within 1.05 of DC with 2 and with 17 switches closing.
- The CLK pin drives a two-inverter buffer inside the block. The release is one gate on each of `pre` and `chgb`, and `clk` for the drivers is one inverter from the buffer's first stage.
- The energy is counted by the budget's terms. The strobe net (47 fF of comparator strobe inputs and wire, and the charge-off NAND's input) moves from the detector into "clock, release and strobe", and storage leakage is counted from the device table's off currents.

The detector, the comparator and the strobe instant are as in attempt 1. They belong to the strobe and decision issue, which is the rest of this attempt.

### Predicted by term

From `make size` at commit 76ddf5e (design/prediction.md of that commit), in fJ per mean search, with the budget beside:

| term | tt | ss_hot | ff_cold | ff_hot | budget, tt | budget, worst corner |
|---|---|---|---|---|---|---|
| search lines | 281.6 | 278.2 | 286.1 | 285.6 | 265 | 270 |
| search-line drivers | 49.6 | 49.6 | 49.6 | 49.6 | 55 | 60 |
| match lines | 294.6 | 292.9 | 276.8 | 232.8 | 250 | 265 |
| comparators | 145.3 | 147.2 | 149.1 | 170.3 | 140 | 165 |
| clock, release and strobe | 160.8 | 159.9 | 161.7 | 161.1 | 110 | 115 |
| detector | 49.0 | 46.2 | 56.3 | 72.6 | 15 | 20 |
| bias and V_ref buffer | 26.1 | 19.9 | 30.9 | 24.4 | 20 | 23 |
| storage leakage | 0.0 | 0.2 | 0.0 | 13.6 | 0 | 13 |
| total | 1,007 | 994 | 1,011 | 1,010 | 855 | 931 |
| per bit | 3.93 | 3.88 | 3.95 | 3.95 | 3.34 | 3.64 |

Over the budget:

- **Search lines (+17 fJ at tt).** The equations count eight changing columns and one column going from masked to searched, nine full swings of C_SL (26.8 fF at tt with the driver's drains). The budget counts 8.5 swings of 26.7 fF.
- **Match lines (+45 fJ at tt).** The strobe instant is unchanged, so the line still charges for the first detector's latency.
- **Clock, release and strobe (+51 fJ at tt).** The fixed loads alone come to about 138 fJ: the strobe net (50 fF with the NAND input), `clk` to the 16 drivers (33 fF with its wire), `pre` (18 fF) and `chgb` (16 fF). The clock block's own nodes add 21 fF. A size search of the clock block went from about 35 to 24 fJ of its own before the release ran out of delay. The strobe net shrinks only with the comparators' strobe inputs.
- **Detector (+34 fJ at tt, +53 fJ at ff_hot).** This is the auto-zeroed detector of attempt 1 less its strobe net. Its first stage is on for the whole precharge.
- **Bias and V_ref buffer (+6 fJ at tt, +8 fJ at ff_cold).** The bias cell is unchanged.

### Benched at the four corners

From one `make periphery` run on the same sizes (design/periphery.md of commit cd8545e), in fJ:

| term | bench figure | tt | ss_hot | ff_cold | ff_hot | predicted, tt / worst |
|---|---|---|---|---|---|---|
| search lines and drivers | driver bench, 16 columns with 8 changing and 1 unmasked | 331.2 | 326.8 | 337.5 | 339.5 | 331.2 / 335.8 |
| search-line drivers alone | the same less the lines' C_SL VDD^2 | 49.6 | 48.5 | 51.4 | 54.0 | 49.6 / 49.6 |
| clock, release and strobe | clock bench, the clock block's own supply (loads on `pre`, `chgb` and `clk` included) | 101.3 | 99.2 | 104.6 | 105.4 | 102.1 / 103.0 |
| detector with its strobe net | detector bench | 103.1 | 100.5 | 110.0 | 125.8 | 103.8 / 127.4 |
| comparators | 17 decisions and two toggles, comparator bench | 143.5 | 144.5 | not run | not run | 145.3 / 147.2 |
| bias and V_ref buffer | bias bench, static energy | 27.2 | 21.1 | 31.1 | 30.0 | 26.1 / 30.9 |
| storage leakage | one 6T cell against the device table, times 512 cells | 0.0 | not run | not run | 13.6 | 0.0 / 13.6 |

The strobe net itself (50 fF, about 59 fJ at tt) has no bench apart from the detector's, where it is included. The match-line term has no bench yet. The charge bench measures the race current and not the energy of a race, and the search bench of the array issue will measure the term on the array. The one-cell storage check (benches/characterize/storage_cell.sp) agreed with the device table's leakage within 2.1% at tt and 0.07% at ff_hot.

### Floor set by the measured lines

- **Search lines.** 8.5 changing columns of C_SL at VDD squared are 266 fJ at tt (26.8 fF). The equations' mean search, with the unmasked column, is 282 fJ.
- **Match lines.** The floor is 17 VDD (C_ML (V_mm + margin) + I_ML t_off), with I_ML lowered to the limit of search_delay and the margin the larger of the limit of sense_margin and the need of search_errors_mc. It is 250, 254, 242 and 263 fJ at tt, ss_hot, ff_cold and ff_hot. With the first comparator's sigmas the need is 4.41 times the sum of the lead's and the mismatch side's sigma, 166 mV at tt and 202 mV at ff_hot, so the floor is set by the comparator. The worst corner is ff_hot.
- **Comparators.** The size that the mismatch row needs is chosen in the strobe and decision issue. By the architecture plan's probe, a 9.5 mV StrongARM would cost about 28 fJ a decision, so it is traded against the window at the strobe rather than bought outright.
- **Storage leakage.** 13.6 fJ at ff_hot, and under 0.2 fJ at the other corners.

Result at commit 76ddf5e: the predicted mean search is 3.93 fJ per bit at tt and 3.95 at the worst corner, down from 5.93 and 5.94. The row (3 fJ per bit) stays unmet. The remaining gap to the budget sits in the match lines, the detector and the strobe net, which the strobe and decision issue takes up, and in the clock's fixed loads.

### The reference, the kick and the strobe

The second part of this attempt took the strobe's figures into the equations. The circuits are as above except the bias cell, whose charge mirror is now made of repeated charge-source devices. What changed in the prediction:

- V_ref, `vdet`, the settled single-mismatch level and the bias cell's static current follow the bias cell's integers through a model fitted on the bias bench, within 2.2% at the four corners (doc/periphery.md, "Setting the reference"). V_ref is 0.177 V at ff_hot, where the equations held 0.150 V before.
- The kick at the decision comes from the kick bench of 17 comparators on the bias cell's V_ref, and both decision sides lose 0.4 to 3.2 mV.
- The strobe time's sigma comes from the detector trip bench on the dummy line's own slope, 12.6 to 28.1 ps against 8 to 10.5 ps from the slow-ramp offset.

From `make size` at commit f4fda2f, in fJ per mean search:

| term | tt | ss_hot | ff_cold | ff_hot | budget, tt | budget, worst corner |
|---|---|---|---|---|---|---|
| search lines | 281.6 | 278.2 | 286.1 | 285.6 | 265 | 270 |
| search-line drivers | 49.6 | 49.6 | 49.6 | 49.6 | 55 | 60 |
| match lines | 300.3 | 301.6 | 276.2 | 280.1 | 250 | 265 |
| comparators | 145.3 | 147.2 | 149.1 | 170.3 | 140 | 165 |
| clock, release and strobe | 160.8 | 159.9 | 161.7 | 161.1 | 110 | 115 |
| detector | 49.0 | 46.2 | 56.3 | 72.6 | 15 | 20 |
| bias and V_ref buffer | 26.4 | 20.5 | 30.1 | 29.0 | 20 | 23 |
| storage leakage | 0.0 | 0.2 | 0.0 | 13.2 | 0 | 13 |
| total | 1,013 | 1,003 | 1,009 | 1,062 | 855 | 931 |
| per bit | 3.96 | 3.92 | 3.94 | 4.15 | 3.34 | 3.64 |

The match-line floor is now 260, 266, 247 and 287 fJ at tt, ss_hot, ff_cold and ff_hot, since the strobe's wider spread raises the need of search_errors_mc. The match-line term at ff_hot grew by 47 fJ with V_ref.

The comparator and strobe study in the same report pairs each of six comparator sizings (`make comparators`) with its cheapest bias-cell integers and lead. Today's comparator, with V_ref tapped at 20 of 21 stacks, 11 mirror units and 3 lead columns, holds 4.42 sigma on each side at every corner for 522 fJ of comparators, match lines and detector at the worst corner, and 4.04 fJ per bit at tt. Larger comparators came out dearer at the same sigma. A likely reason, not separated in the study, is that the strobe's spread and the charge current's spread take a share of each side that the comparator does not set. No pairing meets search_delay, which the detector's latency holds at 1.64 to 1.89 ns. The committed sizes are not moved to the study's choice yet.

