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
| tcam_dummy_word | sl0 .. sl15 slb0 .. slb15 dml vdd vss | none in the block: the core's dummy row of 16 `tcam_dummy` cells as a netlist for the periphery benches; the block takes DML from `tcam_core` and does not place it |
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
- **Comparator.** A StrongARM latch with pMOS inputs (0.8/0.2 um) evaluates while `strobeb` is low. Two NOR gates form the hold latch, followed by the output buffer. It has the same devices as the characterization deck, which includes this subcircuit. The output buffer is one inverter (nMOS 0.15 um and pMOS 0.30 um wide, 0.13 um long) that drives MATCH. Every delay figure, measured or predicted, is for 2 fF on MATCH, the load of the comparator benches and the characterization deck, so a larger load needs a buffer.
- **Bias cell.** A self-biased constant-gm loop uses a chain of `loop_stacks` replica stacks (25, of 0.4/0.13 um, gates at VDD) as its resistor, so the level tracks the stack resistance. V_ref is tapped `vref_stacks` stacks above VSS (20) and buffered by a five-transistor OTA onto four pMOS capacitors (0.79 pF measured at tt). `vdet` is tapped `detector_stacks` stacks above VSS (15). The charge devices mirror from a copy of the loop's wide side, so the 17 gates do not load the loop. The diode of that copy is `mirror_units` devices of the charge source's own size (3.0/0.5 um) in series, 15 of them, so each charge source carries `mirror_units` times the loop's current whatever the charge device's size. Twenty-eight pMOS capacitors of 10/1 um from `vbias` to VDD (280 um2 of gate, 3.7 pF on the node at tt) take the charge devices' kick. They are short so that their channels follow within the race, and their channels sit on VDD so that `vbias` follows the supply as the sources do. A weak pull-up and a kick device start the loop. The replica has its own sizes, so the planted fault does not reach it.
- **Dummy word.** Sixteen `tcam_dummy` cells sit on the real search lines. The `[sense] lead_columns` lead columns (none today) have SL at VDD and SLB at VSS.
- **Detector.** An auto-zeroed inverter comparator. In precharge the first inverter is shorted at its switching point, while a MOS coupling capacitor holds `vdet` on its line plate. At the release the plate joins the dummy line, so the inverter trips when the line crosses `vdet`, and its own offset is stored. Next come a NOR held low in precharge, two inverters and the strobe buffer for 47 fF. The first inverter's supply opens once the detector has fired, but it is on through the whole precharge, 3.6 uA at tt and 12.3 uA at ff_hot. On the dummy line's own slope (about 0.32 to 0.50 V/ns at the crossing) the strobe falls 340 to 610 ps after the crossing. Over mismatch that delay spreads by 12 to 27 ps, which is 4.5 to 7.9 mV of line at the strobe, about three times the 2.2 to 2.8 mV of the slow-ramp bench. Most of the spread therefore comes after the stored offset, in the delay of the stages.
- **CLK pin buffer, release and clock buffers.** The CLK pin drives one inverter (0.70/0.50 um). A second inverter completes the pin buffer, and its output drives the release with one gate on each net: `pre` is the buffered CLK through one inverter onto the 17 precharge nMOS, and `chgb` is NAND(buffered CLK, `strobeb`) onto the 17 charge switches. `clk` for the 16 drivers is taken through one inverter from the pin buffer's first stage, so the drivers' 33 fF stays off the release path. Every gate is skewed towards the edges at CLK rising. The NAND's nMOS on `strobeb` sits next to the rail, so its inner node is already low when CLK rises. The edges after CLK falls are slower, and `pre` rises 473 ps after CLK falls at ss_hot.

### Setting the reference

The four integers of the bias cell are sizing variables. A tap only names the node that is read, so `vref_stacks` and `detector_stacks` move V_ref and `vdet` and leave the loop, the lines and every current as they are. `loop_stacks` sets the loop's current, and `mirror_units` sets the charge current and with it the settled single-mismatch level. The drop across a stack grows towards the top of the chain, where the stacks have less gate drive and more body bias, and the V_ref buffer adds a systematic offset of 3 to 7 mV. We fitted the following model to a sweep of each integer about its value at tt, ss_hot, ff_cold and ff_hot, with the others fixed (19 variants of the bias bench, 76 runs), where n is a tap, L is `loop_stacks` and M is `mirror_units`:

