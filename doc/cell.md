# Ternary cell and tile

The cell `tcam_cell` holds one ternary bit in two 6T storage cells, X above and Y below, and compares it with the search lines through two nMOS stacks on the match line. `src/tcam/layout/cell.py` draws it with gdstk under the SG13G2 logic rules, from the sizes in `design/sizes.toml` and the rule values in `src/tcam/layout/rules.py`. The device list that the schematic and the layout share is in `src/tcam/layout/devices.py`, so a size reaches both views together.

## Floorplan

Diffusion runs vertically and poly horizontally. The Y half is the mirror image of the X half about the centre row, and the cell tiles with its mirror images in both directions, so neighbours share the contacts on every cell edge. Each half has two gate rows between three contact rows.

| column, left to right | X half, from the centre row to the edge | shared on the edge |
|---|---|---|
| left edge | X's wordline contact on row A | with the cell to the left |
| L (nMOS) | VSS, pull-down (row B, gate XB), X, access (row A, WLX), BL | BL contact |
| P1 (pMOS) | VDD, pull-up (row B, gate XB), X; the NWell tie on the edge row above it | NWell tie |
| gap | X's gate contact on row A, XB's gate contact on row B | |
| P2 (pMOS) | XB, pull-up (row A, gate X), VDD | VDD contact |
| gap | XB's wordline contact, just below row B | |
| R (nMOS) | BLB, access (row B, WLX), XB, pull-down (row A, gate X), VSS | VSS contact |
| C (nMOS) | match line, search device (SL), data device (gate X), VSS | VSS contact |
| right edge | substrate tie | with the cell to the right |

- The two inverters sit on different gate rows, X's on row B and XB's on row A. X's gate contact is above the mid row and XB's below it, so the two storage wires run along the mid row from opposite sides and never cross a contact row.
- XB's wordline contact sits just under row B, where its via clears XB's wire on the mid row above and the same contact of the Y half below. A Metal2 bar carries it up to the wordline.
- The compare stack is compact: the search gates are one contacted pitch from the shared match-line contact on the centre row, the data gate follows after the inner node, and the VSS contact is on the edge. The data gate is fed from X's poly on row A through a jog between R and C.
- SL's gate contact and track are right of C, SLB's are left of it, so C's match-line and VSS via stacks stand between the two search lines.
- The substrate tie sits on the right edge, between the SL tracks of the two mirrored columns, and a VSS spine on Metal1 joins it to the edge row.
- The search-gated device is on the match-line side (review finding R1).
- Every gate in the cell has one length, which the sizes file enforces, because the gates share poly rows.
- The generator draws compare devices from 0.2 um up, with the diffusion widened to the contact region under every contact. The 0.4 um floor of the architecture is a bound of the sizing, held by a test of the committed sizes (`tests/test_sizes.py`), not a refusal of the loader.

## Metal use

| layer | nets |
|---|---|
| Metal1 | storage nodes, the VSS and VDD contacts, jumpers, the tie's VSS spine |
| Metal2, vertical | BL, VSS, VDD, BLB, SLB, SL |
| Metal2, short | the wordline jumper bars, a VDD bar on the edge row from P1 to P2, via pads |
| Metal3, horizontal | VSS on the top and bottom edges, WLX, ML, WLY |

The wordlines lie one Metal3 pitch inside the VSS rails, as far from the match line as the rails allow.

## Ports

| port | layer | function |
|---|---|---|
| BL, BLB | Metal2 | bitlines, shared by X and Y |
| SL, SLB | Metal2 | search lines |
| WLX, WLY | Metal3 | wordlines of X and Y |
| ML | Metal3 | match line |
| VDD, VSS | Metal2 | supplies; VSS also on Metal3 |

## Dummy variant

The same builder draws `tcam_dummy` for the dummy word: the compare column alone, with the storage-side gate of each stack tied to VSS through a poly contact left of C. It carries a word's wiring around the match line, so the dummy line is loaded like a real one (review finding R15). Its WLX and WLY tracks are drawn and tied to VSS on the VSS track, with the same jumper stacks and bars as the cell. Its BL and BLB tracks are drawn and tied to VSS, and they stop a Metal2 space short of each edge, so that in the array they never touch the bitlines of the word beside.

## Tiles

The tile `tcam_tile` (2 words by 2 bits from `[tile]` in the sizes file) carries the truth-table bench. The core `tcam_core` holds the array's 16 words by 16 bits (`[array]`) with a row of 16 dummy cells above the last word on the same search lines, whose match line is the port DML. Both add a tap column on the left with a substrate tie strip on the Metal3 VSS rails and an NWell tie strip joined to every column's VDD track by a Metal2 bar above the top row. The core is extracted with capacitance only, since its bench uses slow ramps. ngspice 45 leaves an instance node from the 100th on open, with no message, when a parameter has its name. VDD and VSS are the core's 114th and 115th ports and `signoff` defines the parameter `vdd` in every deck, so the core's supply nets must not be named `vdd` or after any other parameter. The line-capacitance deck names them `vcore` and `0`.

## Line capacitances

`benches/line_caps.sp` measures, on the extracted core, the charge that an ideal source delivers into one line over a slow ramp, less the static current, divided by the swing.

| figure | what is ramped | row |
|---|---|---|
| sl_rise_ff | SL0 from 0 to VDD while SLB0 falls, every match line at ground | at most 28 fF |
| ml_match_ff | ML0 of a matching word from 0 to 0.3 V, search lines settled | at most 44 fF |
| dml_ff, dummy_pct | DML at the same time; dummy against word, per column | within 2% |

