import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
THRESH = os.environ.get("THRESH", str(ROOT / "target/release/thresh"))


def solution(path, solver, width, status="optimal"):
    path.write_text(json.dumps({"cell": "INV_X1", "solver": solver, "status": status, "objective": 1,
                                "width_sites": width, "seed": 1, "limit": 1, "values": {"width_sites": width}}))


def widths(tmp_path, z3, cpsat, allowed=0):
    out = tmp_path / "build"
    (out / "solve").mkdir(parents=True, exist_ok=True)
    if z3 is not None:
        solution(out / "solve/INV_X1.z3.json", "z3", z3)
    if cpsat is not None:
        solution(out / "solve/INV_X1.cpsat.json", "cpsat", cpsat)
    return subprocess.run([THRESH, "widths", "--out", str(out), "--allowed", str(allowed)],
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
    run = subprocess.run([THRESH, "widths", "--out", str(tmp_path / "build")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    solution(tmp_path / "build/solve/INV_X1.z3.json", "z3", 3, status="feasible")
    run = subprocess.run([THRESH, "widths", "--out", str(tmp_path / "build")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "not optimal" in run.stderr
