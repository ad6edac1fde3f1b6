# TH22_X1 width

TH22_X1 is the static C-element of the plan's network table: the set stack (A, B in series) pulls the inner
node Z low, the reset stack (A, B low in series) pulls it high, two keepers gated by Y hold it, and an inverter
drives Y. Twelve devices at the start widths 0.74 um (NMOS) and 1.12 um (PMOS); the next issue sizes them.
Every stack runs from Z outward, so the two rows pair up gate by gate.

## Hand width

One Euler path covers each row, with the same gate order in both, so there is no diffusion break:

| Row | Diffusion and gates, left to right |
| --- | --- |
| NMOS | Y, [Z], VSS, [B], n1, [A], Z, [Y], n3, [A], VSS, [B], n3 |
| PMOS | Y, [Z], VDD, [B], n2, [A], Z, [Y], n4, [A], VDD, [B], n4 |

n1 and n2 join only two devices each, so they need no contact. Every other diffusion needs a contact column,
which sets the gate pitch to L + 2 Cnt.f + Cnt.a = 0.13 + 0.22 + 0.16 = 0.51 um; across n1 and n2 the pitch is
L + Gat.b = 0.31 um, with the two pads 0.48 um apart on track 3 (Gat.b between pads, 0.085 um off their lines).
The PMOS row is the wider one at the cell edges, because pSD.c (0.18 um) exceeds half of Act.b (0.105 um):
from the edge to the first gate pSD.c + Cnt.c + Cnt.a + Cnt.f = 0.52 um, and the same after the last gate.

Width: 0.52 + 0.13 + 4 x 0.51 + 0.31 + 0.52 = 3.52 um, which rounds up to 8 sites (3.84 um).

## Bound and solvers

| Width | Sites | Proven by |
| --- | --- | --- |
| hand, placement rules only | 8 | the Euler path above |
| placement bound (z3 and CP-SAT) | 8 | least feasible width of the placement model |
| CP-SAT, routed | 10 | placement bound 8; 8 and 9 sites infeasible |
| z3, routed | 10 | placement bound 8; 8 and 9 sites infeasible |

Figures from `thresh widths` in the rebuild step of `.ci/run` on a clean clone, 22 December 2026, where
`solve/solve_cell.py` took 52 s with CP-SAT and 261 s with z3 on one worker each. The hand width equals the
bound. The routed cell is 2 sites wider, 4.80 x 3.36 um = 16.13 um2, against 6.24 x 3.78 um = 23.59 um2
for a C-element of sg13g2_o21ai_1 and two sg13g2_nand2_1.

## Why routing costs two sites

Both solvers prove 8 and 9 sites infeasible; we did not extract their reason. By hand, for the order above,
it is the number of horizontal tracks: every gap but one holds a contact column. A contact column with its full stack of
contacts covers Metal1 tracks 1 and 2 (NMOS) or 5 to 7 (PMOS); with one contact it still covers one of them.
Track 3 carries the six gate pads, so past a column only track 4 and the tracks that its contact leaves free
cross it. At the column of Z (between the first A line and the Y line) Z itself takes track 4 to reach its
pad at the far left, and Y, A and B must all pass; Y's pad then has contacted neighbours on both sides and
cannot drop to a free track below. Metal2 joins two pieces of a net on different tracks, but it runs only
vertically, so it adds no horizontal track. The CP-SAT solution at 10 sites takes the inverter apart at the
left edge (order Z, Y, A, B, B, A) and uses Metal2 for Z and for the NMOS keeper node n3.
