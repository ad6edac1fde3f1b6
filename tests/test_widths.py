import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
THRESH = os.environ.get("THRESH", str(ROOT / "target/release/thresh"))


def solution(path, solver, width, status="optimal", bound=None, below=None):
    bound = width if bound is None else bound
    below = list(range(bound, width)) if below is None else below
    proof = "the placement bound" if not below else "infeasible at " + ", ".join(map(str, below)) + " sites"
    path.write_text(json.dumps({"cell": "INV_X1", "solver": solver, "status": status, "objective": 1,
                                "width_sites": width, "seed": 1, "limit": 1, "values": {"width_sites": width},
                                "bound": bound, "infeasible_at": below, "proof": proof}))


def rerun(tmp_path, *options):
    return subprocess.run([THRESH, "widths", "--out", str(tmp_path / "build"), *options, "INV_X1"], cwd=ROOT,
                          capture_output=True, text=True)


def widths(tmp_path, z3, cpsat, allowed=0):
    out = tmp_path / "build"
    (out / "solve").mkdir(parents=True, exist_ok=True)
    bound = min(w for w in (z3, cpsat) if w is not None) if (z3, cpsat) != (None, None) else None
    if z3 is not None:
        solution(out / "solve/INV_X1.z3.json", "z3", z3, bound=bound)
    if cpsat is not None:
        solution(out / "solve/INV_X1.cpsat.json", "cpsat", cpsat, bound=bound)
    return subprocess.run([THRESH, "widths", "--out", str(out), "--allowed", str(allowed), "INV_X1"],
                          cwd=ROOT, capture_output=True, text=True)


def test_equal_widths_pass(tmp_path):
    run = widths(tmp_path, 3, 3)
    assert run.returncode == 0, run.stderr
    assert "disagree" not in run.stdout


@pytest.mark.parametrize("z3, cpsat", [(3, 4), (4, 3)])
def test_unequal_widths_fail_in_both_orders(tmp_path, z3, cpsat):
    run = widths(tmp_path, z3, cpsat)
    assert run.returncode == 1
    assert f"z3 {z3} sites, cpsat {cpsat} sites" in run.stdout


def test_disagreement_within_the_allowance_passes(tmp_path):
    run = widths(tmp_path, 3, 4, allowed=1)
    assert run.returncode == 0
    assert "disagree: INV_X1" in run.stdout


@pytest.mark.parametrize("missing", ["z3", "cpsat"])
def test_missing_solution_fails(tmp_path, missing):
    run = widths(tmp_path, None if missing == "z3" else 3, None if missing == "cpsat" else 3)
    assert run.returncode == 1
    assert f"INV_X1.{missing}.json" in run.stderr


def test_garbled_or_unproved_solution_fails(tmp_path):
    widths(tmp_path, 3, 3)
    (tmp_path / "build/solve/INV_X1.z3.json").write_text('{"cell": "INV_X1", "width')
    run = rerun(tmp_path)
    assert run.returncode == 1
    solution(tmp_path / "build/solve/INV_X1.z3.json", "z3", 3, status="infeasible")
    run = rerun(tmp_path)
    assert run.returncode == 1
    assert "status is 'infeasible'" in run.stderr


def test_width_proven_by_narrower_widths_passes(tmp_path):
    widths(tmp_path, 3, 3)
    solution(tmp_path / "build/solve/INV_X1.z3.json", "z3", 5, status="feasible", bound=3)
    solution(tmp_path / "build/solve/INV_X1.cpsat.json", "cpsat", 5, bound=3)
    run = rerun(tmp_path)
    assert run.returncode == 0, run.stderr
    assert "infeasible at 3, 4 sites" in run.stdout


@pytest.mark.parametrize("below", [[3], [4], [], [3, 4, 5]])
def test_width_above_the_bound_needs_every_narrower_width_proven(tmp_path, below):
    widths(tmp_path, 3, 3)
    solution(tmp_path / "build/solve/INV_X1.z3.json", "z3", 5, bound=3, below=below)
    run = rerun(tmp_path)
    assert run.returncode == 1
    assert "each narrower width proven infeasible" in run.stderr


