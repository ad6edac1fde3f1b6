import json
import os
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
THRESH = os.environ.get("THRESH", str(ROOT / "target/release/thresh"))
LIBRARY = tomllib.loads((ROOT / "cells/library.toml").read_text())
CORE = LIBRARY["core"]
EVERY = CORE + ["FILL1"]


# LIBRARY AND REPORTS
def block(name):
    if name == "TAP":
        return '[[cell]]\nname = "TAP"\nkind = "tap"\n'
    if name == "FILL1":
        return '[[cell]]\nname = "FILL1"\nkind = "fill"\nsites = 1\n'
    return (f'[[cell]]\nname = "{name}"\nkind = "logic"\ninputs = ["A"]\noutput = "Y"\nset = "A"\n'
            'inverted = true\nnmos_width = 740\npmos_width = 1120\n')


def library(tmp_path, built=EVERY, core=CORE):
    head = "".join(f'{key} = {json.dumps(LIBRARY[key])}\n' for key in ("kit", "nmos", "pmos", "length"))
    if core is not None:
        head += f"core = {json.dumps(core)}\n"
    (tmp_path / "library.toml").write_text(head + "\n" + "\n".join(block(name) for name in built))


def report(tmp_path, cell, solver, width, bound=None, below=None, **fields):
    bound = width if bound is None else bound
    below = list(range(bound, width)) if below is None else below
    proof = "the placement bound" if not below else "infeasible at " + ", ".join(map(str, below)) + " sites"
    data = {"cell": cell, "solver": solver, "status": "optimal", "objective": 1, "width_sites": width, "seed": 1,
            "limit": 1, "values": {"width_sites": width}, "bound": bound, "infeasible_at": below, "proof": proof,
            "certificates": [{"width": w, "solver": solver, "cuts": [{"core": {"flip_A": 1}}]} for w in below]}
    if solver == "cpsat":
        data.update(workers=1, interleave_batch_size=1)
    data.update(fields)
    path = tmp_path / "build/solve" / f"{cell}.{solver}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({key: value for key, value in data.items() if value is not None}))
    return path


def both(tmp_path, cell, z3=3, cpsat=3):
    bound = min(z3, cpsat)
    report(tmp_path, cell, "z3", z3, bound=bound)
    report(tmp_path, cell, "cpsat", cpsat, bound=bound)


def undecided(tmp_path, cell, **fields):
    data = {"cell": cell, "solver": "z3", "status": "undecided", "undecided_at": 3, "bound": 3, "infeasible_at": [],
            "reason": "rlimit 1 reached", **fields}
    path = tmp_path / "build/solve" / f"{cell}.{data['solver']}.json"
    path.write_text(json.dumps({key: value for key, value in data.items() if value is not None}))


def agreeing(tmp_path, count, built=EVERY):
    library(tmp_path, built)
    for name in CORE[:count]:
        both(tmp_path, name)


def widths(tmp_path, *rows, pending=None, cells=()):
    if pending is None:
        pending = tmp_path / "pending"
        pending.write_text("".join(f"{row}  reason\n" for row in rows))
    return subprocess.run([THRESH, "widths", "--library", str(tmp_path / "library.toml"), "--out",
                           str(tmp_path / "build"), "--pending", str(pending), *cells],
                          cwd=ROOT, capture_output=True, text=True)


# AGREEMENT COUNT
def test_core_list_is_the_plan_without_fill1():
    assert len(CORE) == 12 and len(set(CORE)) == 12
    assert "FILL1" not in CORE


def test_ten_agreeing_pass_without_the_row(tmp_path):
    agreeing(tmp_path, 10)
    run = widths(tmp_path)
    assert run.returncode == 0, run.stderr
    assert "10 of 12 core cells agree" in run.stdout
    assert f"miss: {CORE[10]} no model (no z3 or cpsat report)" in run.stdout
    assert f"miss: {CORE[11]} no model" in run.stdout
    assert "not core: FILL1 no model" in run.stdout


def test_ten_agreeing_fail_with_the_row(tmp_path):
    agreeing(tmp_path, 10)
    run = widths(tmp_path, "plan:model:widths")
    assert run.returncode == 1
    assert "row plan:model:widths" in run.stderr and "must go" in run.stderr


def test_nine_agreeing_fail_without_the_row(tmp_path):
    agreeing(tmp_path, 9)
    run = widths(tmp_path, "plan:model:widths_core", "plan:model:metal2_segments")
    assert run.returncode == 1
    assert "9 of 12 core cells agree, at least 10 must" in run.stderr


def test_nine_agreeing_pass_with_the_row(tmp_path):
    agreeing(tmp_path, 9)
    run = widths(tmp_path, "plan:model:widths")
    assert run.returncode == 0, run.stderr
    assert "9 of 12 core cells agree" in run.stdout
    assert "open in" in run.stdout


