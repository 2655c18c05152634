Design review
=============

The ternary CAM is a 16 by 16 NOR array whose match lines race on a current into clocked comparators, strobed when a storage-free dummy word crosses its detector (the architecture plan, section "Match-line sensing"). The table below is the project's review table. It holds the failing cases found by reading the plan, R1 to R10 in the design review, round 1, R11 to R14 in round 2 after the match line was reworked and R15 to R20 in round 3 after the first cell was drawn, R21 to R25 in round 4 on the lean periphery, R26 to R29 in round 5 on the selective race and R30 to R34 in round 6 on the auto-zeroed word sense and the block probe, together with three further cases S1 to S3 from a second reading of the plan and S4 from the supply current of the line-capacitance deck. Each row gives the case, its severity, the fix now in the plan or the reason none is needed, and the test or run in this repository that covers it.

The figures in the failing-case column are quoted from the design review and from the plan's probe results. They came from decks outside this repository (schematic decks, and for R19 and R20 the extracted 16 by 16 tile of the plan's section "The drawn cell") and were not rerun here. Only S1, S2 and S4 were checked by runs of our own, named in their rows for S1 and S2 and in the commit that added S4. A cover marked pending is not built yet, and a cover marked later names the issue that brings it, and the named row of signoff/pending keeps the case open until it is.