- tap voltage: V(n) = A (L/25)^-alpha (n/L)^p, so `vdet` = V(`detector_stacks`)
- V_ref = V(`vref_stacks`) + offset
- settled single-mismatch level on one conducting cell stack: V_mm = B (M/15)^q (L/25)^-beta, and k = V_mm / V_ref
- charge current into that stack: I = C (M/15)^r (L/25)^-s
- static current of the cell: I_static = E (L/25)^-t, which does not follow M (within 0.9% from M = 14 to 22)

| corner | A (mV) | alpha | p | offset (mV) | B (mV) | q | beta | C (uA) | r | s | E (uA) | t |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 186.2 | 0.000 | 1.156 | 6.4 | 100.7 | 0.856 | 0.886 | 19.93 | 0.712 | 0.731 | 6.60 | 0.905 |
| ss_hot | 188.0 | -0.268 | 1.140 | 6.5 | 102.2 | 0.832 | 0.697 | 15.40 | 0.689 | 0.573 | 5.13 | 0.668 |
| ff_cold | 177.0 | 0.477 | 1.139 | 6.4 | 98.9 | 0.978 | 1.335 | 23.25 | 0.825 | 1.118 | 7.54 | 1.298 |
| ff_hot | 223.2 | -0.280 | 1.121 | 2.9 | 122.3 | 0.841 | 0.700 | 22.21 | 0.718 | 0.594 | 7.25 | 0.657 |

Over the swept points the model is within 2.0% for V_ref, 2.0% for `vdet`, 1.9% for k, 2.2% for the charge current and 1.6% for the static current. Three points outside the fit were run as a check: the committed cell (M = 15, within 0.24% on V_ref, `vdet`, k and the current, 0.7% on the static current) and two with every integer changed at once (L, V, D, M of 29, 23, 17, 20 and 22, 16, 12, 13), within 2.1%. A tap model that is linear in n (V_ref = V_top (vref_stacks / loop_stacks) with one V_top per corner) is off by up to 8% at tt and 14% at ff_cold. The model holds for the committed cell (0.4/0.4 um), charge device and replica, and was not run at 0.9 V.

The equations take this model at the four corners, so their V_ref, k and `vdet` follow the bias cell's integers at each corner. At 0.9 V, where the model was not fitted, they keep the `[sense]` values of the sizes file. The comparator and strobe study of `tcam size` moves the four integers as whole numbers.

## Benches

Each bench drives the circuit from ideal sources and loads it with its real neighbours, or with capacitors from the device table where a neighbour is not simulated.

