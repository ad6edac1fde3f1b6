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
| Metal1 pieces | one a net on each signal track (1 to 7), each with its own x extent | 5 nm |
| Metal2 rows | one a net on each signal row that keeps the rail margin (rows 2 to 6), each with its own x extent, and a Via1 to the net's Metal1 piece of that row at any x | 5 nm |
| Metal2 verticals | one a net on each Metal2 track of the width, each with its own y extent, a Via1 to the net's Metal1 piece on each row it covers, and a join to the net's row pieces it crosses | 5 nm |
| stubs | the track, and so the Metal1 piece, that each contact column and pad reaches by vertical Metal1 | track index |
| tree | a root, a parent and a level for each existing piece, row piece and vertical of a net | Boolean, level |
| pins | the Metal2 track on which the router reaches each pin through a Via1 on one of its Metal1 pieces | Metal2 track |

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

## Routing graph

The pieces, row pieces and verticals of a net are the nodes of a small graph, and a Via1 or a join between a
row piece and a vertical is an edge. Every contact column and pad reaches one Metal1 piece of its net by a
stub, so the terminals hang from the graph. A net is connected when its existing nodes form one tree: the root
is the lowest existing Metal1 piece, and every other existing node has exactly one parent over an existing
edge, one level above it. A flow of one unit from the root to every other existing node states the same in
linear form, which CP-SAT's linear relaxation can use. On TH22_X1 at 8 sites it cut the first solution from
117 s to 37 s on one worker (development runs).

The group `useful` removes metal that joins nothing: a Metal2 node needs two edges, a Metal1 piece a stub, the
pin's access or two Via1s, and an absent piece has no extent. Any layout can drop such metal, so the group
removes no width. Without it CP-SAT took 383 s for the same first solution, and rule tests that fix a lone
piece drop it by name.

The model refuses some legal layouts, so an infeasible width is a proof within the model. Terminals hang
from one Metal1 piece each, so a piece on track 1 or 7, where no Via1 may stand, joins nothing, and a column
whose Metal1 touches two pieces of its net does not join them (design review X3). A net has at most one Via1
between a row's Metal1 and Metal2 pieces, and never both that via and a vertical's via on the same row, even
far apart, because two vias of one net on one row could come closer than V1.b (X5). Vias of two nets keep
V1.b through their Metal2, which keeps M2.b with at least M2.c and M2.c1 around each via (0.265 um), and vias
on neighbouring rows stand 0.23 um apart.

## Metal2 spacing and the rail pad

M2.b holds between a vertical and every row piece in x or in y, whatever their nets, unless the two join.
The vertical's end counts its Via1 endcap, so a segment that ends in a via on row 4 keeps a row piece on row 3
0.31 um away from the track centre in x. Verticals on one track and row pieces on one row keep M2.b along
their direction, and pieces of two nets never cross. Row pieces on neighbouring rows are 0.22 um apart, and
they get a spacing constraint of their own only where the narrowest Metal2 would leave less than M2.b.
Other nets keep their Metal2 0.31 um from the centre of each pin's access track over the whole height, the
M2.a wire of the router plus M2.b.

A Metal4 strap over a row meets the Metal1 rail through a via stack whose Metal2 pad is 0.29 um tall and
centred on the rail, so it reaches 0.145 um into the cell. Cell Metal2 keeps M2.b from it, 0.355 um from the
top and bottom edges (`rail_margin` in template.toml). That leaves rows 2 to 6 for Metal2 row pieces and for
Via1 on verticals, and `flow/rail_pad.py` reads the pad from the routed block's GDS and fails when the margin
no longer covers it.

## Cut bound