.. list-table::
   :header-rows: 1
   :widths: 5 32 13 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by (test or run)
   * - R1
     - The dummy word stores don't care in every cell, so with the storage-gated device on the match line it carried no inner nodes and was the lightest line (24.1 fF against 34.7 fF). A matching all-care word was still low when the dummy tripped and latched as a mismatch.
     - Breaks function and the margin and errors rows.
     - The search-gated device sits on the match-line side, so the load depends on the search word and mask only. The dummy shares the real search lines and carries a designed lead (the architecture plan, section "The array").
     - Exists: tests/test_netlist.py checks that the search-gated device is on the match-line side. Pending: lead_mv at every mc sample and an all-care matching word in the search bench (``tcam:spec:search_errors_mc*``, ``project:array``).
   * - R2
     - Below about 0.3 um the kit's narrow-width behaviour keeps a two-device stack near 13 to 15 uA at 0.1 V, so halving a 0.3 um pull-down moved the tt margin only from 258 to 239 mV and the planted fault passed.
     - Breaks the planted-fault requirement.
     - Compare devices are at least 0.4 um wide, where halving lowers the stack current by a factor of 1.7 (1.9 at 0.5 um), as in the architecture plan, section "The array". This departs from the round-1 fix, see "Compare width" below.
     - Exists, partly: tests/test_sizes.py holds the committed compare widths at 0.4 um or more (MIN_COMPARE_W, a sizing bound since the loader accepts the halved design). design/device_table.toml (``tcam devices``) holds stack_factor, I(W)/I(W/2) simulated at the committed 0.4 um, at every condition: 1.63 to 1.76, and tests/test_devices.py checks it is there at the committed width. Pending: the [[fault]] entry (``project:fault_halved_pulldown``).
   * - R3
     - With a dummy that tracks a matching word, that word sits at its own trip point when the dummy trips. The word-to-dummy spread is about 37 mV, so 640 decisions over 40 samples need about 110 mV of lead, yet the margin row reads about 260 mV and passes without it.
     - Breaks the errors row, likely also delay.
     - A lead designed from the predicted sigma within the delay budget. The benches print the match-side lead and the mismatch-side margin beside the margin row (the architecture plan, section "Sense margin").
     - Pending: lead_mv at every sample and zero errors over 40 samples in the mc bench (``tcam:spec:search_errors_mc*``), Exists, partly: ``tcam size`` prints the lead, its sigma and the predicted yield over 40 and 1,000 samples before any simulation (design/prediction.md), which stands for the 1,000-sample score asked for in round 1.
   * - R4
     - The sense trip point fell from 0.378 V at ff -40 C to 0.238 V at ff 125 C while the single-mismatch level stayed near 167 mV, which left 109 mV of margin at ff 125 C and 1.08 V. The locked corners paired fast only with cold.
     - Breaks the margin row at a corner that was not locked.
     - V_ref and I_ML come from one bias cell on a replica stack, so both track the stack resistance rather than the threshold (the architecture plan, section "Match-line sensing"). Fast and hot is now a locked corner.
     - Exists: the ff_hot corner (ff, 1.08 V, 125 C) in signoff/tcam.limits.toml. Pending: the margin row measured at that corner (``tcam:spec:sense_margin*``).
   * - R5
     - The plan's own figures (100 s per 3 ns, 49 to 55 runs of 7.5 ns or more, extraction two to three times slower) came to 3.4 to 5.1 hours on two cores. The trimmed-array fallback could not serve rows bound to the full array.
     - Breaks CI.
     - A print step of 10 to 20 ps, a short mc bench of its own, the pattern test on the trimmed array through its own cell variable and measured bench times (the architecture plan, section "CI time").
     - Exists: the write_read_errors row holds the $pattern_array cell in signoff/tcam.limits.toml. Pending: doc/ci_time.md with the measured CPU seconds of every bench, written by the first array issue (``project:array``), and the CI wall time in each closing note.
   * - R6
     - Every charger, the dummy's included, runs until the dummy trips plus the latch latency. That is 17 x 20 uA x 1.08 V x 0.54 ns = 198 fJ rather than 152 fJ, and 3.5 fJ per bit when every pair toggles.
     - Puts the energy row at risk.
     - The budget charges 17 lines at VDD up to the strobe and prints the every-pair figure as it is (the architecture plan, section "Budget").
     - Pending: energy_fj_per_bit and energy_worst_fj_per_bit from the search bench (``tcam:spec:search_energy*``). The hand-calculation tests of the energy equation are in tests/test_equations.py.
   * - R7
     - With only READ and ROW_SEL, raising WLX and WLY on a stored 0 pulls both bitlines low and ties X and Y together. Raising one of them leaves half the word unread.
     - Breaks the pattern test.
     - SEL_X and SEL_Y choose the storage cell in read cycles as well as in write cycles (the architecture plan, section "Write path and read-back").
     - Pending: the writeread bench reading X and Y apart for every word of the trimmed array (``tcam:spec:write_read_errors*``).
   * - R8
     - A (1,1) cell pulls down only while SL or SLB is high, so an invalid word matches under a mask.
     - Minor. Affects the model and the datasheet's claim.
     - The behaviour is stated as a mismatch on every unmasked search of that column in the plan, the datasheet and the Verilog model, and the search sequence holds an invalid word under a mask (the architecture plan, section "The array").
     - Exists: benches/tile_truth.sp runs every stored state against search 0, search 1 and a mask, the invalid word under a mask included, on the schematic tile in tests/test_truth_table.py and on the extracted tile in signoff's own rows tile_truth_errors (four corners) and tile_truth_errors_mc (10 mismatch samples). Pending: the model bench vectors (``project:verilog_model``) and the datasheet wording (``project:datasheet``).
   * - R9
     - A dummy with storage and no row select powers up in a random state. Any cared bit makes it mismatch, so the race never ends and MATCH never updates. A bench started from .ic cannot show this.
     - Breaks function.
     - The dummy has no storage and its storage-side gates are tied to VSS (the architecture plan, section "Match-line sensing").
     - Exists: tests/test_netlist.py checks the dummy variant with its storage-side gates on VSS, and signoff runs DRC, LVS and extraction on the drawn tcam_dummy. Pending: LVS of the dummy word inside the array (``project:array``).
   * - R10
     - The wire estimates assumed a 3.6 by 5.4 um cell (19.44 um2) while the area line claimed 14 to 18 um2.
     - Minor.
     - One assumed cell behind every budget, now 4.9 by 2.2 um (10.8 um2) after the rework (the architecture plan, section "Budget").
     - Exists: signoff DRC, LVS and extraction of tcam_cell and tcam_tile, and the cell_area row measured by signoff on the drawn cell (18.49 um2 of bounding box and 12.51 um2 of pitch in ``signoff run signoff/tcam.toml``, against the budget's 10.8 um2, see doc/cell.md).
   * - R11
     - Halving the pull-down width also lowers C_ML from about 38 to 20 fF, and the strobe lands a detector delay after the dummy crossing while the lines still charge. The faulted margin at tt rose from 133 mV at 0 ps to 211 mV at 100 ps (unfaulted 202 mV), and a fixed 16 fF lead gave 165 mV even at 0 ps.
     - Breaks the planted-fault requirement.
     - The dummy and its lead are cell columns, so they scale with the cell. The detector fires early by its own latency, k is near 0.7, and the tool predicts the faulted margin at the real strobe time with C_ML(W). If the catch still rests on latency, the miss is listed and the design is not weakened (the architecture plan, section "Sense margin").
     - Exists, partly: ``tcam size`` predicts the faulted margin at every corner at its own strobe time, with C_ML(W) interpolated from the line_caps bench on extracted cores drawn at 0.2, 0.4 and 0.6 um (design/line_caps.toml). It predicts 244 to 295 mV, so the fault is not caught with the first comparator and detector decks (design/prediction.md, `make size` at commit d8b691e). tests/test_equations.py checks the halved case against hand figures. Pending: the [[fault]] entry (``project:fault_halved_pulldown``) and the simulated faulted margin in the prediction report (``project:prediction_report``).
   * - R12
     - Each of the 17 pMOS-input latches kicks about 0.67 fC into V_ref per strobe. Through 5 kOhm and 8 fF, V_ref climbs from 0.25 V to 0.45 to 0.48 V and every matching word reads as a mismatch. With 0.7 pF and a bias gated to the race, about 30 searches after power-up are wrong.
     - Breaks function and the errors rows.
     - V_ref is held on at least 0.7 pF and driven by a small always-on replica buffer whose static current is counted in the energy (the architecture plan, section "Match-line sensing").
     - Exists, partly: the bias cell holds V_ref on four pMOS capacitors, 0.79 pF at tt as the bias bench measures it (its figures refuse less than 0.7 pF), behind an always-on buffer. V_ref settles within 1% 173 ns after the end of a 1 us supply ramp at tt and 253 ns at ss_hot (doc/periphery.md, ``make periphery``). Pending: the power-up case of the search bench, which prints how many searches pass before the outputs are right, and the errors rows (``project:array``, ``tcam:spec:search_errors_mc*``).
   * - R13
     - Match lines charged up to the strobe draw 307 fJ. With 224 fJ of search lines and the probes' comparator (196 fJ) and control (122 fJ) figures, a search takes 849 fJ, or 3.32 fJ per bit.
     - Breaks the energy row.
     - The budget shows both the target terms (2.6 fJ per bit) and the probe-based total (3.3 fJ per bit). The equations derive the comparator and control terms from decks and report every term at every corner (the architecture plan, section "Budget").
     - Exists, partly: the equations take the comparator and detector terms from the decks in benches/characterize, and the driver, clock, bias and storage-leakage terms from the periphery benches and the device table (doc/periphery.md). They print every term at every corner beside the lean periphery's budget, 3.96 fJ per bit at tt on the committed sizes (design/prediction.md, doc/energy.md). tests/test_equations.py checks the match-line, search-line and bias terms against hand calculations. Pending: energy_fj_per_bit with its terms from the search bench (``tcam:spec:search_energy*``).
   * - R14
     - The plan came to 140 CPU minutes, 70 on two cores. The locked 0.9 V rows ran at all four corners and the locked mc row fixed its cases, so neither fallback was open.
     - Breaks CI.
     - The 0.9 V stretch rows run at tt and ss_hot with a written reason, and the mc bench fits its three searches into about 4.5 ns (the architecture plan, section "CI time").
     - Exists: the corners list and reason on every 0.9 V row of signoff/tcam.limits.toml. Pending: doc/ci_time.md (``project:array``).
   * - R15
     - In the drawn cell 0.97 fF of the match line's 1.47 fF per cell couples to WLX and WLY, which sit low in a search. The dummy cell draws those Metal3 tracks but leaves them floating and has no bitline tracks, so its match line is about 0.56 fF per column lighter than a word's, 9 fF over 16 columns. At tt that removes the whole 80 mV lead: the matching word reaches V_ref when the strobe comes and its decision rests on comparator offset.
     - Breaks the margin and errors rows.
     - The dummy cell ties its wordline tracks to VSS inside the cell and draws its bitline tracks tied to a supply, and the dummy line's extracted capacitance per column is held within 2% of a word's. The lead is sized from the extracted dummy line (the architecture plan, section "The drawn cell").
     - Exists: the own row line_dummy_pct of signoff/tcam.toml holds the dummy line within 2% of a matching word's on the extracted core tcam_core at four corners (-0.50% in ``signoff run signoff/tcam.toml``, doc/cell.md). Pending: the lead sized from the extracted dummy line, and lead_mv at every corner and sample (``project:array``, ``tcam:spec:search_errors_mc*``).
   * - R16
     - The plan's CI table added to about 391 CPU minutes, priced at 30 CPU s per ns where the measured figure with ideal periphery was 32.5. With about 10 serial minutes of extraction, DRC and LVS that is about 62 minutes on eight cores and 210 on two. Each mc run was priced at 4 ns from a strobe at 0.78 ns at ss_hot, where the probe measured 1.40 ns.
     - Breaks CI.
     - The array is signed off on a reduced netlist that also joins the nets static in a search and moves couplings under 0.01 fF to ground, which brings a run to the schematic's cost. The mc bench simulates only the race windows, each from an operating point with the new word on the search lines. One full mc run with periphery at ss_hot and the serial steps are timed before the bench is fixed, and doc/ci_time.md states the cores that the measured time needs, with a miss listed where two cores cannot fit (the architecture plan, section "CI time").
     - Pending: doc/ci_time.md with measured CPU seconds per bench and the CI wall time in each closing note (``project:array``, ``tcam:spec:search_errors_mc*``).
   * - R17
     - The trimmed array for the pattern test was priced as if reduced, but its bitlines and wordlines switch, so the static-net join cannot apply. Unreduced, it costs about 19 CPU minutes per simulated ns for 16 words, and a two-word array with eight cycles of 1.5 ns about 56 CPU minutes per corner, against 2 budgeted.
     - Breaks CI.
     - The trimmed array gets the supply join and the small-capacitor move only, both of which hold with switching bitlines, and is compared once against its whole RC netlist. Its bench is priced from its cycle count.
     - Pending: the writeread bench on the trimmed array with its run time in doc/ci_time.md (``tcam:spec:write_read_errors*``).
   * - R18
     - The planted fault halves the compare widths from 0.40 to 0.20 um, but the sizes check refused any compare width under 0.4 um, so the faulted copy could not be built. A crash is no catch. No 0.2 um device had been drawn either, and a contact needs 0.30 um of Activ.
     - Breaks CI and the planted-fault requirement.
     - The 0.4 um floor moves from the sizes loader into a test of the committed design/sizes.toml and into the sizing tool's bounds. The generator draws compare devices down to 0.2 um with the diffusion widened under the contacts, and the halved sizes pass signoff's drc and lvs once before the [[fault]] entry lands.
     - Exists: tests/test_layout.py draws 0.2 um compare devices and matches them to the schematic, tests/test_sizes.py holds the committed widths at 0.4 um or more, and the halved sizes passed ``signoff run signoff/tcam.toml --only drc,lvs`` on the cell, dummy, tile and core once (doc/cell.md, "Size sweep"). Pending: the [[fault]] entry that must fail the margin row (``project:fault_halved_pulldown``).
   * - R19
     - On the extracted 16 by 16 tile at tt a changing column's search line takes 41.8 fF and a matching match line 49.8 fF, against 24 and 40 fF in the budget. Search lines at 50% toggling then draw about 390 fJ and match lines about 357 fJ, and with the probes' comparator and control figures and the replica line a search takes about 1,080 fJ, 4.2 fJ per bit. Charge sharing alone leaves it above 3.5 fJ.
     - Breaks the energy row.
     - Four levers together: separated search lines (R20), a denser cell, conditional charge sharing of the search lines (a column going from masked to searched cannot share, and is counted so), and a lower match-line swing with comparator and control terms taken from decks. The equations print each energy term from the measured capacitances (the architecture plan, section "The drawn cell").
     - Exists, partly: the denser cell and the separated search lines, with the own rows line_search_ff (at most 28 fF) and line_match_ff (at most 44 fF) on the extracted core, which read 25.6 to 26.4 fF and 43.5 to 43.7 fF over the four corners in ``signoff run signoff/tcam.toml`` (doc/cell.md). The equations print each term from these lines (design/prediction.md, `make size` at commit d8b691e): 3.57 to 3.72 fJ per bit, over the row, with match lines (350 to 383 fJ) and search lines (185 to 202 fJ) the largest. The first periphery's driver bench showed that conditional charge sharing cost 269 to 289 fJ more per mean search than the same driver without it, since the share pulse and the change logic outweighed the 11.6 fJ saved per changing column, so sharing is withdrawn and the driver is one latch per column (doc/energy.md, attempt 1). Pending: energy_fj_per_bit with its terms from the search bench (``tcam:spec:search_energy*``).
   * - R20
     - SL and SLB run side by side with 0.771 fF of coupling per cell. In a column whose search bit changes one rises while the other falls, so the driver charges that coupling through twice the supply: 11.4 fF per column in the 16 by 16 array, seen as about 23 fF of the 41.8 fF. The same netlist with the coupling moved to a grounded shield gives about 30 fF.
     - Breaks the energy row.
     - SL and SLB never run side by side: a bitline or supply track lies between them, or they are spaced so that their coupling stays under 0.1 fF per cell in the extracted cell.
     - Exists: SLB's contact and track lie left of the compare column and SL's right of it (tests/test_layout.py checks the order and the spacing), the extracted cell has 0.079 fF between SL and SLB, and the own row line_search_ff measures the rising line of a changing column on the extracted core (doc/cell.md). Pending: the energy row it feeds (``tcam:spec:search_energy*``).
   * - R21
     - With the detector made faster and its trip left where it is, 17 lines draw 19.3 uA for 500 ps, 177 fJ at tt, and at that strobe the matching line is at 167 mV and the single mismatch at 80 mV, a margin of 87 mV. The margin fixes the strobe instant, so a faster detector does not shorten the race. Placed for 150 mV at the worst corner the term is 250 fJ at tt and 265 fJ at ff 125 C, above the draft budget's 190 fJ.
     - Breaks the energy row.
     - The match-line term is budgeted from its floor, 17 VDD (C_ML (V_mm + margin) + I_ML t_off) at the worst corner, the margin being the larger of 150 mV and the mismatch row's need and I_ML lowered to the delay limit. The budget carries 250 fJ at tt and 265 fJ at the worst corner (the architecture plan, section "The lean periphery").
     - Exists: ``tcam size`` prints the floor beside the match-line term at every corner (design/prediction.md), and tests/test_equations.py checks the floor against a hand calculation and the choice of the larger margin. With the first comparator's sigmas the need is 202 mV at ff_hot and the floor 263 fJ there (doc/energy.md, attempt 2). Pending: the match-line term simulated on the array (``tcam:spec:search_energy*``, issue 11).
   * - R22
     - The device table gives 18.3 mV at 8.1 fJ and 13.0 mV at 16.1 fJ for the comparator scaled as a whole, so a 9 mV comparator costs about 34 fJ a decision, and a 6.2 fJ comparator holds only 2.9 sigma a side at ff 125 C.
     - Breaks the mismatch or the energy row.
     - The comparator is sized together with the strobe instant from one bench of several sizings, and the equations choose the cheapest pair that holds 4.41 sigma a side at every corner.
     - Exists: ``make comparators`` runs six sizings through the 40-sample offset bench at tt and ff_hot (design/comparator_sizings.toml), and tests/test_comparator_sizing.py holds today's measured offset within 0.8 to 1.6 times the Pelgrom sum (1.25 found). The comparator and strobe study of ``make size`` pairs each sizing with its cheapest bias-cell integers and lead, and with today's comparator it holds 4.42 sigma a side at every corner (design/prediction.md). Pending: the committed sizes moved to that choice and the mc row on them (issue 22).
   * - R23
     - At ff 125 C the comparators, the auto-zeroed detector stage, the search lines, bias and match lines each draw more than at tt, and the 256 storage cells leak 10 to 13 fJ a cycle, so with every tt term on target the worst corner was 3.27 fJ per bit.
     - Breaks the energy row at ff 125 C.
     - The budget is written at tt and at each term's worst corner, storage leakage included, and a static detector stage is powered only near the race.
     - Exists: the equations give every term at every corner beside both budget columns (design/prediction.md), with a storage-leakage term from the device table's off currents of the pull-down, pull-up and access devices and the gate current of the conducting pair (``make devices``). A one-cell deck (benches/characterize/storage_cell.sp) agrees with the table's sum within 2.1% at tt and 0.07% at ff_hot, and tests/test_devices.py runs it at tt. The leakage is 13.6 fJ at ff_hot. Pending: the detector's power window (issue 19) and the search bench's energy at the four corners (issue 11).
   * - R24
     - From the bench figures the release takes 0.10 ns, a pin buffer about 0.12 ns, the race to a strobe placed for 150 mV 0.71 to 0.73 ns and the comparator about 0.42 ns once its hold stage sets on the first edge, 1.35 to 1.37 ns at ss 125 C, so a race current cut by 44% breaks the 1.5 ns row.
     - Breaks the delay row if the race current is cut.
     - The delay budget is rebuilt from the benches with the pin buffer and the hold stage measured, and the race current may fall by about 15% at most.
     - Exists: ``tcam size`` prints the delay by part at every corner (pin buffer, release, race to the strobe, comparator to MATCH), and the clock bench measures the pin buffer and the release at the four corners (doc/periphery.md): 73 ps and 131 ps at ss_hot. The prediction is 1.81 ns at ss_hot, with the detector's latency and the comparator as today. Later: the detector and comparator of issue 19, and the search bench's delay (issue 11).
   * - R25
     - A 0.3 um search device with a 0.6 um data device breaks the 0.4 um floor that the committed-sizes test holds, and halved it loses less current (1.43 against 1.68), so the fault lowers the margin less.
     - Breaks the committed-sizes test or the fault's catch.
     - The 0.4 um floor goes as a size chosen for the fault's sake. The search device's bound becomes 0.3 um, the equations predict the faulted result of every candidate, the choice is made on the rows alone, and the [[fault]] entry names the row that the prediction says will fail.
     - Later: the cell's-share issue (issue 20) and the mismatch bench and planted fault issue (issue 22).
   * - R26
     - Each strobe kicks about 1.15 fC into V_ref. With only the dummy and one word racing, V_ref moves by about 23 mV net, and the vbias kick falls from 1.05 to about 1.01 of DC with two lines, while the equations count 17 kicks.
     - Breaks the mismatch row, unseen by CI.
     - Each comparator samples V_ref onto a local capacitor, the vbias capacitance is sized for 2 to 17 closing switches, and a one-word race goes into the equations, the structured run and the mc bench.
     - Exists, in part: the charge bench runs a race with 2 and with 17 switches closing at the four corners and fails outside 0.95 to 1.05 of DC, and reads 1.003 to 1.005 with 2 and 1.039 to 1.047 with 17 with 28 MOS capacitors on vbias. The kick bench strobes 17 comparators on the bias cell's V_ref at the four corners, and the equations take what it leaves on each side (doc/periphery.md). Later: the local V_ref capacitors and the one-word race (issue 21).
   * - R27
     - A stopped word saves less than the plan claimed, and on uniform ternary data one gate column stops about 5.0 words, so the mean is 3.10 fJ per bit.
     - Breaks the energy row at the worst corner.
     - The energy run's statistics are fixed before scoring, the equations count the saving on the stopped fraction that the run gives, and the number of gate columns is a sizing variable.
     - Later: the selective race issue (issue 21) and doc/energy.md, attempt 3.
   * - R28
     - A single mismatch in every bit position needs near-copy stored words, where almost every word passes the gate column, and random stored words need 33 searches a corner, about 54 minutes of CI on eight cores.
     - Breaks the energy row or the CI limit.
     - The search bench has a structured run and an energy run of 12 random searches with the fixed statistics, both in the CI table.
     - Later: the search bench (issue 11) and the selective race (issue 21), with doc/ci_time.md.
   * - R29
     - At ss 125 C a gated word's MATCH would fall 0.25 to 0.7 ns before the rising edge at which the previous result must still stand.
     - Breaks the pin contract and the model check.
     - The gate is sampled at the release and a stopped word's hold latch is cleared at the strobe, so every MATCH changes only after the rising edge.
     - Later: the selective race issue (issue 21), the structured search run and the model bench.
   * - R30
     - Refilling 16 coupling plates of an auto-zeroed word sense every precharge takes about 5.8 uA from V_ref at a 3.8 ns cycle, against the buffer's 0.76 to 1.36 uA, and V_ref fell below the single-mismatch level after five searches.
     - Breaks search_errors and the mismatch row at every corner.
     - The auto-zeroed word sense is withdrawn.
     - Exists: no word sense of that kind is built; each word has the StrongARM comparator (doc/periphery.md). Later: V_ref's drift printed by the structured run (issue 11).
   * - R31
     - The auto-zeroed stage cannot settle in a short power window (0.6 to 0.8 ns time constant), and a tail left on all cycle costs about 190 fJ for 17 lines.
     - Breaks search_errors, or the energy row at the worst corner.
     - Withdrawn with R30.
     - Exists: as R30.
   * - R32
     - On the real line slope the starved stage decided 62 to 78 mV above its level with a spread of 17 to 26 mV, while the detector's committed trip sigma of 2.5 to 3.0 mV came from a 10 mV per ns ramp.
     - Breaks the mismatch row at ff 125 C.
     - The detector's trip point and spread are measured on the dummy line's own slope at every corner, and the strobe's sigma in the equations comes from that run.
     - Exists: the detector trip bench races the dummy word on its own current at the four corners over 40 samples. The strobe's sigma is 11.8 to 27.8 ps and the line's level at the strobe spreads 4.8 to 8.0 mV, about three times the slow ramp's, and the equations take the strobe sigma from it (doc/periphery.md).
   * - R33
     - The whole-block probe ran at 11.3 to 15.4 s per simulated ns with 211 to 480 s of operating point, above the CI table's 10 s per ns.
     - Breaks the 60-minute CI limit.
     - The CI table is priced at 12 s per ns with an operating point of at most 10 s, every block bench starts in precharge with .ic and .nodeset, and each bench is timed at ss 125 C.
     - Later: the array issue (issue 11), with doc/ci_time.md.
   * - R34
     - The probe's V_ref fell 0.45 mV a search under the strobe kicks and had not settled after five searches, while an mc window started from an operating point sees V_ref at DC.
     - CI can pass a design that fails the mismatch row.
     - The structured run prints V_ref's drift, which must stay under 1 mV before the mc windows may start from the operating point; otherwise each mc run carries one search ahead of its windows.
     - Exists, in part: the kick bench prints V_ref's drift over four searches, -0.31 to +0.05 mV a search at the four corners. Later: the structured search run on the array (issue 11) and the mismatch bench (issue 22).
   * - S1
     - The mismatch row runs 40 fixed-seed samples, and the plan priced it at each of the four corners, 160 runs. The sign-off tool runs samples at the typical corner unless a row lists its own corners (``signoff help spec``, section on [[spec]]), and the locked row listed none, so it ran 40 samples at tt only, as our own row tile_truth_errors_mc (10 samples, no corners key) showed in ``signoff run signoff/tcam.toml``, where all ten runs were at tt. Our first reading of the tool was right, but it left the row unchecked at ss_hot, ff_cold and ff_hot, which the specification's table binds like every other row.
     - Breaks the errors row at three of the four corners.
     - The case holds and the fix is in the specification: the locked search_errors_mc row now lists tt, ss_hot, ff_cold and ff_hot, so the mc bench runs 40 samples at each, 160 runs in all. That count sets the CI budget. The plan measured a whole RC extraction of the 16 by 16 core at about 1,150 CPU s for 3.6 ns, which 160 runs could never afford, and a reduced netlist (small couplings moved to ground, supply pieces joined, static nets joined) at about 30 CPU s, the cost of the schematic (the architecture plan, section "CI time"). With periphery at about 10 CPU s per simulated ns, a 5 ns mc run costs about 50 CPU s and the 160 runs about 133 CPU minutes, roughly 17 minutes of wall time on eight cores and over an hour on two. The mc bench must therefore use the reduced netlist, simulate only the race windows and take the largest time step that keeps the margin within 1 mV.
     - Exists: the corners list on search_errors_mc in signoff/tcam.limits.toml, the lock's copy. Pending: the mc bench at the four corners (``tcam:spec:search_errors_mc*``) and its measured CPU time per run in doc/ci_time.md, written with the array (``project:array``).
   * - S2
     - Read stability and write margin of the 512 storage cells are never checked under mismatch.
     - Can upset stored words, which the benches set with .ic and so cannot show.
     - A Monte Carlo study of read stability and write margin at every locked corner and at fs and sf (27 C and 125 C), held against 4.11 sigma, which keeps at most 1% of arrays with a failing cell. In ``make stability`` (200 samples per corner) the least margin was 12.3 sigma (write, sf at 27 C) and the least read margin 15.1 sigma (fs at 125 C), so the first-cut sizes stand (doc/storage_stability.md).
     - Exists: benches/storage_stability.sp, ``make stability`` (outside CI, about 7 minutes on two cores) and tests/test_stability.py, which also checks the read SNM against the butterfly curves and the write margin against a transient write.
   * - S3
     - The block is specified from 1.08 to 1.32 V but nothing is simulated above 1.08 V. The detector's latency shrinks at high supply, so the strobe comes early and the lead shrinks.
     - Can break the margin and errors rows and the datasheet's supply range.
     - The case holds for the plan. The crossing runs add search, mc and writeread runs at 1.2 V and 1.32 V, ff at -40 C and 125 C included, and the datasheet states the supply range only after they show zero errors.
     - Pending: not built, since there is no search bench yet. The high-supply runs are named in the reason of the pending row ``project:crossings``, and the benches come with ``project:array``.
   * - S4
     - ngspice 45 opens an instance node from the 100th on that shares a parameter's name, so signoff's vdd left the core's VDD (port 114) open.
     - Hides supply current and storage decay.
     - Core supply nets are named vcore.
     - Exists: benches/line_caps.sp.

Compare width
-------------

The design review, round 1, set the compare devices at 0.5 um or more and asked for a device-table check that I(W)/I(W/2) is at least 1.8 at the chosen width. The architecture plan, section "The array", later chose at least 0.4 um, where the factor is 1.7 (1.9 at 0.5 um). We follow the plan's 0.4 um, which tests/test_sizes.py enforces on the committed sizes. This is a standing difference from the round-1 fix. The device table now gives the factor at 0.4 um at every condition, 1.63 (ff_cold) to 1.76 (ss_hot at 0.9 V), all under the round-1 figure of 1.8. The difference stands, and whether the fault is caught is left to the margin row (``project:fault_halved_pulldown``).
