# Periphery

The circuits around the array are subcircuits written by `tcam.periphery` from `design/sizes.toml`, one module per circuit in `src/tcam/periphery`. No size is in the code and no ideal element is inside a subcircuit. Capacitors that a circuit needs are MOS devices. `tcam build` writes all of them to `build/spice/periphery.spice`. The array that joins them to the core is the next step and is not built yet.

Each circuit is shown working alone on its own ngspice bench in `benches/periphery`, with its real neighbours as loads. The code that runs a bench and reads its figures is in `src/tcam/benches`, apart from the subcircuit writers, which import only the kit, the netlist writer and the sizes file. The match and search lines carry the extracted line capacitances of `design/line_caps.toml`, not round numbers. `tcam periphery` (`make periphery`) runs every bench at every condition it names, its mismatch samples included. It prints each figure beside the equations' prediction in `design/prediction.toml` and writes the table to `design/periphery.md`. `make test` runs each bench at tt, and its mismatch benches on two seeds.

## Block nets

| subcircuit | ports | one per |
|---|---|---|
| tcam_sl_driver | search mask clk sl slb vdd vss | column (16) |
| tcam_ml_charge | ml pre chgb vbias vdd vss | word and dummy (17) |
| tcam_comparator | ml vref strobeb match vdd vss | word and dummy (17) |
| tcam_bias | vbias vref vdet vdd vss | block |
| tcam_dummy_word | sl0 .. sl15 slb0 .. slb15 dml vdd vss | block |
| tcam_detector | dml vdet clk strobeb vdd vss | block |
| tcam_clock | clk_in strobeb clk pre chgb vdd vss | block |

The block's CLK pin is `clk_in` of `tcam_clock`, and SEARCH[i] and MASK[i] are `search` and `mask` of the driver of column i.

## A search

1. While CLK is low the drivers' latches are transparent, so SEARCH and MASK reach the search lines. `pre` is high and holds every match line at ground, and the detector auto-zeroes. SEARCH and MASK must be set up to CLK rising by the lines' settling time.
2. CLK rises and passes the pin buffer. The drivers' latches close, and the lines hold through the race whatever SEARCH and MASK do. `pre` falls through one inverter and `chgb` through the NAND of the buffered CLK and `strobeb`, so every charge device starts its current.
3. The dummy line crosses `vdet`. The detector pulls `strobeb` low, so the 17 comparators decide against V_ref and the NAND turns the charge off one stage later. The hold latches keep MATCH until the next strobe.

## Circuits

