# Sizing of TH22_X1 and TH22N_X1

We size the state-holding gates so that their DATA and NULL delays lie within 10 % of each other at ss, at the
load each gate drives. TH22_X1 drives four INV_X1 inputs. TH22N_X1 drives the Ko load of the FIFO, eight Ki pins
of TH22R_X1 plus wire, which we take as eight B pins of TH22_X1 plus 10 fF until TH22R_X1 exists.

## Method

The generator draws every device of a row at one width (design review T1), so a candidate is a pair of row
widths. No device of an X1 gate is narrower than INV_X1's (0.74 / 1.12 um), which keeps the output stage at
least as strong as INV_X1 and the completion gates' drive equal (design review T2). The N width runs to the
0.77 um window, the P width to the 1.40 um window.

`make sizing CELL=...` (`char/sizing.py`) simulates each pair on the schematic written by `thresh netlist`, at
ss, driven at INV_X1's FO4 slews from the Liberty committed at the time of the study (93.8 ps rise, 78.4 ps fall) and loaded by real
instances of the stated load, other inputs low. The DATA delay is the slower of the two inputs rising with the
other input high, the NULL delay the slower of the two falling with the other low. We take the least total
device width whose slower delay is within 1.10 of the faster, the first pair listed on a tie. We solved the
layout only for the chosen pairs and for TH22N_X1 at 0.74 / 1.12 um (the scaling study's TH22N), so the claim that no other pair gives fewer sites rests on wider devices
never narrowing a cell, not on a solve of every pair.

The balance is then judged on the extracted cell. `make sizing-check` in CI reads the Liberty of the build at ss
at the stated load and fails above 1.10 (design review T5).

## Results

Schematic sweep of TH22_X1 (`make sizing CELL=TH22_X1`, this issue's final library), delays in ps:

| N (nm) | P (nm) | Total width (um) | DATA | NULL | Slower / faster |
| --- | --- | --- | --- | --- | --- |
| 740 | 1120 | 11.16 | 236.3 | 255.4 | 1.081 |
| 740 | 1260 | 12.00 | 238.9 | 249.4 | 1.044 |
| 740 | 1400 | 12.84 | 242.8 | 244.9 | 1.008 |
| 770 | 1120 | 11.34 | 233.1 | 255.6 | 1.097 |
| 770 | 1400 | 13.02 | 238.8 | 244.4 | 1.024 |

Schematic sweep of TH22N_X1 (`make sizing CELL=TH22N_X1`):

| N (nm) | P (nm) | Total width (um) | DATA | NULL | Slower / faster |
| --- | --- | --- | --- | --- | --- |
| 740 | 1120 | 13.02 | 437.6 | 489.0 | 1.118 |
| 740 | 1190 | 13.51 | 441.1 | 473.8 | 1.074 |
| 740 | 1330 | 14.49 | 448.7 | 448.8 | 1.000 |
| 770 | 1190 | 13.72 | 429.8 | 475.0 | 1.105 |
| 770 | 1400 | 15.19 | 440.6 | 439.1 | 1.003 |

The sweep prints ten pairs a cell; the tables keep the chosen pair and its neighbours. TH22_X1 keeps the plan's
start widths, 0.74 / 1.12 um. TH22N_X1 needs a wider P row, 0.74 / 1.19 um, because its NULL edge charges the
larger load through the output PMOS.

Extracted cells at the stated load, from the Liberty of the build of 25 December 2026 on its 8 x 9 grid
(`make sizing-check`):

| Cell | Load (fF) | DATA (ps) | NULL (ps) | Slower / faster | Sites | Bound |
| --- | --- | --- | --- | --- | --- | --- |
| TH22_X1 | 11.73 | 232.5 | 249.9 | 1.075 | 8 | 8 |
| TH22N_X1 | 52.32 | 448.0 | 481.2 | 1.074 | 10 | 10 |

The schematic and the extracted cell agree within 2.2 % on both gates, though the sweep drove them at the older
FO4 slews and the check at those of this Liberty (86.8 ps rise, 70.3 ps fall). At tt the TH22N_X1 balance is
1.11 (datasheet), which the goal at ss does not bound.

## Hold path

The hold networks of these gates are gated by the inputs as well as by the fed-back output, so a firing input
turns its own hold path off once it completes, and every arc ends at its rail by construction. The sizing check
therefore also bounds how hard the input fights the hold path on the way (design review T4). With the hold
devices gated by a node held at the level of the state being left, a DC sweep of each firing input must flip Z
below 0.7 VDD for a rising input and above 0.3 VDD for a falling one, at tt and ss. Both gates trip between
0.498 and 0.511 VDD on every input at both corners. As a second opinion the same circuit is run as a 1 us
transient ramp of TH22_X1's A at tt, whose trip (0.510 VDD) must lie within 5 % of the DC sweep's (0.508 VDD).