@pytest.mark.parametrize("z3, cpsat", [(3, 4), (4, 3)])
def test_two_widths_are_a_miss_in_both_orders(tmp_path, z3, cpsat):
    agreeing(tmp_path, 9)
    both(tmp_path, CORE[9], z3, cpsat)
    run = widths(tmp_path)
    assert run.returncode == 1
    assert f"miss: {CORE[9]} two widths, z3 {z3} and cpsat {cpsat} sites" in run.stdout
    assert "9 of 12 core cells agree" in run.stdout


@pytest.mark.parametrize("z3, cpsat", [(1, 2), (2, 1)])
def test_two_widths_outside_the_core_fail_in_both_orders(tmp_path, z3, cpsat):
    agreeing(tmp_path, 10)
    both(tmp_path, "FILL1", z3, cpsat)
    run = widths(tmp_path)
    assert run.returncode == 1
    assert f"FILL1: z3 {z3} and cpsat {cpsat} sites" in run.stderr


def test_agreeing_cell_outside_the_core_is_shown_and_not_counted(tmp_path):
    agreeing(tmp_path, 9)
    both(tmp_path, "FILL1", 1, 1)
    run = widths(tmp_path)
    assert run.returncode == 1
    assert any(line.startswith("FILL1 ") for line in run.stdout.splitlines())
    assert "9 of 12 core cells agree" in run.stdout


def test_core_cell_not_built_is_a_miss(tmp_path):
    agreeing(tmp_path, 10, built=[name for name in EVERY if name != CORE[11]])
    run = widths(tmp_path)
    assert run.returncode == 0, run.stderr
    assert f"miss: {CORE[11]} not built yet" in run.stdout
    assert "10 of 12 core cells agree" in run.stdout


@pytest.mark.parametrize("solver, missing", [("z3", "cpsat"), ("cpsat", "z3")])
def test_cell_with_one_report_has_no_model(tmp_path, solver, missing):
    agreeing(tmp_path, 9)
    report(tmp_path, CORE[9], solver, 3)
    run = widths(tmp_path)
    assert run.returncode == 1
    assert f"miss: {CORE[9]} no model (no {missing} report)" in run.stdout


# A Z3 LIMIT FAILS THE BUILD
@pytest.mark.parametrize("solver", ["z3", "cpsat"])
def test_undecided_report_fails(tmp_path, solver):
    agreeing(tmp_path, 10)
    report(tmp_path, CORE[10], "cpsat" if solver == "z3" else "z3", 3)
    undecided(tmp_path, CORE[10], solver=solver)
    run = widths(tmp_path, "plan:model:widths")
    assert run.returncode == 1
    assert "status is 'undecided'" in run.stderr


@pytest.mark.parametrize("cell", [CORE[0], "TH99_X1"])
def test_a_z3_row_fails(tmp_path, cell):
    agreeing(tmp_path, 10)
    run = widths(tmp_path, f"plan:model:z3:{cell}")
    assert run.returncode == 1
    assert f"plan:model:z3:{cell} stands" in run.stderr


def test_undecided_cpsat_report_fails(tmp_path):
    agreeing(tmp_path, 10)
    report(tmp_path, CORE[0], "cpsat", 3, status="undecided")
    run = widths(tmp_path)
    assert run.returncode == 1
    assert "status is 'undecided'" in run.stderr


# REPORTS
@pytest.mark.parametrize("key", ["workers", "interleave_batch_size"])
@pytest.mark.parametrize("value", [None, 0, 1.5, "2"])
def test_cpsat_report_without_its_pinned_search_fails(tmp_path, key, value):
    agreeing(tmp_path, 10)
    report(tmp_path, CORE[0], "cpsat", 3, **{key: value})
    run = widths(tmp_path)
    assert run.returncode == 1
    assert f"{key} must be a positive integer" in run.stderr


@pytest.mark.parametrize("solver", ["z3", "cpsat"])
def test_garbled_report_fails(tmp_path, solver):
    agreeing(tmp_path, 10)
    (tmp_path / f"build/solve/{CORE[0]}.{solver}.json").write_text(f'{{"cell": "{CORE[0]}", "width')
    run = widths(tmp_path)
    assert run.returncode == 1
    assert f"{CORE[0]}.{solver}.json" in run.stderr


def test_width_proven_by_narrower_widths_agrees(tmp_path):
    agreeing(tmp_path, 10)
    report(tmp_path, CORE[0], "z3", 5, bound=3, status="feasible")
    report(tmp_path, CORE[0], "cpsat", 5, bound=3)
    run = widths(tmp_path)
    assert run.returncode == 0, run.stderr
    assert "infeasible at 3, 4 sites" in run.stdout