- **Driver.** At each corner the bench times eight input events from the SEARCH or MASK edge to the far end of the line within 10% of its rail, the worst being the setup time. It then toggles the inputs through five high phases of `clk` and fails if a line moves more than 10% of the supply from its rail. It measures the driver's own supply energy for a column that keeps its bit, changes, is unmasked or is masked, and the charge into `clk`, `search` and `mask` on their rising edges.
- **Charge.** A race of all 17 switches and a race of 2 (the other 15 open) each give the race current over its DC value at the same level and the kick on `vbias`. The bench fails when either ratio is outside 0.95 to 1.05.
- **Clock.** All 16 drivers and the 17 precharge and switch gates load the clock block. The bench gives the pin buffer's delay, the release from the CLK pin, `clk` at the drivers, the charge-off, the charge into each of `pre`, `chgb` and `clk` per cycle and the block's own switched capacitance.
- **Pins.** At tt the bench measures each block input built so far: CLK into `tcam_clock`, and SEARCH and MASK into one `tcam_sl_driver` each, with the latch transparent. Each pin's capacitance is taken four ways: the small-signal capacitance at 100 MHz with the pin at either rail, the charge of a 100 ps rail-to-rail ramp over the supply, rising and falling, and the charge while that ramp crosses 0.4 to 0.6 of the supply over that step. A pin's figure is the largest of these, and the bench fails when a pin is above 5 fF. The small-signal figure at mid-supply is printed but not held to the limit. The first gate's gain multiplies its gate-drain capacitance there (8.2 fF on CLK), and a real edge crosses mid-supply far faster than that gain can act. As a check of the method, the CLK pin at each rail must lie within 0.75 to 1.33 of the pin inverter's gate capacitance from the device table. At tt the two agree within 3% (1.68 against 1.74 fF low, 1.89 against 1.93 fF high).
- **Kick.** Seventeen comparators share V_ref from the bias cell, and each sits on its own match line (the extracted line of `design/line_caps.toml` with its precharge nMOS, the comparator bringing its own input). CLK, the release (`pre`) and the strobe source are ideal, and `strobeb` passes the detector's strobe buffer onto its 10 fF wire, as on the comparator bench. The bench runs four searches at the cycle time (3.8 ns). In each, `pre` falls 150 ps after CLK rising, a current pulse takes every line to the predicted matching or single-mismatch level (scaled to the V_ref of the operating point), and the strobe source falls 1 ns after CLK rising. The dummy line matches every search, word 1 misses the third, and words 2 to 16 match the second only. V_ref and every line are read 10 ps before the strobe and again one comparator delay later (the device table's strobe to MATCH), which gives the kick into each line and into V_ref at the decision. The bench also gives V_ref's change from one strobe to the next and its drift over the run. It fails when a line sits on the wrong side of V_ref, a MATCH is off its rail or wrong at the end of a high phase, a MATCH has more edges than its decisions need, or any MATCH edge falls while CLK is low.
- **Detector trip.** The dummy word, its charge device and the detector race as on the detector bench, with the line charged by its own current into its extracted capacitance, on 40 fixed mismatch seeds at each corner. Each sample gives the line's level when `strobeb` falls, the latency from the `vdet` crossing and the strobe time from the release. The bench fails when a strobe is low at the release, never falls in 2 ns, or falls with the line at or below `vdet`. It runs beside the slow-ramp offset bench, which still isolates the stored offset (10 mV/ns, tt and ff_hot). The equations take the strobe's sigma from this bench at the four corners.
- The comparator, comparator offset, detector and detector offset benches are as in the first periphery. The bias bench is too, and it also prints the charge device's current into its conducting stack at the settled level.

## Results

All figures come from one `tcam periphery` run (`make periphery` on three workers) on the sizes of commit f4fda2f, 353 runs in 27 minutes, and the predictions come from `make size` on the same sizes. The whole table, every condition included, is `design/periphery.md`. The list below has the main figures at tt and at the worst condition of each circuit. Its "off" column is (bench minus prediction) over the prediction at that condition.