- **Search-line driver.** Each column has one latch, transparent while `clk` is low and closed while it is high, clocked by `clk` alone. We read the column's two drive nodes with their two output inverters as that one latch, since together they hold the column's ternary code. Each line has a code stage, a NOR of its search polarity and MASK with a clocked pMOS in its pull-up, then a drive stage, an inverter with a clocked pMOS in its pull-up, then the output inverter (`p_w`, `n_w`). While `clk` is high a code node can only fall and a drive node cannot move, so the lines stay driven through the race. The clocked pMOS of the code stage sits next to the code node, so that no inner node of its stack shares charge onto a low code node. The state is dynamic and holds without a keeper at every corner of the bench, whose inputs toggle from 50 ps after `clk` rises. A line that floated instead would not hold: an off 0.6 um pMOS leaks about 7.7 nA at ff_hot, which lifts a floating low line past 10% of the supply in about 0.4 ns. The SEARCH pin drives one minimum inverter and the SLB code stage, and the MASK pin drives the two code stages. The four clocked pMOS devices are the only load on `clk`, and no device reads SL or SLB.
- **Charge device.** An nMOS on `pre` holds ML at ground. A pMOS source (3.0/0.5 um, gate `vbias`) feeds ML through a pMOS switch on `chgb`. When a switch closes, the source's drain falls from near VDD and the source leaves triode, which pulls about 1.6 fC out of `vbias` for each line at tt. Nothing is switched to give that charge back. The bias cell holds a fixed MOS capacitance on `vbias` instead, sized on the charge bench so that the race current stays within 0.95 to 1.05 of its DC value whether 2 or 17 switches close. The kick charge grows with the source's gate area, so a larger charge device needs a proportionally larger capacitor.
- **Comparator.** A StrongARM latch with pMOS inputs (0.8/0.2 um) evaluates while `strobeb` is low. Two NOR gates form the hold latch, followed by the output buffer. It has the same devices as the characterization deck, which includes this subcircuit.
- **Bias cell.** A self-biased constant-gm loop uses a chain of 25 replica stacks (0.4/0.13 um, gates at VDD) as its resistor, so the level tracks the stack resistance. V_ref is tapped at stack 20 and buffered by a five-transistor OTA onto four pMOS capacitors (0.79 pF measured at tt). Twenty-eight pMOS capacitors of 10/1 um from `vbias` to VDD (280 um2 of gate, 3.6 pF on the node at tt) take the charge devices' kick. They are short so that their channels follow within the race, and their channels sit on VDD so that `vbias` follows the supply as the sources do. `vdet` is tapped at stack 15. The charge devices mirror from a copy of the loop's wide side, so the 17 gates do not load the loop. A weak pull-up and a kick device start the loop. The replica has its own sizes, so the planted fault does not reach it.
- **Dummy word.** Sixteen `tcam_dummy` cells sit on the real search lines. The `[sense] lead_columns` lead columns (none today) have SL at VDD and SLB at VSS.
- **Detector.** An auto-zeroed inverter comparator. In precharge the first inverter is shorted at its switching point, while a MOS coupling capacitor holds `vdet` on its line plate. At the release the plate joins the dummy line, so the inverter trips when the line crosses `vdet`, and its own offset is stored. Next come a NOR held low in precharge, two inverters and the strobe buffer for 47 fF. The first inverter's supply opens once the detector has fired.
- **CLK pin buffer, release and clock buffers.** The CLK pin drives one inverter (0.70/0.50 um). A second inverter completes the pin buffer, and its output drives the release with one gate on each net: `pre` is the buffered CLK through one inverter onto the 17 precharge nMOS, and `chgb` is NAND(buffered CLK, `strobeb`) onto the 17 charge switches. `clk` for the 16 drivers is taken through one inverter from the pin buffer's first stage, so the drivers' 33 fF stays off the release path. Every gate is skewed towards the edges at CLK rising. The NAND's nMOS on `strobeb` sits next to the rail, so its inner node is already low when CLK rises. The edges after CLK falls are slower, and `pre` rises 473 ps after CLK falls at ss_hot.

## Benches

Each bench drives the circuit from ideal sources and loads it with its real neighbours, or with capacitors from the device table where a neighbour is not simulated.

- **Driver.** At each corner the bench times eight input events from the SEARCH or MASK edge to the far end of the line within 10% of its rail, the worst being the setup time. It then toggles the inputs through five high phases of `clk` and fails if a line moves more than 10% of the supply from its rail. It measures the driver's own supply energy for a column that keeps its bit, changes, is unmasked or is masked, and the charge into `clk`, `search` and `mask` on their rising edges.
- **Charge.** A race of all 17 switches and a race of 2 (the other 15 open) each give the race current over its DC value at the same level and the kick on `vbias`. The bench fails when either ratio is outside 0.95 to 1.05.
- **Clock.** All 16 drivers and the 17 precharge and switch gates load the clock block. The bench gives the pin buffer's delay, the release from the CLK pin, `clk` at the drivers, the charge-off, the charge into each of `pre`, `chgb` and `clk` per cycle and the block's own switched capacitance.
- **Pins.** At tt the bench measures each block input built so far: CLK into `tcam_clock`, and SEARCH and MASK into one `tcam_sl_driver` each, with the latch transparent. Each pin's capacitance is taken four ways: the small-signal capacitance at 100 MHz with the pin at either rail, the charge of a 100 ps rail-to-rail ramp over the supply, rising and falling, and the charge while that ramp crosses 0.4 to 0.6 of the supply over that step. A pin's figure is the largest of these, and the bench fails when a pin is above 5 fF. The small-signal figure at mid-supply is printed but not held to the limit. The first gate's gain multiplies its gate-drain capacitance there (8.2 fF on CLK), and a real edge crosses mid-supply far faster than that gain can act. As a check of the method, the CLK pin at each rail must lie within 0.75 to 1.33 of the pin inverter's gate capacitance from the device table. At tt the two agree within 3% (1.68 against 1.74 fF low, 1.89 against 1.93 fF high).
- The comparator, comparator offset, bias, detector and detector offset benches are as in the first periphery.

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
