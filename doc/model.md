# Constraint model

`thresh model CELL` writes the full model (`CELL.smt2`, `CELL.pbtxt`) and the placement model
(`CELL.place.smt2`, `CELL.place.pbtxt`) from one Rust description in `crates/thresh-model`. `place.rs` places
the gate lines in slots, `route.rs` routes and reads the placement's variables, `tie.rs` sizes TAP and FILL1,
`ir.rs` holds the model and `write.rs` writes it for both solvers. Every rule is a constraint group named as in
the kit deck, and `--drop GROUP` takes one out, for tests and the fault no_poly_spacing.

## What the solver chooses

| Part | Variables | Step |
| --- | --- | --- |
| slots | one slot for each gate line, as many slots as lines; the x of each slot's line and pad | 5 nm |
| devices | orientation, active extent, contact on each side | 5 nm |
| gaps | per row, between a device and the next device of that row: shared with contact, shared without, or an active break | Boolean |
| contact columns | one of three: the most contacts, centred; one contact at the bottom; one at the top | fixed shapes |
| trunks | one or two horizontal Metal1 pieces a net, each on a track with its own x extent | track index, 5 nm |
| stubs | the track, and so the piece, that each contact column and pad reaches by vertical Metal1 | track index |
| Metal2 | a net with two pieces joins them by one vertical segment on a Metal2 track, Via1 on each piece | Metal2 track, 5 nm |
| pins | the Metal2 track on which the router reaches each pin, free of other nets' Metal2 | Metal2 track |

## Slots and gaps

Only neighbouring slots keep the gate distances (Gat.b between lines and between pads, and one grid step of
`struct.gate_separation`), so the line order is a chain and not a set of pairs. Each row carries the right side
of its last device (active end, column x, contact, net, width) across every slot that holds no device of that
row, and a gap joins it to the next device of the row. A gap across such a slot keeps the diffusion or the break
of the row under the other row's line, whose poly ends at the pad between the windows. The least pitch of two
lines for each gap kind is a sum of rules, which `tests/test_gaps.py` checks at the limit and one grid step
under it in both rows.

| Gap | Least pitch | Rules |
| --- | --- | --- |
| shared with contact | 0.51 um | Cnt.f on both gates, Cnt.a |
| shared without contact | 0.31 um | Gat.b |
| active break | 1.02 um | Cnt.f, Cnt.a and Cnt.c on both sides, Act.b |

The pitch of a shared column and of a break is also stated once more directly between the two gate lines. It
is implied by the rules, but without it a solver reaches the slot x only through the diffusion. On a
development run CP-SAT then took 149 s for TH24COMP's placement bound of 14 sites, against 1.7 s with it, and z3
stopped at its rlimit at 12 sites.

A contacted net's terminals must take one column in a shared gap, and a net of two terminals that share their
diffusion needs no Metal1 until its terminals take contacts. The order of two lines is a literal tied to the
slots by a ladder of "slot s or before" literals, which the routing reads for pads and columns that always lie
in line order.

A single-contact column leaves a Metal1 track free next to it (track 1 above the NMOS, tracks 6 and 7 above
a bottom contact in a 1.12 um PMOS). A development run of CP-SAT without them found TH22_X1 infeasible at 8,
9 and 10 sites.

## Objective and proofs

The objective of the full model is the width in sites, then the number of Metal2 segments, then the wire length
(Metal1 pieces and stubs, Metal2 segments) plus one site's length for each contact left out of a column. The
placement model is the full model without the routing groups (`ROUTING_GROUPS` in `route.rs`), with the width
alone as its objective, so its least width is a lower bound.

`solve/solve_cell.py` proves the width. CP-SAT optimises the placement model for the bound, and z3 decides it by
satisfiability from one site up. Both then decide the full model by satisfiability at the bound and at each next
width while it is infeasible, and each infeasible width is a proof. CP-SAT then solves the full model at the
proven width for the whole objective, within its own deterministic limit, and that solution is drawn. It must
end optimal, because a solve that stops at its limit may not repeat. `--width W` solves at W only, which a fault
build uses with the clean cell's width from its committed LEF (`make fault-draw CELL=TH22_X1`).