@pytest.mark.parametrize("below", [[3], [4], [], [3, 4, 5]])
def test_width_above_the_bound_needs_every_narrower_width_proven(tmp_path, below):
    agreeing(tmp_path, 10)
    report(tmp_path, CORE[0], "z3", 5, bound=3, below=below)
    run = widths(tmp_path)
    assert run.returncode == 1
    assert "each narrower width proven infeasible or listed unproven once" in run.stderr


# WIDTHS LEFT UNPROVEN BY MAKE STARTS
def unproven(tmp_path, solver, at=(4,)):
    agreeing(tmp_path, 10)
    report(tmp_path, CORE[0], "z3", 5, bound=3, below=[3, 4])
    report(tmp_path, CORE[0], "cpsat", 5, bound=3, below=[3, 4])
    below = [w for w in (3, 4) if w not in at]
    report(tmp_path, CORE[0], solver, 5, bound=3, below=below, undecided_at=list(at),
           proof="unproven at " + ", ".join(map(str, at)) + " sites, routed by the start")


def pending(tmp_path, *lines):
    path = tmp_path / "pending"
    path.write_text("".join(line + "\n" for line in lines))
    return path


@pytest.mark.parametrize("solver", ["z3", "cpsat"])
def test_an_unproven_width_needs_its_row(tmp_path, solver):
    unproven(tmp_path, solver)
    run = widths(tmp_path, "plan:model:widths")
    assert run.returncode == 1
    assert f"{CORE[0]}: unproven at [4] sites, and" in run.stderr and f"plan:model:unproven:{CORE[0]}" in run.stderr


@pytest.mark.parametrize("solver", ["z3", "cpsat"])
def test_an_unproven_width_with_its_row_is_a_miss(tmp_path, solver):
    unproven(tmp_path, solver)
    rows = pending(tmp_path, "plan:model:widths  9 agree", f"plan:model:unproven:{CORE[0]}  4 sites undecided")
    run = widths(tmp_path, pending=rows)
    assert run.returncode == 0, run.stderr
    assert f"miss: {CORE[0]} unproven at 4 sites" in run.stdout
    assert "9 of 12 core cells agree" in run.stdout


def test_a_row_that_does_not_name_the_unproven_width_fails(tmp_path):
    unproven(tmp_path, "cpsat", at=(3, 4))
    rows = pending(tmp_path, "plan:model:widths  9 agree", f"plan:model:unproven:{CORE[0]}  3 sites undecided")
    run = widths(tmp_path, pending=rows)
    assert run.returncode == 1
    assert f"plan:model:unproven:{CORE[0]} does not name 4 sites" in run.stderr


@pytest.mark.parametrize("reason", ["make starts reached 300 master solves, see review V4",
                                    "undecided at 14 sites", "4sites undecided"])
def test_a_row_with_the_width_only_in_other_words_fails(tmp_path, reason):
    unproven(tmp_path, "z3")
    rows = pending(tmp_path, "plan:model:widths  9 agree", f"plan:model:unproven:{CORE[0]}  {reason}")
    run = widths(tmp_path, pending=rows)
    assert run.returncode == 1
    assert f"plan:model:unproven:{CORE[0]} does not name 4 sites" in run.stderr


@pytest.mark.parametrize("reason", ["undecided at 3 and 4 sites", "undecided at 3, 4 sites.", "4 sites (3 too)"])
def test_a_row_naming_each_width_passes(tmp_path, reason):
    unproven(tmp_path, "cpsat", at=(3, 4))
    rows = pending(tmp_path, "plan:model:widths  9 agree", f"plan:model:unproven:{CORE[0]}  {reason}")
    run = widths(tmp_path, pending=rows)
    assert (run.returncode == 0) == (reason != "4 sites (3 too)"), run.stderr


def test_an_unproven_row_without_an_unproven_width_fails(tmp_path):
    agreeing(tmp_path, 10)
    rows = pending(tmp_path, f"plan:model:unproven:{CORE[0]}  4 sites undecided")
    run = widths(tmp_path, pending=rows)
    assert run.returncode == 1
    assert f"the row plan:model:unproven:{CORE[0]} stands, but no width of {CORE[0]} is unproven" in run.stderr


@pytest.mark.parametrize("below, at", [([3, 4], [4]), ([3], [3, 4]), ([3], [4, 5])])
def test_a_width_both_certified_and_unproven_or_past_the_width_fails(tmp_path, below, at):
    agreeing(tmp_path, 10)
    report(tmp_path, CORE[0], "z3", 5, bound=3, below=below, undecided_at=at)
    run = widths(tmp_path, "plan:model:widths", f"plan:model:unproven:{CORE[0]}")
    assert run.returncode == 1
    assert "listed unproven once" in run.stderr


def test_width_below_the_bound_fails(tmp_path):
    agreeing(tmp_path, 10)
    report(tmp_path, CORE[0], "cpsat", 3, bound=4, below=[])
    run = widths(tmp_path)
    assert run.returncode == 1
    assert "below the placement bound" in run.stderr


