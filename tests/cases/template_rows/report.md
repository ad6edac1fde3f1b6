# Template test layout

The template test layout checks the row template on the kit's KLayout deck before any other gate is drawn. It
contains one inverter, `INV_FULL`, whose devices fill both device windows (NMOS 0.77 um, PMOS 1.40 um, gate
contact on track 3), and the `TAP` cell. Both are made by `thresh` from `library.toml` in this folder, and
`INV_FULL` comes out 3 sites wide. `build.py` places them in three abutted rows in the top cell `TEMPLATE_ROWS`
(10.08 x 10.08 um), with 8 TAP and 12 INV_FULL instances.

| Row | y (um) | Orientation | Offset (sites) | Cells |
| --- | --- | --- | --- | --- |
| 0 | 0 to 3.36 | R180 (flipped and mirrored in x) | 3 | TAP, 2 x INV_FULL, TAP, 2 x INV_FULL, TAP |
| 1 | 3.36 to 6.72 | R0, inverters alternate R0 and M90 | 2 | TAP, 4 x INV_FULL, TAP |
| 2 | 6.72 to 10.08 | M0 (flipped) | 0 | TAP, 2 x INV_FULL, TAP, 2 x INV_FULL, TAP |

Rows 0 and 1 share the VSS rail at y = 3.36 um, and rows 1 and 2 share the VDD rail at y = 6.72 um. The
offsets were chosen so that the layout contains the abutment cases from the design review:

- Gate lines straight across the VSS rail at x = 7.03 um, with 0.18 um between the poly end caps (Gat.b 0.18).
- Gate lines straight across the VDD rail at x = 5.32 um, with 0.24 um between the end caps.
- The TAPs of rows 1 and 2 diagonal across the VDD rail, meeting at the corner (0.96, 6.72).
- A flipped TAP partly over a TAP, and a flipped TAP over an NMOS gate, across the VSS rail.
- An inverter abutting its own mirror image in row 1.

## Run

The case runs as `make template-rows`, which calls `$PYTHON_EXE tests/cases/template_rows/build.py`. The script
runs `thresh model`, the CP-SAT solver and `thresh draw`, assembles `build/template_rows/template_rows.gds`, and
then runs the kit deck:

```
$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/template_rows/template_rows.gds \
    --topcell=TEMPLATE_ROWS --run_dir=build/template_rows/drc --no_density --mp=8
```

Every rule category of the merged results database (`*_full.lyrdb`) is counted, and the counts are written to
`build/template_rows/report.txt`. The case passes only with zero markers. No rule is excused, and a missing or
unreadable database, a database without rule categories, or a deck log that reports a lost table fails the
case. `make template-rows` took 18 s on 8 cores.

## Results

The deck checked 862 rule categories and reported no marker. The rules that the template is built on are
listed below, and every other category also has a count of 0.

| Rules | Markers |
| --- | --- |
| Gat.a, Gat.b, Gat.c, Gat.d | 0 |
| Act.a, Act.b | 0 |
| Cnt.a, Cnt.b, Cnt.c, Cnt.d, Cnt.e, Cnt.f | 0 |
| M1.a, M1.b, M1.c1, M1.d | 0 |
| V1.a, V1.b, V1.c, V1.c1 | 0 |
| M2.a, M2.b | 0 |
| NW.b, NW.c, NW.d, NW.e | 0 |
| pSD.a, pSD.b, pSD.c, pSD.c1, pSD.d1, pSD.i, pSD.j | 0 |
| LU.a, LU.b | 0 |

## Not covered

The layout has no TAP pair whose pSD touches only at a corner. With the current cells every cell has pSD up to
its VDD edge, so this happens only where one row ends at the x where the row across the VDD rail begins, or
next to empty sites. A two-row layout of that case (an upright TAP at x = 0.96 um, a flipped TAP ending at
x = 0.96 um) gave 2 pSD.a and 4 pSD.b markers at (0.96, 3.36). Rows that end diagonally 0.96 um apart also fail
NW.b, because the NWell extends 0.24 um past each cell side and leaves 0.48 um where 0.62 um is needed.