| circuit | figure | tt | worst condition | prediction at tt / worst | off, worst |
|---|---|---|---|---|---|
| driver | SEARCH or MASK edge to the far end within 10% of its rail, the setup time (ps) | 603 | 807 (ss_hot) | 653 / 825 | -2.2% |
| driver | SEARCH or MASK edge to the drive node (FO4) | 1.65 | 1.77 (ss_hot) | 1.65 | +7.0% |
| driver | largest move of a line while `clk` is high and the inputs toggle (mV) | 1.6 | 1.7 (ff_cold) | none | |
| driver | energy of a changing column over a kept one, its rising line included (fJ) | 37.1 | 37.8 (ff_hot) | 36.8 / 37.2 | +1.6% |
| driver | energy of a column going from masked to searched (fJ) | 34.5 | 35.2 (ff_hot) | 36.8 / 37.2 | -5.4% |
| driver | energy of a column that keeps its bit (fJ) | 0.011 | 0.105 (ff_hot) | 0.012 | leakage, see below |
| driver | mean search beyond the lines' C_SL VDD^2, 16 columns (fJ) | 49.6 | 54.0 (ff_hot) | 49.6 | +8.7% |
| driver | `clk` input, charge on the rising edge over VDD (fF) | 0.93 | 0.99 (ff_hot) | 0.93 | +6.9% |
| charge | I_ML at ML = 0.15 V (uA) | 19.9 | 22.2 (ff_hot) | 19.8 / 22.0 | +0.6% |
| charge | race current over DC current, 17 switches closing | 1.042 | 1.047 (ff_cold) | 1 | |
| charge | race current over DC current, 2 switches closing | 1.005 | 1.005 (ff_cold) | 1 | |
| charge | kick on `vbias`, 17 / 2 switches closing (mV) | 7.3 / 0.86 | 8.9 / 1.04 (ff_hot) | none | |
| charge | `vbias` back within 1 mV after the switches close for good (ns) | 740 | 927 (ss_hot) | none | |
| comparator | strobe to MATCH (ps) | 531 | 692 (ss_hot) | 496 / 644 | +7.3% |
| comparator | 17 decisions and two toggles (fJ) | 143.5 | 144.5 (ss_hot) | 145.3 / 147.2 | -1.9% |
| comparator | offset sigma, 40 samples (mV) | 18.8 | 22.5 (ff_hot) | 18.3 / 22.6 | -0.2% |
| bias | V_ref (V) | 0.150 | 0.177 (ff_hot) | 0.150 / 0.177 | -0.1% |
| bias | `vdet` (V) | 0.103 | 0.126 (ff_hot) | 0.103 / 0.126 | +0.0% |
| bias | k, the settled single mismatch over V_ref | 0.669 | 0.692 (ff_hot) | 0.65 | +6.5% |
| bias | V_ref within 1% after the end of a 1 us supply ramp (ns) | 177 | 255 (ss_hot) | none | |
| bias | `vbias` within 1% after the end of a 1 us supply ramp (ns) | 2019 | 2475 (ss_hot) | none | |
| bias | capacitance on `vbias` (pF) | 3.68 | 3.45 (ss_hot, least) | none | |
| bias | static energy per cycle (fJ) | 27.2 | 31.1 (ff_cold) | 26.4 / 30.1 | +3.1% |
| kick | kick into a match line / into V_ref at the decision (mV) | 28.0 / 25.5 | 28.7 / 26.3 (ff_hot) | none | |
| kick | matching line minus V_ref, change at the decision (mV) | -2.1 | -3.1 (ss_hot) | -2.0 / -3.1 | |
| kick | mismatching line minus V_ref, change at the decision (mV) | +2.6 | +2.9 (ff_cold) | +2.7 / +3.2 | |
| kick | V_ref's largest change from one strobe to the next (mV) | +1.6 | +1.6 (tt) | none | |
| kick | MATCH edges while CLK is low | 0 | 0 at every corner | none | |
| detector | latency from the dml crossing to the strobe (ps) | 477 | 610 (ss_hot) | 481 / 628 | -2.9% |
| detector | energy per search, its 47 fF strobe net included (fJ) | 103 | 126 (ff_hot) | 104 / 127 | -1.3% |
| detector | trip sigma, 40 samples on a 10 mV/ns ramp (mV) | 2.2 | 2.8 (ff_hot) | 3.0 | -7.7% |
| detector trip | line level at the strobe on the line's own slope, mean of 40 samples (V) | 0.261 | 0.267 (ss_hot) | none | |
| detector trip | line level at the strobe, sigma over 40 samples (mV) | 7.9 | 8.0 (ss_hot) | 3.0 | +168% |
| detector trip | latency on the line's own slope, sigma / longest of 40 samples (ps) | 21.4 / 521 | 27.1 / 663 (ss_hot) | none | |
| detector trip | strobe time from the release, sigma over 40 samples (ps) | 21.9 | 27.8 (ss_hot) | 22.0 / 28.1 | -1.0% |
| clock | CLK pin to the pin buffer's output (ps) | 59 | 73 (ss_hot) | 59 / 75 | -2.3% |
| clock | CLK pin to the release, the later of `pre` and `chgb` falling (ps) | 163 | 204 (ss_hot) | 168 / 212 | -3.7% |
| clock | CLK pin to `clk` rising at the drivers (ps) | 165 | 206 (ss_hot) | none | |
| clock | `strobeb` falling to `chgb` rising (ps) | 92 | 114 (ss_hot) | 99 / 125 | -8.6% |
| clock | energy per cycle from the block's own supply (fJ) | 101.3 | 105.4 (ff_hot) | 102.1 / 102.4 | +2.9% |
| clock | loads on `pre` / `chgb` / `clk` per cycle (fF) | 17.2 / 15.8 / 33.2 | 18.1 / 15.9 / 34.3 (ff_hot) | 18.1 / 15.8 / 32.9 | +4.2% (`clk`) |
| clock | own switched capacitance beyond the three loads, pin buffer included (fF) | 20.7 | 22.2 (ff_hot) | 20.7 | +7.3% |
| pins | CLK / SEARCH / MASK pin, the largest of four ways (fF) | 2.47 / 1.27 / 1.18 | tt only | 2.47 / 1.26 / 1.16 | +1.3% |
| pins | small-signal CLK / SEARCH / MASK at mid-supply, not limited (fF) | 8.24 / 3.24 / 1.42 | tt only | none | |

