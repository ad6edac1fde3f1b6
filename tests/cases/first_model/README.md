The first model's CP-SAT solutions of INV_X1 (3 sites), TH22_X1 (10 sites) and TH22N_X1 (11 sites), generated
at commit 23fcbbb by `thresh model CELL` and `solve/solve_cell.py build/model CELL cpsat`. Their LEF is the LEF
committed at that commit. The second model loads them as fixed values (design review U4).
