# Periphery

The circuits around the array are subcircuits written by `tcam.periphery` from `design/sizes.toml`, one module per circuit in `src/tcam/periphery`. No size is in the code and no ideal element is inside a subcircuit. Capacitors that a circuit needs are MOS devices. `tcam build` writes all of them to `build/spice/periphery.spice`. The array that joins them to the core is the next step and is not built yet.

Each circuit is shown working alone on its own ngspice bench in `benches/periphery`, with its real neighbours as loads. The match and search lines carry the extracted line capacitances of `design/line_caps.toml`, not round numbers. `tcam periphery` (`make periphery`) runs every bench at every condition it names, its mismatch samples included. It prints each figure beside the equations' prediction in `design/prediction.toml` and writes the table to `design/periphery.md`. `make test` runs each bench at tt, and its mismatch benches on two seeds.

## Block nets

| subcircuit | ports | one per |
|---|---|---|
| tcam_sl_driver | search mask clk share sl slb vdd vss | column (16) |
| tcam_share_pulse | clk share vdd vss | block |
| tcam_ml_charge | ml pre chgb vbias vdd vss | word and dummy (17) |
| tcam_comparator | ml vref strobeb match vdd vss | word and dummy (17) |
| tcam_bias | vbias vref vdet vdd vss | block |
| tcam_dummy_word | sl0 .. sl15 slb0 .. slb15 dml vdd vss | block |
| tcam_detector | dml vdet clk strobeb vdd vss | block |
| tcam_clock | clk_in strobeb clk pre chgb vdd vss | block |

`tcam_sl_driver_unshared` is the same driver without charge sharing. Only the driver bench uses it, for the comparison below.

## A search

1. CLK falls. Each driver holds SEARCH and MASK from this edge (the stated setup time) and floats its lines. `share` is high for about 2.6 FO4, and a column whose search bit changes shorts SL to SLB for that time. The new word is then driven and held through the race. `pre` rises and holds every match line at ground, and the detector auto-zeroes.
2. CLK rises, which is the release. `pre` falls through one inverter, and `chgb` falls through the NAND of CLK and `strobeb`, so every charge device starts its current.
3. The dummy line crosses `vdet`. The detector pulls `strobeb` low, so the 17 comparators decide against V_ref and the NAND turns the charge off one stage later. The hold latches keep MATCH until the next strobe.

## Circuits

- **Search-line driver.** A master latch takes the word while CLK is high, so the word is held from CLK falling. Two latches take the driven word while `share` is high, and a fifth holds the change flag from `share` rising. The flag is set when the old and new words are both unmasked and their search bits differ. While it is set, the output devices are off and a transmission gate (`share_w`, `share_p_w`) shorts the lines. A kept bit, a column going from masked to searched, and one going from searched to masked are not shorted. No gate reads SL or SLB. The pulse generator has eight minimum delay stages and a share buffer at about fan-out four.
- **Charge device.** An nMOS on `pre` holds ML at ground. A pMOS source (3.0/0.5 um, gate `vbias`) feeds ML through a pMOS switch on `chgb`. When the 17 switches closed, the source drains fell from near VDD and pulled `vbias` down by 55 mV for the whole race, so the lines raced on 1.3 times their DC current. A minimum inverter on `chgb` now drives a long pMOS capacitor onto `vbias`, which gives that charge back on the same edge. The race current is then 1.02 to 1.04 times DC at every condition. The fix costs about 84 fJ per search.
- **Comparator.** A StrongARM latch with pMOS inputs (0.8/0.2 um) evaluates while `strobeb` is low. Two NOR gates form the hold latch, followed by the output buffer. It has the same devices as the characterization deck, which includes this subcircuit.
- **Bias cell.** A self-biased constant-gm loop uses a chain of 25 replica stacks (0.4/0.13 um, gates at VDD) as its resistor, so the level tracks the stack resistance. V_ref is tapped at stack 20 and buffered by a five-transistor OTA onto four pMOS capacitors (0.79 pF measured at tt). `vdet` is tapped at stack 15. The charge devices mirror from a copy of the loop's wide side, so the 17 gates do not load the loop. A weak pull-up and a kick device start the loop. The replica has its own sizes, so the planted fault does not reach it.
- **Dummy word.** Sixteen `tcam_dummy` cells sit on the real search lines. The `[sense] lead_columns` lead columns (none today) have SL at VDD and SLB at VSS.
- **Detector.** An auto-zeroed inverter comparator. In precharge the first inverter is shorted at its switching point, while a MOS coupling capacitor holds `vdet` on its line plate. At the release the plate joins the dummy line, so the inverter trips when the line crosses `vdet`, and its own offset is stored. Next come a NOR held low in precharge, two inverters and the strobe buffer for 47 fF. The first inverter's supply opens once the detector has fired.
- **Release and clock buffers.** `pre` is CLK through one inverter. `chgb` is NAND(CLK, `strobeb`) driving the 17 switches directly. `clk` is CLK through two inverters, to the 16 drivers and the share pulse. The release and the charge-off are therefore one stage each.