At 0.9 V the race current is 1.043 (tt_0v9) and 1.038 (ss_hot_0v9) times DC with 17 switches, and V_ref settles 435 and 543 ns after the ramp.

The detector and comparator predictions come from the device table. Its detector deck includes the same subcircuit, and its comparator deck holds a copy that a test checks device by device. For the comparator's delay, energy and kick the device table is the prediction, since the prediction file has no such figure of its own.

## Comparator offset against energy

From one `make comparators` run (504 runs, 64 minutes on three workers, design/comparator_sizings.toml). The offset is the sigma over 40 fixed seeds, the energy a decision with the line 100 mV from V_ref. The input sizings keep today's latch, reset, hold and buffer widths, and the scaled ones multiply every width. The study column is the least sigma of a decision side over the four corners that the comparator and strobe study of design/prediction.md reached with each sizing's cheapest strobe, against 4.41 needed, and the chosen row is the cheapest that holds it. The study scales the kick that the kick bench left by each sizing's kickback charge.

| sizing | input pair / tail (um) | offset tt (mV) | energy tt (fJ) | offset x sqrt(energy) tt | offset ff_hot (mV) | energy ff_hot (fJ) | offset x sqrt(energy) ff_hot | faulted samples tt / ff_hot | study |
|---|---|---|---|---|---|---|---|---|---|
| today | 0.80/0.20 / 0.60 | 18.8 | 7.68 | 52 | 22.5 | 8.60 | 66 | 0 / 0 | chosen, 4.42 sigma |
| input_1p6 | 1.60/0.20 / 0.80 | 16.7 | 11.50 | 57 | 20.4 | 12.84 | 73 | 0 / 0 | 4.34 sigma |
| input_2p4_long | 2.40/0.30 / 1.00 | 14.7 | 18.56 | 63 | 17.4 | 20.89 | 79 | 0 / 0 | 4.31 sigma |
| input_3p2_long | 3.20/0.40 / 1.20 | 13.3 | 27.59 | 70 | 15.4 | 31.31 | 86 | 0 / 0 | 4.37 sigma |
| scaled_1p5 | 1.20/0.20 / 0.90 | 14.9 | 11.49 | 51 | 18.4 | 12.80 | 66 | 4 / 5 | 4.38 sigma |
| scaled_2 | 1.60/0.20 / 1.20 | 13.1 | 15.27 | 51 | 16.4 | 17.01 | 67 | 3 / 4 | 4.46 sigma |

## Where the benches and the prediction part

The equations take these figures from the benches, and each constant names what it stands for in `src/tcam/equations.py`:

- The driver's switched capacitance for a kept and for a changing column, its `clk` input, its stages from the pin to the drive node (1.65 FO4) and the line's settling (2.1 time constants after the drive node).
- The pin capacitances, the CLK pin buffer (0.6 FO4), the release stage (1.1 FO4), the clock block's own switched capacitance (20.7 fF), the charge-off NAND's input on the strobe net (3.3 fF) and the share of a switch gate's capacitance that `chgb` draws (0.56).
- V_ref, `vdet`, the settled single-mismatch level and the bias cell's static current from the bias cell's integers (the model of "Setting the reference"), and the detector's load on the dummy line (1.5 fF).
- What the strobe's kick leaves on each side at the decision, from the kick bench, and the strobe's spread, from the detector trip bench, at the four corners.
- The comparator offset (the Pelgrom sum times 1.22, from the 40-sample bench) and the detector offset (3.0 mV).
- The storage cells' off currents and the gate current of their conducting pair, from the device table, which a one-cell deck matches within 2.1% at tt.