At each Metal2 track, a net with a contacted terminal on each side must cross the track's x on a Metal1 piece
or a Metal2 row piece, and at most one net crosses on each track and row. A contact column or pad takes a
Metal1 track from every other net where its Metal1, with its chosen column variant and its stub, comes within
M1.b of the track and its centre stands less than 0.26 um (half its Metal1 width plus M1.b) from the x. The
literals of the tracks taken are defined in the groups `M1.b.column` and `M1.b.pad`, so that a refused placement
can be traced to either (design review Y4). A pin's
access track takes every row from the other nets, so they cross there on Metal1. The group is `cut`. The
first model's routed INV_X1, TH22_X1 and TH22N_X1 load into the second model with the cut and stay feasible
at 3, 10 and 11 sites (`tests/test_first_model.py`, with the first model's Metal2 margin of half M2.b), and
`make cut-check` holds the starts of TH22_X1 and TH22N_X1 that `make starts` searched without the group
(`cells/starts/nocut/`), compares their widths with the build's and fixes each of those solutions into the model
with the group, at least one of them with Metal2 rows. The cells' own starts were found with the group in, so
they would pass that last step by construction and are not used (design review Z5).

## Objective and proofs

The objective of the full model is the width in sites, then the number of Metal2 pieces, then the wire length
plus one site's length for each contact left out of a column. The placement model is the full model without
the routing groups (`ROUTING_GROUPS` in `route.rs`), with the width alone as its objective, so its least width
is a lower bound.

`thresh model --sites W` writes the full model of one width, with Metal2 tracks and x domains only within W
sites, and `solve/solve_cell.py --thresh` writes each width's model as the search reaches it. Both solvers
decide the placement bound first, CP-SAT by optimising the placement model and z3 by its satisfiability from
one site up. From the bound up, each width is then searched by placement.

## Search by placement

`thresh model` also writes the master (`CELL.master.smt2`, `CELL.master.pbtxt`): the placement model with the
group `estimate`, whose objective orders placements by the most signal nets that cross one gap between slots,
then by the sum of the nets' spans in slots. The estimate bounds nothing, so every placement keeps a value, and
the width is pinned by the runner. `solve/search.py` runs the loop at one width, in `make starts` and the
scaling study only.

1. The master gives its best placement, and its slot, flip and order literals become the assumptions of a
   routing solve of the full model at that width, on one worker and without an objective.
2. A routed result is the width's solution. A refused one returns a core, a few of the literals, and the
   master gets the core's negation as a cut in the group `core`. Every full-model solution survives every
   cut, so a master that runs dry on cuts alone proves the width infeasible.
3. A routing solve at its limit is tried once more at `retry` times the limit. A placement still undecided is
   excluded by a nogood marked unproven, and once the master runs dry the whole model is solved with every
   proven cut. Only a limit there or in the master, or the count of master solves, leaves the width undecided,
   which fails the build.
4. An empty core counts only after a solve without assumptions confirms that the width routes nowhere, unless
   the placement had no literals (TAP, FILL1 and the solver test cases).

Cuts belong to their width, because slot literals keep their names across widths. The limits are counts, held
once in `search.LIMITS` and written into every report with each width's cuts and counts.

CP-SAT's cores are checked. Its presolve can return a core literal of the opposite sign to the assumption, or
leave out a literal that the refusal needs: the case `loop` of `tests/cases/solver` at 4 sites, refused under
(line 0 in slot 0, no flip), came back with the single literal "line 0 not in slot 0". So each CP-SAT core,
with the placement's own values, is solved once more under its literals alone (limit `core_dettime`), and where
that is not refused the whole placement, which the routing solve did refuse, is the cut. z3's cores are
subsets of its assumptions and are taken as they are.

z3 runs the same loop with its own master and routing solves. Its master is an incremental solver that finds
the least estimate by bounds asserted under literals, since z3's optimiser took about a minute for each master
solve of TH22_X1 where a satisfiability check takes a second or two. Its routing solves turn the integers of
the full model into bits once (tactics `lia2pb` and `lia2card`) and decide the bits with z3's SAT-based solver
(`QF_FD`) under the placement literals. With TH22_X1's routed placement held at 8 sites, z3's arithmetic
solvers reached an rlimit of 2e9 in every set-up tried, while the bit-level form routed it at 1.6e9 and refused a
placement with one flip changed at 1e7 (development runs). A routed result holds no integer values, so it is
completed on the model as written with every Boolean value held.

z3's own search has not routed TH22N_X1, so we tried other forms of the routing solve on CP-SAT's routed
placements (development runs of 24 December on the built models, rlimit 4e9, one thread each):

| Form of the routing solve | TH22_X1 at 8 sites | TH22N_X1 at 10 sites |
| --- | --- | --- |
| bit-level, as built | stopped after 131 min, undecided | stopped after 34 min, undecided |
| bit-level, the tree's flow left out | limit, 1560 s | limit, 1408 s |
| bit-level, flow left out, levels in order encoding | limit, 1322 s | limit, 1292 s; five checks in a row, 2e10 in 7050 s, still at the limit |
| z3's arithmetic solver, flow left out | limit, 2622 s | not run |
| z3's arithmetic solver, flow left out, levels in order encoding | limit, 3148 s | not run |
| bit-level with `sat.local_search` | stopped after 22 min, undecided | not run |
| bit-level with `sat.ddfw_search` or `sat.prob_search` | unknown at once | not run |

The flow is a relaxation for CP-SAT's linear programming, and every tree carries a flow, so a solve without it
refuses only what the model refuses. Leaving it out, or giving the levels one literal for each value, did not
bring either placement within the limit, so the routing solve stays as built. The TH22_X1 placement that the
bit-level form routed at 1.6e9 on the model of that time is undecided on today's. The as-built run had not
reached its rlimit after 131 min, where the others reached 4e9 in 22 to 52 min, so an rlimit bounds z3's
count of work and not its time.

z3 keeps its rlimit modulo 2^32 and reads a multiple of 2^32 as no limit, so every z3 limit, the retried one
included, must stay below 2^32 (4.29e9) and the runner refuses one that does not. Our earlier runs at 6e9 were
therefore limited at about 1.7e9.

## Starts and certificates

The build searches no width. Each cell and solver has a committed start, `cells/starts/CELL.SOLVER.json`,
written by `make starts` and held by the build. It holds the solver's routed solution (CP-SAT's after its
drawing stages, its non-zero values listed and every other variable zero), a certificate for each narrower width
that the search proved infeasible, and each narrower width that the search left undecided, listed unproven with
the loop's reason. A certificate holds the cuts with their cores (and the whole-model or empty-core solve where
the width needed one), the SHA-256 digests of the full model of its width and of the master as `thresh` writes
them, and the solver's package version.