## Results

All figures come from one `make periphery` run on the sizes of commit bd076cd (186 runs, 25 minutes on three workers), and the predictions come from `make size` on the same sizes. The whole table, every condition included, is `design/periphery.md`. The list below has the main figures at tt and at the worst condition of each circuit. Its "off" column is (bench minus prediction) over the prediction.

| circuit | figure | tt | worst condition | prediction at tt / worst | off, worst |
|---|---|---|---|---|---|
| driver | far end within 10% of its rail after CLK falls (ps) | 1076 | 1407 (ss_hot) | 1076 / 1360 | +3.5% |
| driver | share pulse (ps) | 256 | 339 (ss_hot) | 257 / 324 | +4.6% |
| driver | energy of a changing column, sharing (fJ) | 55.7 | 57.2 (ff_hot) | 55.7 / 56.1 | +2.0% |
| driver | energy of a changing column, unshared driver (fJ) | 43.2 | 44.4 (ff_hot) | none | |
| driver | energy of a column that keeps its bit (fJ) | 4.36 | 5.06 (ff_hot) | 4.36 / 4.36 | +16% |
| driver | mean search, 16 columns and the pulse, sharing / unshared (fJ) | 741 / 467 | 772 / 483 (ff_hot) | 741 / 744 | +3.7% |
| charge | I_ML at ML = 0.15 V (uA) | 20.0 | 21.7 (ff_hot) | 19.3 / 18.0 | +20% |
| charge | race current over DC current | 1.021 | 1.044 (ff_hot) | 1 | |
| comparator | strobe to MATCH (ps) | 531 | 692 (ss_hot) | 496 / 644 | +7.3% |
| comparator | energy per decision, hold / toggle (fJ) | 8.0 / 11.7 | 8.1 / 11.7 (ss_hot) | 8.1 / 11.9 | -2% |
| comparator | kickback into V_ref (fC) | 1.12 | 1.07 (ss_hot) | 1.15 / 1.12 | -4% |
| comparator | offset sigma, 40 samples (mV) | 18.8 | 22.5 (ff_hot) | 18.3 / 22.6 | -0.2% |
| bias | V_ref (V) | 0.150 | 0.177 (ff_hot) | 0.150 | +18% |
| bias | k, the settled single mismatch over V_ref | 0.674 | 0.716 (ss_hot) | 0.65 | +10% |
| bias | V_ref within 1% after the end of a 1 us supply ramp (ns) | 173 | 253 (ss_hot) | none | |
| bias | static current (uA) | 6.6 | 7.3 (ff_hot) | 6.4 / 6.0 | +23% |
| bias | static energy per cycle (fJ) | 27.2 | 30.0 (ff_hot) | 24.0 / 22.5 | +33% |
| detector | latency from the dml crossing to the strobe (ps) | 477 | 610 (ss_hot) | 481 / 628 | -2.9% |
| detector | dml at the strobe (V) | 0.258 | 0.262 (ss_hot) | 0.102 (the trip point) | |
| detector | energy per search (fJ) | 103 | 126 (ff_hot) | 104 / 127 | -1.3% |
| detector | trip sigma, 40 samples (mV) | 2.5 | 3.0 (ff_hot) | 3.0 | +1.2% |
| clock | CLK rising to `pre` and `chgb` falling (ps) | 81 | 100 (ss_hot) | 70 / 86 | +16% |
| clock | `strobeb` falling to `chgb` rising (ps) | 103 | 128 (ss_hot) | 99 / 125 | +2.6% |
| clock | energy per cycle (fJ) | 166 | 162 (ss_hot) | 160 / 158 | +2.2% |

The detector and comparator predictions come from the device table. Its detector deck includes the same subcircuit, and its comparator deck holds a copy that a test checks device by device. For the comparator's delay, energy and kick the device table is the prediction, since the prediction file has no such figure of its own.

## Where the benches and the prediction part

The first benches showed the equations wrong in many places. The equations now take these figures from the benches, and each constant names its bench in `src/tcam/equations.py`:

- The driver's clocking, its logic per changing column, the share pulse (133 fF of switched capacitance every cycle), the shared level (0.39 of the supply), the pulse width (2.6 FO4) and the settling (2.55 time constants to 10% of the rail).
- The CLK pin (14.1 fF), the driver clk inputs, the clk wire, the clock buffers' own load, and the kick cancel.
- The bias cell's static current (0.33 of I_ML), and the detector's load on the dummy line (1.5 fF).
- The comparator offset (the Pelgrom sum times 1.22, from the 40-sample bench) and the detector offset (3.0 mV).

Figures still more than 10% off the prediction:

- **V_ref, vdet and I_ML at ff_hot (+18%, +24%, +20%) and at 0.9 V (-20% to -27%).** The bias loop runs in moderate inversion, so its level follows the supply and, at ff_hot, the lower threshold. The equations hold V_ref at 0.15 V everywhere, and I_ML follows V_ref. k holds between 0.63 and 0.72.
- **k at ss_hot (+10.2%).** The top stacks of the chain see less gate drive, the buffer has a few mV of offset, and the mirror ratio moves with its drain voltage. These effects were not separated.
- **Static current of the bias cell at ff_hot (+23%) and at 0.9 V (-14% to -20%).** It follows V_ref, where the equations scale it with I_ML.
- **dml at the strobe.** The prediction is the trip point, and the bench prints the line where the strobe falls. The two differ by the latency times the slope, so this is not a miss.
- **The kick at the decision (about +2 mV against -2.6 mV).** The equations count 17 kicks onto 0.7 pF. The bench has the bias cell's buffer, which restores V_ref during the strobe.
- **Static energy of the bias cell (+13% at tt).** The bench takes the cycle of the sizes file (3.8 ns), and the prediction its own cycle (3.5 ns).
- **The release (+16%).** The equations take one stage at fan-out over the 14.1 fF pin. The charge-off NAND drives 17 switch gates and their cancel inverters, more than the stage model counts.
- **Release to strobe at ff_hot (-16.5%).** The dummy line crosses vdet sooner than the equations put it. The detector's latency itself is within 5%.
- **Energy of a kept driver column at ff_hot (+16%).** The constant is fitted at tt.
- **The detector's trip sigma at tt (-16%).** The prediction is the worse of the two conditions.

## What the benches show about the design

- **Charge sharing of the search lines does not pay.** Sharing saves 11.6 fJ of line charge per changing column, but the change flag, the enables and the equalizer control add 26 fJ. The share pulse costs 156 fJ every cycle. A mean search then costs 741 fJ with sharing and 467 fJ with the same driver built without it, a loss of 269 to 289 fJ over the corners. By estimate, sharing would break even only near 100 fF of search line, against our 28 fF. The driver keeps it because the plan asks for it. `tests/test_periphery_driver.py` holds the two cases that would show a saving, as strict expected failures.
- **The detector is slow.** Every stage sits near threshold (about 0.45 V at 1.08 V, FO4 about 99 ps), so none of the variants tried came near the plan's 160 ps. The auto-zeroed circuit was the fastest of them: 477 ps at tt and 610 ps at ss_hot. It also cut the detector's offset from 11 mV, the formula's figure for the earlier pMOS pair, to 2.5 to 3.0 mV.
- **The comparator is unchanged.** No faster hold stage at equal energy was found. About 210 ps of its 530 ps goes in the NOR latch, because the StrongARM outputs first rise together to near the nMOS threshold.
- **The energy row is far off.** With the measured terms the prediction is 5.9 fJ per bit, against 3 fJ (`design/prediction.md`). The largest terms are the equalizer control (378 fJ, mostly the share pulse), the control (342 fJ) and the match lines (295 fJ). With the unshared driver the total would be about 4.8 fJ per bit.
- **Search delay** is predicted at 1.69 ns at ss_hot against 1.5 ns. The detector's latency is the largest part.

## Not done

- No bench runs at supplies above 1.08 V. The 0.9 V conditions are run by the bias, charge and detector benches only.
- The driver's flag latch closes about two gate delays before a new driven word can reach it. This race was run at the four corners but not under mismatch.
- The detector's trip sigma was run on a 10 mV/ns ramp only. At the dummy line's real slope, spread in the later stages' delay adds to the strobe time, and that is not measured.
- The strobe buffer's 47 fF load leaves out the charge-off NAND's input, about 7 fF since the NAND was widened to 2 um.
- The wiring of the control, clk and share lines is estimated at about 0.2 fF/um until the array is drawn.
- The sizing variables V_ref, k and the detector fraction are set in the bias cell by tap and mirror ratios, which the equations' search does not know. `make size` therefore predicts the committed sizes without a search, and `make search` runs the search and rewrites the sizes file.