The arithmetic is tested on stand-in cores of known capacitors, where a factor of 2, a swapped sign or a static SLB0 fails (`tests/test_line_caps.py`).

## Results

Figures from `signoff run signoff/tcam.toml` on the layout of commit 2617360, and from `signoff extract` of the cell for the per-cell wiring.

| item | tcam_cell | tcam_dummy | tcam_tile | tcam_core |
|---|---|---|---|---|
| DRC (kit KLayout deck) | clean | clean | clean | clean |
| LVS with device sizes | clean | clean | clean | clean |
| extraction, wiring | 10.70 fF | 3.43 fF | 43.47 fF | 2,569 fF (C only) |
| drawn area (bounding box) | 18.49 um2 | 17.35 um2 | 73.95 um2 | 3,583 um2 |
| truth table, extracted, 4 corners | | | 0 errors | |
| truth table, extracted, 10 mismatch samples at tt | | | 0 errors | |

| line, extracted core | tt | ss_hot | ff_cold | ff_hot | first drawn cell, tt |
|---|---|---|---|---|---|
| rising search line | 25.98 fF | 25.64 fF | 26.43 fF | 26.37 fF | 41.8 fF |
| matching match line | 43.54 fF | 43.67 fF | 43.61 fF | 43.69 fF | 49.8 fF |
| dummy against word | -0.50% | -0.50% | -0.50% | -0.50% | 0.56 fF per column light |

The first drawn cell's figures are those of the architecture plan, section "The drawn cell", from an RC extraction of the same tile generator. Ours are from the C-only extraction that signoff makes of the core. The match line keeps only 0.3 fF below its row, which leaves little room for later wiring on the cell.

Per cell, in the extracted cell:

| coupling | first drawn cell | now |
|---|---|---|
| SL to SLB | 0.77 fF | 0.079 fF |
| ML to WLX and WLY | 0.97 fF | 0.81 fF |
| SL to the neighbouring column's SL, in the core | | 0.20 fF |

In the core SL0 and SLB0 share 1.35 fF over 17 cells, also 0.079 fF per cell. Most of the match line's wiring is still its coupling to the two wordlines, 12.7 fF of 22.7 fF in the core.

The schematic netlists carry no junction areas, and the kit's defaults give a matching match line of 31.2 fF and a search line of 11.3 fF on the schematic core (the schematic run of `tests/test_line_caps.py` at tt). The extracted match line has far less junction than that, so the schematic figures are no guide to the drawn line.

## Size sweep

Each of these size sets was built and run through `signoff run signoff/tcam.toml --only drc,lvs` (cell, dummy, tile and core), and all came out clean: the committed sizes; compare devices halved to 0.2 um, which the planted fault of review finding R18 uses; compare devices of 0.60 and 0.45 um; unequal compare widths of 0.2 and 0.4 um and of 0.4 and 0.25 um; pull-downs of 0.55 um; access devices of 0.35 um; pull-ups of 0.20 and 0.30 um; every length at 0.15 um. The sweep was run from a scratch script, which is not committed. The 0.30 um pull-up first failed pSD.b between the two pull-ups' implants, and the generator now keeps them a pSD space apart.

## Area against the target

The cell pitch is 5.325 um by 2.35 um, 12.51 um2, against the aim of 12 um2 and 16.87 um2 for the first drawn cell. The area row (at most 20 um2) measures the bounding box, 18.49 um2, which is larger by the shapes that the cell shares across its edges: the NWell around P2's VDD contact and the NWell tie reaches 0.46 um past the top and bottom edges, and the substrate tie's implant 0.18 um past the right edge.

Where the height goes, per half: a contacted pitch of 0.285 um rather than 0.255 um, because the access and pull-up devices are narrower than their contact regions and the width step must stay a Gat.d space from the poly; 0.32 um between row B and the mid row, where XB's wordline via must clear XB's wire; and an edge row that the NWell tie and P2's VDD contact share.

Where the width goes: 0.62 um of NWell spacing on each side of the pull-ups; two gate contacts between the pull-ups, a Metal1 space apart on the mid row; and the compare section, where SLB's contact must keep a poly space from the endcap of R's access gate on nearly the same row, and the substrate tie keeps the SL tracks of neighbouring columns 0.74 um apart.

Tried and not kept:

- On an intermediate floorplan, 2.96 um tall, moving the wordlines from beside the match line to one Metal3 pitch inside the VSS rails cut their coupling to it from 0.96 to 0.54 fF per cell. The denser cell keeps that placement, but it is 0.61 um shorter, so the coupling is 0.81 fF. A wider Metal2 bar on the left-edge jumper, moved away from the match line, changed the match line by 0.03 fF and grew the bounding box, so it was dropped.
- The VSS via stacks on C first had their Metal2 pads inside the cell, beside both search-line tracks. Centred on the edge and shared with the word beside, they took 0.5 fF off the search line and 0.6 fF off the match line.
- Sharing the match-line contact between mirrored neighbours would put C on the cell edge, where SL's contact and track need the room. The compact stack instead keeps the match-line diffusion to 0.076 um2 per device.
- Putting the wordlines on the edges, beyond the VSS rails, would take the rails off Metal3, which joins the VSS of the left and right halves of the cell. It was not tried.