The build checks each certificate by its digests and version and solves the master with every cut once, since a
core proven on a byte-equal model holds again. Where the certificate names a whole-model solve, that solve is
run again instead. At the start's width the solver then solves with every variable held (CP-SAT) or asserted
(z3), and CP-SAT draws the start as it is, so a rebuild reproduces the committed layout. A missing start, a start
that no longer holds, a changed model or solver version, or a width that the start neither certifies nor lists
fails the build at once with a message that names `make starts`. An unproven width is never searched by the
build, but its entry carries the digests and version it was searched on, which the build checks as it checks a
certificate's. `thresh widths` prints its cell as a miss, and the row `plan:model:unproven:CELL` must name each
such width as "N sites" or "N, M sites".

`make starts` (`solve/start_file.py`) keeps every start that the build holds and searches the others, or every one
with `NO_STARTS=1`, and `STARTS="CELL ..."` names the cells. A search without a start runs widest first: from four
sites over the placement bound down while it routes, then each narrower width up from the bound (every width from
the bound up where the widest does not route), going on past a width the loop leaves undecided. `FROM_BOUND=1`
searches from the bound up instead, as the scaling study does. Before a start is
written every core of its certificates is routed again in a solve of its own, with the digests compared. `make
starts` also writes `cells/starts/nocut/` for the cut check, the same search with the group `cut` dropped from the
full models. A z3 search of a cell whose row `plan:model:z3_search:CELL` stands is not started, and the row must be
removed to run it.

The drawing solve starts from CP-SAT's routed solution in two stages: the fewest Metal2 pieces (limit
`DRAW_DETTIME`), and the whole objective with that count held (limit `LENGTH_DETTIME`). Neither proves its
optimum on TH22_X1 or TH22N_X1 within its limit, so each keeps the best solution it has found by then, and the
report says "best at its limit" and gives the count. On one worker the deterministic time counts work, so the
same run gives the same solution on any machine.

TH22N_X1's committed CP-SAT start is the layout of 11 Metal2 pieces that a one-off search found before the
search by placement (design review X9). The loop from scratch routes TH22N_X1 at 10 sites too, on its second
placement, and its drawing stages give 17 pieces; the start still holds, so the rebuild keeps the 11-piece
layout.

CP-SAT runs the pinned `WORKERS` and `INTERLEAVE_BATCH` of `solve/run_solver.py`, never the machine's core count,
and every CP-SAT report holds both. Its only limit is deterministic time. We run one worker, because on the
slot model interleaved workers cost several times the CPU time for the same solution (design review W8), and
four interleaved workers did not find TH22_X1's routing at 8 or 10 sites within 200 units. Each z3 model is
read into a fresh context.

`thresh widths` counts the core cells named in `cells/library.toml` on which z3 and CP-SAT prove the same width,
each by its own search: a report must hold a certificate for every narrower width and rest on no other
solver's solution.
Each other core cell is a miss (not built yet, no model, two widths). Fewer than 10 agreeing cells need the row
`plan:model:widths`, at most two core cells may have two widths whether or not the row stands, and a row
`plan:model:z3:CELL` fails the check.

## TAP and FILL1

Their models hold the width alone. TAP takes an nSD tie inside Act.b of each edge and a pSD tie inside its pSD,
which keeps `tap.psd_clear` (half of pSD.b) from each edge and pSD.c1 around the tie, each with one contact
column (Cnt.a, Cnt.c) and its Metal1 away from the edges (M1.b). The pSD tie needs 0.68 um, so TAP is 2 sites,
and `thresh draw` refuses a TAP whose proven width differs from `tap.sites`. FILL1's NWell runs 0.24 um past each
side, so NW.a (0.62 um) and pSD.a (0.31 um) allow one site.

## Scaling study

