# Ternary cell and tile

The cell `tcam_cell` holds one ternary bit in two 6T storage cells, X above and Y below, and compares it with the search lines through two nMOS stacks on the match line. `src/tcam/layout/cell.py` draws it with gdstk under the SG13G2 logic rules, from the sizes in `design/sizes.toml` and the rule values in `src/tcam/layout/rules.py`. The device list that the schematic and the layout share is in `src/tcam/layout/devices.py`, so a size reaches both views together.

## Floorplan

Diffusion runs vertically and poly horizontally. The Y half is the mirror image of the X half about the centre row, and the cell tiles with its mirror images in both directions, so neighbours share the contacts on every cell edge.

| column, left to right | devices (X half) | centre row | storage row | edge row |
|---|---|---|---|---|
| left edge | substrate tie, WLX poly contact | VSS tie | | |
| L (nMOS) | access (WLX), pull-down (gate XB) | VSS | X | BL |
| P1 (pMOS) | pull-up (gate XB) | VDD | X | |
| NWell tie | | VDD | | |
| P2 (pMOS) | pull-up (gate X) | VDD | XB | |
| R (nMOS) | pull-down (gate X), access (WLX) | BLB | XB | VSS |
| C (nMOS) | search device (SL), data device (gate X) | ML | | VSS |

- Both pull-ups sit on the row next to the centre, so the NWell holds no P+ diffusion near the top and bottom edges and ends on the cell edge.
- The cross-couple uses two poly contacts between P1 and P2: XB rises to the outer row and is contacted above P2, and X is contacted on the inner row.
- The search-gated device is on the match-line side (review finding R1), and the two compare stacks share one ML contact on the centre row.
- Every gate in the cell has one length, which the sizes file enforces, because the gates share poly rows.

## Metal use

| layer | nets |
|---|---|
| Metal1 | storage nodes, VDD and VSS inside the cell, wordline jumpers |
| Metal2, vertical | BL, VSS, VDD, BLB, SL, SLB |
| Metal3, horizontal | WLX, ML, WLY, and VSS on the top and bottom edges |

## Ports

| port | layer | function |
|---|---|---|
| BL, BLB | Metal2 | bitlines, shared by X and Y |
| SL, SLB | Metal2 | search lines |
| WLX, WLY | Metal3 | wordlines of X and Y |
| ML | Metal3 | match line |
| VDD, VSS | Metal2 | supplies; VSS also on Metal3 |

## Dummy variant

The same builder draws `tcam_dummy` for the dummy word: the compare columns alone, with the storage-side gate of each stack tied to VSS through a poly contact beside the strip, on the same width and edges as the cell so that it takes its place in a row.

## Ties

The cell carries a substrate tie on its left edge, shared with the mirrored neighbour, and an NWell tie between the pull-ups. Both are needed for the cell alone to pass the kit's DRC (LU.b) and LVS, where an untied NWell would leave the pull-ups' bulk apart from VDD. In the array they also serve every cell. The tile `tcam_tile` (2 words by 2 bits from `[tile]` in the sizes file) adds a tap column on its left with a substrate tie strip on the Metal3 VSS rails and an NWell tie strip joined to every column's VDD track by a Metal2 bar above the top word.

## Results

Figures from `signoff run signoff/tcam.toml` on the committed sizes.

| item | tcam_cell | tcam_dummy | tcam_tile |
|---|---|---|---|
| DRC (kit KLayout deck) | clean | clean | clean |
| LVS with device sizes | 16 devices, 9 ports match | 4 devices, 5 ports match | 64 devices, 16 ports match |
| extraction, wiring | 9.73 fF | 4.40 fF | 41.14 fF |
| drawn area (bounding box) | 19.17 um2 (5.88 by 3.26 um) | 19.17 um2 | 92.13 um2 |
| truth table, extracted, 4 corners | | | 0 errors |
| truth table, extracted, 10 mismatch samples at tt | | | 0 errors |

The cell pitch is 5.70 um by 2.96 um (16.87 um2). The bounding box is larger by the halves of the shared edge shapes: the substrate tie's pSD on the left and the edge contacts at top and bottom.

During this issue the generator was also run on eight further size sets (compare devices 0.45 to 0.80 um, unequal compare widths, pull-downs 0.30 to 0.60 um, access devices 0.15 to 0.50 um, pull-ups 0.15 to 0.30 um, and every length at 0.15 and 0.20 um) through signoff's drc and lvs, cell, dummy and tile each, and every set came out clean. That sweep was run from a scratch script, which is not committed.

## Area against the target

The area row (at most 20 um2) is met, and the target of 11 um2 is missed by about 8 um2. The floorplan sketch behind the budget reached 10.0 um2 with 0.3 um compare devices. Our cell loses area in four places:

- the row pitch is 0.37 um instead of the contacted poly pitch of about 0.26 um, because every poly contact sits on a gate row with Metal1 clear of the contact rows, and a poly contact one row from a diffusion end must keep 0.14 um (Cnt.e);
- the cross-couple needs a poly jog and two poly contacts between the pull-ups, and the NWell tie sits between them, which spreads P1 and P2 1.22 um apart;
- the substrate tie on the left edge keeps its pSD 0.30 um from the pull-down gate (pSD.j);
- the four search-line and wordline contacts take their own columns and Metal2 tracks beside the compare devices.

A denser cell would put the poly contacts between strips at the contacted pitch and route the cross-couple without crossing the contact rows. That changes the whole floorplan and is left for a later issue.
