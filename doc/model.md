# Constraint model

`thresh model CELL` writes the full model (`CELL.smt2`, `CELL.pbtxt`) and the placement model
(`CELL.place.smt2`, `CELL.place.pbtxt`) from one Rust description (`crates/thresh-model`: `build.rs` places,
`route.rs` routes, `ir.rs` writes). Every rule is a constraint group named as in the kit deck; `--drop GROUP`
takes one out, for tests and the fault no_poly_spacing.

## What the solver chooses

| Part | Variables | Step |
| --- | --- | --- |
| gate lines and pads | x of each line and its pad, order of every pair of lines | 5 nm |
| devices | orientation, active extent, shared diffusion with a neighbour (with or without contact) | 5 nm |
| contact columns | one of three: the most contacts, centred; one contact at the bottom; one at the top | fixed shapes |
| trunks | one or two horizontal Metal1 pieces a net, each on a track with its own x extent | track index, 5 nm |
| stubs | the track, and so the piece, that each contact column and pad reaches by vertical Metal1 | track index |
| Metal2 | a net with two pieces joins them by one vertical segment on a Metal2 track, Via1 on each piece | Metal2 track, 5 nm |
| pins | the Metal2 track on which the router reaches each pin, free of other nets' Metal2 | Metal2 track |

A single-contact column leaves a Metal1 track free next to it (track 1 above the NMOS, tracks 6 and 7 above
a bottom contact in a 1.12 um PMOS). A development run of CP-SAT without them found TH22_X1 infeasible at 8,
9 and 10 sites.

## Objective and proofs

The objective is the width in sites, then the number of Metal2 segments, then the wire length (Metal1 pieces
and stubs, Metal2 segments) plus one site's length for each contact left out of a column.

`solve/solve_cell.py` proves the width. The placement model is the full model without the routing groups
(`ROUTING_GROUPS` in `route.rs`), so its least width is a lower bound. The full model is solved at the bound
and at each next width while it is infeasible; each infeasible width is a proof. CP-SAT optimises the whole
objective at the least width and its solution is drawn. z3 decides satisfiability at each width only, the
bound's too (from one site up), which is all the width comparison needs; each z3 solve runs in a fresh context,
because terms left from an earlier solve changed its search enough to miss the rlimit.

A CP-SAT limit ends the build, because its solution is drawn. A z3 limit writes an undecided report instead
(`--undecided-report`, design review T6), and `thresh widths` then requires the row `plan:model:z3:CELL` in
`signoff/pending`, prints the cell as open, and never counts it as agreeing. A row for a cell that z3 has
decided fails the same check, so the row goes once z3 proves the width. In the build of this issue z3 stops
on TH22N_X1 while proving 10 sites infeasible, where CP-SAT proves 11 sites from a bound of 10.

## Size

Symmetry breaking keeps interchangeable lines (same gate, same diffusion nets) in their given order and puts
the first two lines that have no twin left to right, which removes the mirror image. Pairs of Metal1 shapes
that can never come within M1.b in y get no constraint, nor do two contact columns of one row, which a gate or
an active break (Cnt.f, Act.b) always keeps apart. Shapes of two lines lie in the order of their lines, which
ties each pair's left-right choice to the line order.

## Fingers and width steps

A device wider than its window (0.77 um NMOS, 1.40 um PMOS) is split before the model is built into the
fewest fingers of equal width on the 5 nm grid, named after the device with `f0`, `f1` and so on. A width
that does not split evenly into the fewest fingers that fit takes more (2.90 um of PMOS takes four fingers of
0.725 um), and a finger too narrow for a contact is refused. Each finger is a device of its own with its own gate line, pad
and columns, and the fingers of one device are twin lines, so symmetry breaking keeps them in order. Their
gate net joins the pads in Metal1 and Metal2 like any other net, and no poly strap joins the fingers.
`library.toml` keeps the total width, and `output_nmos_width` and `output_pmos_width` size the inverter that
drives the output pin where it differs from the other devices (BUF_X2).

Devices of two widths in one row may share a contacted column, never an uncontacted one. Every column of a net
in a row takes its contacts from the narrowest device of that row on that net. NMOS actives start at the
window bottom and PMOS actives end at the window top, so those contacts lie inside every active that shares
the column. The rule holds for the whole row and net, so one narrow device can take contacts out of every
column of its net in that row (a 0.31 um NMOS on VSS leaves one contact in the VSS columns of 0.74 um
devices). BUF_X2 loses none, because its 0.64 and 0.74 um NMOS both take two contacts and its 1.00 and
1.12 um PMOS both take three. Where the widths differ, the wider active stops Gat.d (0.07 um) short of the narrower gate, which
puts that gate 0.22 um from the column centre instead of 0.19 um. signoff's drc and abutment pass BUF_X2 drawn this way,
with its 0.64 um input NMOS beside a 0.74 um output finger.