def test_width_below_the_bound_fails(tmp_path):
    widths(tmp_path, 3, 3)
    solution(tmp_path / "build/solve/INV_X1.cpsat.json", "cpsat", 3, bound=4, below=[])
    assert "below the placement bound" in rerun(tmp_path).stderr


@pytest.mark.parametrize("z3, cpsat", [(3, 4), (4, 3)])
def test_unequal_bounds_fail_in_both_orders(tmp_path, z3, cpsat):
    widths(tmp_path, 4, 4)
    solution(tmp_path / "build/solve/INV_X1.z3.json", "z3", 4, bound=z3, below=list(range(z3, 4)))
    solution(tmp_path / "build/solve/INV_X1.cpsat.json", "cpsat", 4, bound=cpsat, below=list(range(cpsat, 4)))
    run = rerun(tmp_path)
    assert run.returncode == 1
    assert f"z3 {z3} and cpsat {cpsat} sites" in run.stderr


def test_report_without_a_proof_fails(tmp_path):
    widths(tmp_path, 3, 3)
    path = tmp_path / "build/solve/INV_X1.cpsat.json"
    data = json.loads(path.read_text())
    del data["proof"]
    path.write_text(json.dumps(data))
    assert "no proof" in rerun(tmp_path).stderr


# UNDECIDED BY Z3
def undecided(path, **fields):
    path.write_text(json.dumps({"cell": "INV_X1", "solver": "z3", "status": "undecided", "undecided_at": 3,
                                "bound": 3, "infeasible_at": [], "reason": "rlimit 1 reached", **fields}))


def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("".join(f"{row}  reason\n" for row in rows))
    return str(path)


def test_undecided_with_its_row_is_open(tmp_path):
    widths(tmp_path, 3, 3)
    undecided(tmp_path / "build/solve/INV_X1.z3.json")
    run = rerun(tmp_path, "--pending", pending(tmp_path, "plan:model:z3:INV_X1"))
    assert run.returncode == 0, run.stderr
    assert "undecided at 3 sites (open)" in run.stdout


def test_undecided_without_its_row_fails(tmp_path):
    widths(tmp_path, 3, 3)
    undecided(tmp_path / "build/solve/INV_X1.z3.json")
    run = rerun(tmp_path, "--pending", pending(tmp_path, "plan:model:z3:INV_X2", "plan:model:widths"))
    assert run.returncode == 1
    assert "no row plan:model:z3:INV_X1" in run.stderr


def test_row_of_a_decided_cell_fails(tmp_path):
    widths(tmp_path, 3, 3)
    run = rerun(tmp_path, "--pending", pending(tmp_path, "plan:model:z3:INV_X1"))
    assert run.returncode == 1
    assert "must go" in run.stderr


def test_undecided_cpsat_or_garbled_undecided_fails(tmp_path):
    widths(tmp_path, 3, 3)
    rows = pending(tmp_path, "plan:model:z3:INV_X1")
    undecided(tmp_path / "build/solve/INV_X1.z3.json", undecided_at=None)
    run = rerun(tmp_path, "--pending", rows)
    assert run.returncode == 1
    assert "names no width" in run.stderr
    solution(tmp_path / "build/solve/INV_X1.z3.json", "z3", 3)
    undecided(tmp_path / "build/solve/INV_X1.cpsat.json", solver="cpsat")
    run = rerun(tmp_path, "--pending", pending(tmp_path))
    assert run.returncode == 1
    assert "status is 'undecided'" in run.stderr


def test_missing_pending_list_fails(tmp_path):
    widths(tmp_path, 3, 3)
    run = rerun(tmp_path, "--pending", str(tmp_path / "nothing"))
    assert run.returncode == 1
    assert "nothing" in run.stderr
