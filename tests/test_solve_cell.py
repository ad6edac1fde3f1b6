import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DRIVER = ROOT / "solve" / "solve_cell.py"
CASES = ROOT / "tests" / "cases" / "solver"

sys.path.insert(0, str(ROOT / "solve"))
from run_solver import load_report  # noqa: E402


# Cases of tests/cases/solver. sweep: the placement model's least width is 3, the full model is infeasible
# at 3 and feasible at 4, and its objective (10 a site plus the wire, at least 6 - width) is 42 at 4 sites.
# slow: the split problem behind a bound of 2 sites, whose drawing solve needs some search for the optimum.
def solve(tmp_path, cell, solver, *options):
    command = [sys.executable, str(DRIVER), str(CASES), cell, solver, "--out", str(tmp_path), *map(str, options)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def steps(report):
    return [(entry["step"], entry["width"], entry["status"]) for entry in report["solves"]]


def check_times(report):
    assert report["wall_seconds"] >= 0 and report["core_seconds"] >= 0
    for entry in report["solves"]:
        assert entry["wall_seconds"] >= 0 and entry["core_seconds"] >= 0
    assert sum(entry["wall_seconds"] for entry in report["solves"]) <= report["wall_seconds"] + 0.01


# SWEEP FROM THE BOUND
def test_cpsat_proves_the_width_then_draws_the_optimum(tmp_path):
    result = solve(tmp_path, "sweep", "cpsat", "--draw-dettime", 30)
    assert result.returncode == 0, result.stderr
    assert "infeasible at 3 sites" in result.stdout
    report = load_report(tmp_path / "sweep.cpsat.json")
    assert (report["status"], report["width_sites"]) == ("optimal", 4)
    assert (report["bound"], report["infeasible_at"]) == (3, [3])
    assert report["proof"] == "infeasible at 3 sites"
    assert (report["objective"], report["values"]) == (42, {"r": 1, "width_sites": 4, "wire": 2})
    assert (report["workers"], report["interleave_batch_size"]) == (1, 12)
    assert (report["limit"], report["draw_limit"], report["limit_kind"]) == (60.0, 30.0, "deterministic_time")
    assert steps(report) == [("bound", None, "optimal"), ("width", 3, "infeasible"), ("width", 4, "feasible"),
                             ("draw", 4, "optimal")]
    assert [entry["limit"] for entry in report["solves"]] == [60.0, 60.0, 60.0, 30.0]
    check_times(report)


def test_z3_proves_the_bound_and_the_width_by_satisfiability(tmp_path):
    result = solve(tmp_path, "sweep", "z3")
    assert result.returncode == 0, result.stderr
    report = load_report(tmp_path / "sweep.z3.json")
    assert (report["status"], report["width_sites"]) == ("feasible", 4)
    assert (report["bound"], report["infeasible_at"]) == (3, [3])
    assert report["workers"] == 1 and "interleave_batch_size" not in report
    assert "objective" not in report and "draw_limit" not in report
    assert steps(report) == [("bound", 1, "infeasible"), ("bound", 2, "infeasible"), ("bound", 3, "feasible"),
                             ("width", 3, "infeasible"), ("width", 4, "feasible")]
    check_times(report)


def test_both_solvers_agree_on_the_bound_and_width(tmp_path):
    for solver in ("cpsat", "z3"):
        assert solve(tmp_path, "sweep", solver).returncode == 0
    cpsat, z3 = (load_report(tmp_path / f"sweep.{solver}.json") for solver in ("cpsat", "z3"))
    assert (cpsat["bound"], cpsat["width_sites"]) == (z3["bound"], z3["width_sites"]) == (3, 4)


def test_trace_has_every_solve(tmp_path):
    trace = tmp_path / "trace" / "sweep.jsonl"
    result = solve(tmp_path, "sweep", "cpsat", "--trace", trace)
    assert result.returncode == 0, result.stderr
    lines = [json.loads(line) for line in trace.read_text().splitlines()]
    report = load_report(tmp_path / "sweep.cpsat.json")
    assert [{k: v for k, v in line.items() if k not in ("cell", "solver")} for line in lines] == report["solves"]


def test_widths_tried_are_counted(tmp_path):
    result = solve(tmp_path, "sweep", "cpsat", "--widths", 1)
    assert result.returncode == 1
    assert "infeasible at every width from 3 to 3 sites" in result.stderr
    assert not list(tmp_path.glob("*.json"))


# AT A GIVEN WIDTH
@pytest.mark.parametrize("solver, status", [("cpsat", "optimal"), ("z3", "feasible")])
def test_given_width_is_solved_without_bound_or_sweep(tmp_path, solver, status):
    result = solve(tmp_path, "sweep", solver, "--width", 4)
    assert result.returncode == 0, result.stderr
    assert "as given, not proven" in result.stdout
    report = load_report(tmp_path / f"sweep.{solver}.json")
    assert (report["status"], report["width_sites"], report["width_given"]) == (status, 4, 4)
    assert "bound" not in report and "infeasible_at" not in report
    expected = [("width", 4, "feasible")]
    if solver == "cpsat":
        expected += [("draw", 4, "optimal")]
    assert steps(report) == expected
    if solver == "cpsat":
        assert report["objective"] == 42


def test_given_width_above_the_least_is_drawn_there(tmp_path):
    result = solve(tmp_path, "sweep", "cpsat", "--width", 6)
    assert result.returncode == 0, result.stderr
    report = load_report(tmp_path / "sweep.cpsat.json")
    assert (report["width_sites"], report["objective"]) == (6, 60)


@pytest.mark.parametrize("solver", ["cpsat", "z3"])
def test_infeasible_given_width_fails(tmp_path, solver):
    result = solve(tmp_path, "sweep", solver, "--width", 3)
    assert result.returncode == 1
    assert "infeasible at the given width of 3 sites" in result.stderr
    assert not list(tmp_path.glob("*.json"))


def test_given_width_needs_no_placement_model(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    (models / "sweep.pbtxt").write_text((CASES / "sweep.pbtxt").read_text())
    command = [sys.executable, str(DRIVER), str(models), "sweep", "cpsat", "--out", str(tmp_path), "--width", "4"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr


def test_given_width_of_zero_is_refused(tmp_path):
    result = solve(tmp_path, "sweep", "cpsat", "--width", 0)
    assert result.returncode == 2
    assert "--width must be at least 1 site" in result.stderr


# THE DRAWING SOLVE
def test_drawing_solve_reaches_the_optimum_within_its_limit(tmp_path):
    result = solve(tmp_path, "slow", "cpsat")
    assert result.returncode == 0, result.stderr
    report = load_report(tmp_path / "slow.cpsat.json")
    assert (report["status"], report["width_sites"], report["objective"]) == ("optimal", 2, 207)


def test_drawing_solve_that_misses_the_optimum_fails(tmp_path):
    # The feasible check at 2 sites ends well inside the default limit; the optimum needs about 3e-4.
    result = solve(tmp_path, "slow", "cpsat", "--draw-dettime", "1e-6")
    assert result.returncode == 1
    assert "feasible at 2 sites" in result.stdout
    assert "drawing solve at 2 sites: deterministic time limit 1e-06 reached" in result.stderr
    assert "must be optimal" in result.stderr
    assert not list(tmp_path.glob("*.json"))


def test_drawing_solve_limit_fails_even_with_undecided_report(tmp_path):
    result = solve(tmp_path, "slow", "cpsat", "--draw-dettime", "1e-6", "--undecided-report")
    assert result.returncode == 1
    assert not list(tmp_path.glob("*.json"))


def test_drawing_solve_limit_fails_at_a_given_width(tmp_path):
    result = solve(tmp_path, "slow", "cpsat", "--width", 2, "--draw-dettime", "1e-6")
    assert result.returncode == 1
    assert "drawing solve at 2 sites" in result.stderr


# LIMITS OF THE PROOFS
def test_cpsat_limit_at_a_width_fails(tmp_path):
    result = solve(tmp_path, "slow", "cpsat", "--dettime", "1e-9")
    assert result.returncode == 1
    assert "placement model" in result.stderr and "deterministic time limit" in result.stderr


def test_z3_limit_writes_the_undecided_report_when_asked(tmp_path):
    result = solve(tmp_path, "sweep", "z3", "--rlimit", 1, "--undecided-report")
    assert result.returncode == 0, result.stderr
    report = load_report(tmp_path / "sweep.z3.json")
    assert (report["status"], report["undecided_at"], report["bound"], report["workers"]) == ("undecided", 1, None, 1)
    assert "rlimit 1 reached" in report["reason"]


def test_z3_limit_fails_without_undecided_report(tmp_path):
    result = solve(tmp_path, "sweep", "z3", "--rlimit", 1)
    assert result.returncode == 1
    assert not list(tmp_path.glob("*.json"))


def test_conflict_option_is_gone(tmp_path):
    result = solve(tmp_path, "sweep", "cpsat", "--conflicts", 100)
    assert result.returncode == 2