@pytest.mark.parametrize("z3, cpsat", [(3, 4), (4, 3)])
def test_unequal_bounds_fail_in_both_orders(tmp_path, z3, cpsat):
    agreeing(tmp_path, 10)
    report(tmp_path, CORE[0], "z3", 4, bound=z3)
    report(tmp_path, CORE[0], "cpsat", 4, bound=cpsat)
    run = widths(tmp_path)
    assert run.returncode == 1
    assert f"z3 {z3} and cpsat {cpsat} sites" in run.stderr


def test_report_without_a_proof_fails(tmp_path):
    agreeing(tmp_path, 10)
    report(tmp_path, CORE[0], "cpsat", 3, proof=None)
    run = widths(tmp_path)
    assert run.returncode == 1
    assert "no proof" in run.stderr


# INPUTS
def test_missing_pending_list_fails(tmp_path):
    agreeing(tmp_path, 10)
    run = widths(tmp_path, pending=tmp_path / "nothing")
    assert run.returncode == 1
    assert "nothing" in run.stderr


def test_library_without_a_core_list_fails(tmp_path):
    agreeing(tmp_path, 10)
    library(tmp_path, core=None)
    run = widths(tmp_path)
    assert run.returncode == 1
    assert "no list of core cells" in run.stderr


def test_core_cell_listed_twice_fails(tmp_path):
    agreeing(tmp_path, 10)
    library(tmp_path, core=CORE + [CORE[3]])
    run = widths(tmp_path)
    assert run.returncode == 1
    assert f"core cell '{CORE[3]}' is listed twice" in run.stderr


def test_cells_on_the_command_line_are_refused(tmp_path):
    agreeing(tmp_path, 10)
    run = widths(tmp_path, cells=[CORE[0]])
    assert run.returncode == 1
    assert "takes no cells" in run.stderr


# Misses of built cells count whether or not the row stands (design review W5).
@pytest.mark.parametrize("broken, passes", [(2, True), (3, False)])
def test_built_cells_with_two_widths_fail_beside_the_row(tmp_path, broken, passes):
    agreeing(tmp_path, 5)
    for name in CORE[5:5 + broken]:
        both(tmp_path, name, 3, 4)
    run = widths(tmp_path, "plan:model:widths")
    assert (run.returncode == 0) == passes, run.stderr
    if not passes:
        assert "3 core cells have two widths, at most 2 may" in run.stderr


# Z3 CHECKING CP-SAT'S SOLUTION
def checked(tmp_path, cell="INV_X1"):
    agreeing(tmp_path, 10)
    report(tmp_path, cell, "z3", 3, witness="checked")


def test_a_checked_witness_needs_its_row(tmp_path):
    checked(tmp_path)
    run = widths(tmp_path)
    assert run.returncode == 1
    assert "has no row plan:model:z3_search:INV_X1" in run.stderr


def test_a_checked_witness_passes_with_its_row(tmp_path):
    checked(tmp_path)
    run = widths(tmp_path, "plan:model:z3_search:INV_X1")
    assert run.returncode == 0, run.stderr


def test_a_row_without_a_checked_witness_fails(tmp_path):
    agreeing(tmp_path, 10)
    run = widths(tmp_path, "plan:model:z3_search:INV_X1")
    assert run.returncode == 1
    assert "z3 routed INV_X1 by its own search" in run.stderr


def test_a_cpsat_report_on_a_witness_fails(tmp_path):
    agreeing(tmp_path, 10)
    report(tmp_path, "INV_X1", "cpsat", 3, witness="checked")
    run = widths(tmp_path, "plan:model:z3_search:INV_X1")
    assert run.returncode == 1
    assert "CP-SAT's width rests on another solver's solution" in run.stderr


@pytest.mark.parametrize("certificates, message", [(None, "no certificates"), ([], "certificates of [] sites"),
                                                   ([{"width": 3}], "without its width or its cuts")])
def test_a_narrower_width_needs_its_certificate(tmp_path, certificates, message):
    agreeing(tmp_path, 10)
    report(tmp_path, "INV_X1", "z3", 4, bound=3, certificates=certificates)
    run = widths(tmp_path, "plan:model:widths")
    assert run.returncode == 1
    assert message in run.stderr


@pytest.mark.parametrize("at, message", [("4", "the unproven widths are not a list"), ([4.5], "is not an integer")])
def test_a_garbled_unproven_list_fails(tmp_path, at, message):
    agreeing(tmp_path, 10)
    report(tmp_path, CORE[0], "z3", 5, bound=3, below=[3], undecided_at=at)
    run = widths(tmp_path, "plan:model:widths", f"plan:model:unproven:{CORE[0]}")
    assert run.returncode == 1
    assert message in run.stderr
