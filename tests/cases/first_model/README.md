The first model's CP-SAT solutions of INV_X1 (3 sites), TH22_X1 (10 sites) and TH22N_X1 (11 sites), generated
at commit 23fcbbb by `thresh model CELL` and `solve/solve_cell.py build/model CELL cpsat`. Their LEF is the LEF
committed at that commit. The second model loads them as fixed values (design review U4).
TH22R (16 sites, from tests/cases/scaling/library.toml) was generated at the same commit by
`thresh model --library tests/cases/scaling/library.toml --out OUT TH22R` and
`solve/run_solver.py OUT/model/TH22R.pbtxt --width 16 --seed 1 --feasible`, at 16 sites because at 15 sites
CP-SAT found no solution within that runner's limit of 2000000 conflicts (25 minutes). `solve/admits.py` holds its
placement in the built model (design review Y4).