The scaling study of `make bench-solve`, run on 24 December 2026 as `solve/bench.py --limit master_solves=12
--no-cores`, searched by placement from scratch (8 cores, 8 runs side by side, one CP-SAT worker, every other
limit as in `search.LIMITS`) and was stopped after 80 minutes, when 18 of its 22 runs had started and 10 had ended. A capped width
whose master solves run out is left undecided, and the search goes on to the next.

| Network | Bound | CP-SAT | CP-SAT s | z3 | z3 s |
| --- | --- | --- | --- | --- | --- |
| NAND2 | 4 | 4, first placement | 2 | 4, first placement | 9 |
| OAI22 | 6 | 6, third placement | 46 | 6, third placement | 84 |
| OAI222 | 9 | 10, undecided at 9 (12 placements refused) | 1777 | second placement at 9 under way | 3799 |
| AOI2222 | 11 | 11, first placement on retry | 309 | first placement at 11 under way | 1092 |
| TH22 | 8 | 8, first placement | 142 | 8, second placement | 3876 |
| TH22N | 10 | 10, second placement | 573 | second placement at 10 under way | 4389 |
| TH22R | 10 | 12, second placement on retry; undecided at 10 and 11 (12 placements refused at each) | 2908 | second placement at 10 under way | 4355 |
| TH23 | 13 | fifth placement at 13 under way, three at the limit twice | 1701 | masters at 13 and 14 at their limit, 15 under way | 778 |
| TH24COMP | 14 | eleventh placement at 14 under way, six at the limit twice | 4131 | masters at 14 and 15 at their limit | 1837 |
| TH33, TH33NR | 10, 13 | not started | | not started | |

Times are the sums of each run's solves, wall and core time within 20 % of each other on the loaded machine.
CP-SAT routes TH22R at 12 sites, narrower than the first model's 15, and `tests/test_first_model.py` holds that
solution (`tests/cases/scaling/starts/TH22R.cpsat.json`, written by `solve/start_file.py`) in the built model.
The six networks that the capped run left open then ran uncapped with CP-SAT, as `solve/bench.py --solvers
cpsat --no-cores --cells ...` with every limit as in `search.LIMITS`, in three runs side by side (five searches
at once, each network searched once) from 04:30 to 07:30 on 24 December, when we stopped them:

| Network | Bound | CP-SAT | Placements | Wall s |
| --- | --- | --- | --- | --- |
| OAI222 | 9 | 10, infeasible at 9: the master ran dry after 72 refused placements | 73 at 9, 8 at 10 | 3155 |
| TH22R | 10 | infeasible at 10 (72 refused); none of 87 placements at 11 routed | 72 at 10, 87 at 11 | 10714 |
| TH23 | 13 | 13 under way: 5 placements refused, 18 at the routing limit twice | 24 at 13 | 8496 |
| TH24COMP | 14 | undecided at 14, the whole model at its limit after 16 placements; 15 under way, 9 placements at the limit twice | 16 at 14, 10 at 15 | 9445 |
| TH33 | 10 | 10 under way: 5 placements refused, 12 at the routing limit twice | 18 at 10 | 6122 |
| TH33NR | 13 | infeasible at 13 (96 refused); none of 98 placements at 14 routed | 96 at 13, 98 at 14 | 6210 |

CP-SAT thus proves OAI222 at 10 sites. TH22R and TH33NR refuse most placements in one routing solve, so
their masters run long but decide. TH23, TH24COMP and TH33 stall on routing solves at their limit.

Single searches from scratch of this issue's development build, each with the limits of `search.LIMITS` as
committed except z3's, which ran at 2e9 and, wrapped, 3.7e9 on retry:

| Network | Solver | Bound | Result | Placements | Wall s |
| --- | --- | --- | --- | --- | --- |
| TH22_X1 | z3 | 8 | routed at 8 on the second placement, the first at its limit twice | 2 | 3227 |
| TH22N_X1 | z3 | 10 | three placements at the routing limit, two of them also on retry, search stopped | 3 | 6639 |
| TH22R | CP-SAT | 10 | infeasible at 10 (72 placements, 70 cuts, master dry); 11 not decided after 71 placements, when stopped | 72 at 10, 71 at 11 | 4950 for 10, 11371 in all |
| TH33 | CP-SAT | 10 | undecided at 10: 13 placements at the routing limit twice, whole model at its limit of 240 | 24 | 7480 |

The search decides a width when most placements are refused in seconds (TH22R at 10 sites), and stalls where
routing solves reach their limit (TH33, TH24COMP). `solve_cell --past-undecided` lists a width that the loop
leaves undecided and goes on to the next, so a network gets a routed width with the undecided widths beneath it
named. `make bench-solve` runs with it and counts each undecided width as a miss, and `thresh widths` refuses
such a report, since its narrower widths are not all proven. The earlier table below predates the search.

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
