# INV_X1

INV_X1 is one NMOS (0.74 um) and one PMOS (1.12 um) at L = 0.13 um on a single gate line, the devices of
sg13g2_inv_1 on our 3.36 um row. Its layout comes from the general model, with no rule written for it alone.

## Width by hand

Across the row, each device is a contact column, the gate and a contact column. The cell edge keeps half of each
spacing rule, so cells abut cleanly, and the PMOS active keeps pSD.c from the edge because a TAP beside it has no
pSD there.

| Item | Rule | Width (um) |
| --- | --- | --- |
| active beyond each contact | Cnt.c | 2 x 0.07 |
| diffusion contacts | Cnt.a | 2 x 0.16 |
| contact to gate | Cnt.f | 2 x 0.11 |
| gate | L | 0.13 |
| active in all | | 0.81 |
| NMOS active to the cell edge | half of Act.b | 2 x 0.105 |
| PMOS active to the cell edge | pSD.c | 2 x 0.18 |
| least cell width | PMOS row | 1.17 |

The PMOS row sets the width at 1.17 um, which needs three sites of 0.48 um (two give 0.96 um). Three sites also
hold the Metal1 that the pins need. The gate pad moves to the source side, so the input's track 3 segment
(0.43 um long for M1.d 0.09 um2) keeps M1.b from the drain stub, and the two pins reach separate Metal2 tracks.

| Source | Width (sites) | Width (um) | Area (um2) |
| --- | --- | --- | --- |
| by hand | 3 | 1.44 | 4.84 |
| z3 (`build/solve/INV_X1.z3.json`) | 3 | 1.44 | 4.84 |
| CP-SAT (`build/solve/INV_X1.cpsat.json`) | 3 | 1.44 | 4.84 |

The solver widths are from `make` (both proved optimal, objective 18652 in both). The area is the
`INV_X1.area_um2` figure of `signoff run signoff/ember_thresh.toml`, 4.8384 um2, against the goal of 4.84 um2 set by
sg13g2_inv_1's width on our row.
