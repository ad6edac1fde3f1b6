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

## Input capacitance by hand

The plain estimate takes, for each device, the whole gate oxide over the effective channel, the gate overlap of
the source once and of the drain twice (the Miller swing), and the outer fringe of both sides with the drain's
twice. The effective sizes and per-area values come from the kit's PSP parameters for `sg13_lv_nmos` and
`sg13_lv_pmos` with `pre_layout=0`, which the extracted netlist sets.

| Term | NMOS tt | PMOS tt | NMOS ss | PMOS ss |
| --- | --- | --- | --- | --- |
| Cox (fF/um2), from `toxo` | 15.41 | 17.53 | 14.82 | 16.85 |
| effective L x W (nm x um), from `dlq`, `dwq`, `lap` | 37.4 x 0.750 | 24.9 x 1.105 | same | same |
| gate oxide Cox W L (fF) | 0.433 | 0.482 | 0.416 | 0.463 |
| overlap per side (fF), from `lov` | 0.236 | 0.318 | 0.227 | 0.305 |
| fringe per side (fF), from `cfrw` | 0.146 | 0.114 | 0.146 | 0.114 |
| gate to bulk overlap (fF) | 0 | 0.002 | 0 | 0.002 |

With the 0.335 fF of extracted wiring on A, and its 0.058 fF to Y counted once more for the Miller swing, the
estimate is 3.75 fF at tt and 3.65 fF at ss. It is an upper bound. The gate charge between the two end states is
well below Cox V because the threshold takes a large share of VDD, and the drain overlap partly depletes, so its
Miller factor is below 2. `make second-opinions` requires the Liberty capacitance to lie between 0.70 and 1.00 of
the estimate, which catches a factor of 2 either way.

## Second opinions

`make second-opinions` (`char/second_opinion.py`) runs in CI after the rebuild and compares one figure of each
kind with a second source. The figures below are from its run on the build of 25 December 2026, whose Liberty has
the 8 x 9 grid.

| Figure | Corner | Liberty or characteriser | Second source | Ratio | Bounds |
| --- | --- | --- | --- | --- | --- |
| cell_rise, 108 fF | tt | 326.7 ps | 325.8 ps, driven run | 1.003 | 0.95 to 1.05 |
| cell_fall, 108 fF | tt | 271.9 ps | 279.2 ps, driven run | 0.974 | 0.95 to 1.05 |
| cell_rise, 108 fF | ss | 513.4 ps | 512.7 ps, driven run | 1.001 | 0.95 to 1.05 |
| cell_fall, 108 fF | ss | 450.8 ps | 461.1 ps, driven run | 0.978 | 0.95 to 1.05 |
| capacitance of A | tt | 3.05 fF | 3.75 fF, by hand | 0.814 | 0.70 to 1.00 |
| capacitance of A | ss | 2.93 fF | 3.65 fF, by hand | 0.804 | 0.70 to 1.00 |
| supply energy of the output rise, 18.6 ps, 300 fF | tt | 436.4 fJ | 432.0 fJ, C V² | 1.010 | 0.98 to 1.05 |
| supply energy of the output rise, 18.6 ps, 300 fF | ss | 353.4 fJ | 349.9 fJ, C V² | 1.010 | 0.98 to 1.05 |

In the driven run a real INV_X1, loaded with 10 fF more, drives INV_X1 from a 31 ps ramp, and four INV_X1 inputs
and 96 fF load it. The step is 0.1 ps and `reltol` 1e-5. The Liberty delay is read at the input slew that the
run measured (43 and 57 ps at tt, 71 and 89 ps at ss) and at the load of four Liberty pin capacitances plus
96 fF. At this load the rise and fall delays differ by 17 %, so a swapped edge falls outside the bounds, and the
script fails if the other edge would also pass. The output fall must draw less than 5 % of C V² from VDD, and the
Liberty `rise_power` must equal the supply energy less C V² and leakage within 0.1 fJ.