CP-SAT runs the pinned `WORKERS` and `INTERLEAVE_BATCH` of `solve/run_solver.py`, never the machine's core count,
and every CP-SAT report holds both. Its only limit is deterministic time. We run one worker, because on the slot
model interleaved workers cost several times the CPU time for the same solution (design review W8). Each z3
solve runs in a fresh context, because terms left from an earlier solve changed its search enough to miss the
rlimit.

A z3 limit writes an undecided report (`--undecided-report`, design review T6), and `thresh widths` then
requires the row `plan:model:z3:CELL` in `signoff/pending`. z3 decides the placement bounds of TH22_X1 and
TH22N_X1 in seconds but stops at its rlimit on their full models (design review W10).

`thresh widths` counts the core cells named in `cells/library.toml` on which z3 and CP-SAT prove the same width.
Each other core cell is a miss (not built yet, no model, undecided, two widths). Fewer than 10 agreeing cells
need the row `plan:model:widths`, and at most two core cells may have two widths whether or not the row stands.

## TAP and FILL1

Their models hold the width alone. TAP takes an nSD tie inside Act.b of each edge and a pSD tie inside its pSD,
which keeps `tap.psd_clear` (half of pSD.b) from each edge and pSD.c1 around the tie, each with one contact
column (Cnt.a, Cnt.c) and its Metal1 away from the edges (M1.b). The pSD tie needs 0.68 um, so TAP is 2 sites,
and `thresh draw` refuses a TAP whose proven width differs from `tap.sites`. FILL1's NWell runs 0.24 um past each
side, so NW.a (0.62 um) and pSD.a (0.31 um) allow one site.

## Scaling study

`make bench-solve` of 23 December 2026 (8 cores, 8 runs side by side, one CP-SAT worker, z3 rlimit 6e9, CP-SAT
limits of 60 for each width and 120 for the drawing solve) gave the placement bound of every network from both
solvers, equal in each case. Routed widths and the time of each run, placement bound and width proofs
together:

| Network | Devices | Bound | CP-SAT width | CP-SAT s | z3 width | z3 s |
| --- | --- | --- | --- | --- | --- | --- |
| NAND2 | 4 | 4 | 4 | 0.8 | 4 | 0.5 |
| OAI22 | 8 | 6 | 6 | 1.9 | 6 | 12.2 |
| OAI222 | 12 | 9 | 10 | 21.0 | 10 | 247.7 |
| AOI2222 | 16 | 11 | 11 | 12.4 | limit at 11 | 182.8 |
| TH22 | 12 | 8 | 10 | 32.3 | limit at 9 | 160.9 |
| TH22N | 14 | 10 | 11 | 79.2 | limit at 10 | 159.5 |
| TH22R | 14 | 10 | limit at 12 | 301.3 | limit at 11 | 238.4 |
| TH24COMP | 20 | 14 | limit at 16 | 393.0 | limit at 14 | 262.6 |
| TH23 | 20 | 13 | limit at 15 | 287.1 | limit at 13 | 203.5 |
| TH33 | 16 | 10 | 12, drawing solve not optimal at its limit | 336.7 | limit at 11 | 245.2 |
| TH33NR | 20 | 13 | limit at 15 | 355.8 | limit at 13 | 212.3 |

Core time follows wall time within 3 % on every run, because each solve is one thread. CP-SAT routes 6 of 11
networks and z3 3. The placement bound of every network takes CP-SAT at most 2.1 s, and z3's
check at TH33NR's bound of 13 sites alone takes 60 s. The same run solved TH22_X1 of the library under `taskset -c 0,1` and on all 8
cores, and the solution values and the drawn GDS were the same.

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