Figures still more than 10% off the prediction:

- **V_ref, I_ML and the bias cell's static current at 0.9 V (-13% to -26%).** The bias model was fitted at 1.08 V, so at 0.9 V the equations keep the `[sense]` values, while the loop's level follows the supply. At the four corners of 1.08 V the bench and the model agree within 0.6%.
- **k (+6.5% at ff_hot).** The bias bench's prediction of k is still the `[sense]` value of 0.65, not the model's.
- **dml at the strobe.** The prediction is the trip point, and the bench prints the line where the strobe falls. The two differ by the latency times the slope, so this is not a miss.
- **The kick at the decision against the one-sided estimate (-2.6 mV).** The comparator and kick benches' `kick_mv` rows are held against the old estimate of 17 kicks onto the V_ref capacitor, which the equations keep only at 0.9 V. On the kick bench V_ref and every line each take about 25 mV at the decision, and what is left is -0.7 to -3.1 mV on a matching line and +1.5 to +2.9 mV on a mismatching line, which moves it towards V_ref. Both sides lose, and the equations now take the bench's figures at the four corners.
- **Release to strobe at ff_hot (-21.6%).** The dummy line crosses vdet sooner than the equations put it. The detector's latency itself is within 5%.
- **Energy of a kept driver column at ss_hot (+22%) and ff_hot (+802%).** It is leakage of a static circuit, 0.014 and 0.105 fJ a cycle, against a constant fitted at tt. Over 16 columns it is 1.7 fJ at ff_hot.
- **The detector's trip sigma at tt (-26.5%) and on the line's own slope (+62% to +168%).** The device table carries a round 3.0 mV from the slow-ramp bench, which moved from 2.5 to 2.2 mV at tt when the offset bench's `clk` load took all 16 new drivers. On the dummy line's own slope the starved first stage's delay spread sets the level instead, 4.8 to 8.0 mV of line, three times the slow ramp's. The equations now take the strobe time's sigma from the trip bench, which it matches within 6.4%.

## What the benches show about the design

- **One latch per column holds without a keeper.** The driver's dynamic drive nodes stay within 60 mV of their rails over a 15 ns high phase at ff_hot (a scratch run), and the lines within 2 mV on the bench. Against the first driver with charge sharing, a mean search takes 331 fJ of lines and drivers at tt instead of 741 fJ.
- **The vbias capacitance is large.** 28 pMOS capacitors of 10/1 um (280 um2 of gate) hold the race current within 1.05 of DC, with ff_cold at 1.0498 and 17 switches closing. 27 capacitors gave 1.0515. The capacitance slows `vbias` at power-up to 1.6 to 2.4 us after the ramp at 1.08 V (3.1 to 3.8 us at 0.9 V), against about 0.2 us for V_ref.
- **The clock term is held by its loads.** The strobe net (50 fF with the NAND input), `clk` to the drivers (33 fF), `pre` (18 fF) and `chgb` (16 fF) come to about 138 fJ at tt before the clock block's own 24 fJ. A size search of the clock block went from about 35 to 24 fJ of its own before the release ran out of delay.
- **The detector is slow.** Every stage sits near threshold (about 0.45 V at 1.08 V, FO4 about 99 ps), so none of the variants tried came near the 150 ps that the delay row needs at ss_hot. The auto-zeroed circuit is the fastest of them: 477 ps at tt and 610 ps at ss_hot. Scratch probes of a wider last three stages (599 ps at ss_hot, 15 fJ more), a first stage fed from `vbias` (675 ps), and a windowed pMOS pair with its tail from `vbias` (about 640 ps for 140 to 150 fJ) did no better. No stage can be powered only before the release, because the detector sees no edge ahead of `clk`.
- **The comparator is unchanged, and scaling it as a whole is the cheapest way to less offset.** `make comparators` ran six sizings (design/comparator_sizings.toml, 504 runs in 64 minutes on three workers). Scaling every width by 1.5 and 2 gave 14.9 and 13.1 mV at tt for 11.5 and 15.3 fJ a decision, keeping offset times the square root of energy at 51 mV fJ^0.5, while growing the input pair alone raised that product to 57 to 70. Beyond the Pelgrom sum of the input and latch pairs 10 to 13 mV remains that does not shrink with the pair, likely the reset devices and hold latch left at today's width (not separated). Both scaled sizings show decisions that alternate near the threshold in 3 to 5 of 40 samples, which must be understood before either is taken. At today's sizing the measured offset is 1.25 times the Pelgrom sum at tt, and a test holds it within 0.8 to 1.6 times.
- **A mirror of unit devices holds its ratio.** With the `vbias` diode made of charge-source devices, the line current at its level is 0.964 to 0.993 of `mirror_units` times the loop's current at the four corners (the charge bench's `level_ratio`). The two narrow 0.33/0.5 um devices before gave 0.76 to 0.84 of their drawn ratio of 18.2. The 15 devices add about 0.07 pF on `vbias` and 90 ns to its settling at tt.
- **The two kicks nearly cancel.** The kick into V_ref is 17 q / C_ref and the kick into a line q / C_ML, so they cancel when C_ref is 17 C_ML (0.75 pF at 44 fF). The committed 0.79 pF sits close to that, which is why what is left is only 2 to 3 mV of about 25. A larger V_ref capacitor would leave more, with matching lines gaining and mismatching lines losing margin.
- **The reference, not the comparator, closes the mismatch row.** The comparator and strobe study of `make size` (design/prediction.md) pairs each sizing with its cheapest bias-cell integers and lead. With today's comparator, taps of 21, 20 and 14 stacks, 11 mirror units and 3 lead columns put V_ref at 0.182 V at tt and hold 4.42 sigma on each side at every corner, for 522 fJ of comparators, match lines and detector at the worst corner. No sizing meets the delay row, which the detector's latency holds.
- **Energy.** With the measured terms the prediction on the committed sizes is 3.96 fJ per bit at tt and 4.15 at ff_hot, where the bias model's higher V_ref charges the lines further, against 3 fJ (design/prediction.md). Each term against the lean periphery's budget is in doc/energy.md.
- **Search delay** is predicted at 1.80 ns at ss_hot against 1.5 ns. The detector's latency and the comparator are the largest parts, and the pin buffer added 75 ps.

## Not done

- No bench runs at supplies above 1.08 V. The 0.9 V conditions are run by the bias, charge and detector benches only.
- The driver's dynamic hold was run at the four corners but not under mismatch, and with an ideal 30 ps `clk` edge at the driver. SEARCH and MASK must hold past `clk` rising at the drivers, which comes 206 ps after the CLK pin at ss_hot.
- The charge bench runs one race after a long rest. In a train of searches the bias cell holds the mean of `vbias`, so a race then sees slightly less than the single race's kick. This was not run.
- No power-up time is specified, so nothing yet holds the slow start of `vbias`. The power-up bench of the array will show how many searches it costs.
- The `strobeb` edge after CLK falls is not counted in the equations' cycle. The NAND needs `strobeb` high again before the next CLK rising, which took 945 ps at ss_hot_0v9 in a scratch run of the clock block outside the benches.
- The detector misses its latency of 150 ps at ss_hot (610 ps), and its first stage still draws its current through the whole precharge (3.6 uA at tt, 12.3 uA at ff_hot).
- The committed sizes are not moved to the study's choice. The bias cell's integers, the lead and any new comparator need the benches and the device table run again on them.
- The kick bench charges its lines with ideal current pulses and lets them float through the decision, as the comparator bench does. The charge devices, the detector and `tcam_clock` are not in it, and no mismatch samples are run on it.
- The bias model was fitted at the four corners of 1.08 V only, on the committed cell, charge device and replica sizes. A change of the cell width moves the single-mismatch level through the stack's resistance, which the sweep did not cover.
- The comparator sizings' offsets were sampled at tt and ff_hot only. At ss_hot and ff_cold the study scales tt's by the Pelgrom sums.
- The wiring of the control and clk lines is estimated at about 0.2 fF/um until the array is drawn.
- `make search` still moves V_ref, k and the detector fraction as continuous variables, which the bias model overrides at the four corners. The comparator and strobe study is the search that knows the integers.
