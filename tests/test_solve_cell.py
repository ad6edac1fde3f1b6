import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DRIVER = ROOT / "solve" / "solve_cell.py"
CASES = ROOT / "tests" / "cases" / "solver"

sys.path.insert(0, str(ROOT / "solve"))
from run_solver import DETTIME, load_report  # noqa: E402
from search import LIMITS  # noqa: E402

THRESH = ROOT / "target" / "release" / "thresh"


# Cases of tests/cases/solver. sweep: the placement model's least width is 3, the full model is infeasible
# at 3 and feasible at 4, and its objective (10 a site plus the wire, at least 6 - width) is 42 at 4 sites.
# It has no placement literals, so its master is the placement model and each width takes one master and one
# routing solve without assumptions. slow: the split problem behind a bound of 2 sites, whose drawing solve
# needs some search for the optimum.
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
    result = solve(tmp_path, "sweep", "cpsat", "--draw-dettime", 30, "--length-dettime", 20)
    assert result.returncode == 0, result.stderr
    assert "infeasible at 3 sites" in result.stdout
    report = load_report(tmp_path / "sweep.cpsat.json")
    assert (report["status"], report["width_sites"]) == ("optimal", 4)
    assert (report["bound"], report["infeasible_at"]) == (3, [3])
    assert report["proof"] == "infeasible at 3 sites"
    assert (report["objective"], report["values"]) == (42, {"r": 1, "width_sites": 4, "wire": 2})
    assert (report["workers"], report["interleave_batch_size"]) == (1, 12)
    assert (report["limit"], report["draw_limit"], report["limit_kind"]) == (DETTIME, 30.0, "deterministic_time")
    assert steps(report) == [("bound", None, "optimal"), ("master", 3, "feasible"), ("route", 3, "infeasible"),
                             ("master", 4, "feasible"), ("route", 4, "feasible"), ("count", 4, "optimal"),
                             ("draw", 4, "optimal")]
    master, routing = LIMITS["master_dettime"], LIMITS["routing_dettime"]
    assert [entry["limit"] for entry in report["solves"]] == [DETTIME, master, routing, master, routing, 30.0, 20.0]
    assert report["certificates"] == [{"width": 3, "solver": "cpsat", "cuts": [],
                                       "empty_core": report["certificates"][0]["empty_core"]}]
    assert report["loop_limits"] == LIMITS
    assert report["length_limit"] == 20.0
    assert report["draw"] == "optimal"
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
                             ("master", 3, "feasible"), ("route", 3, "infeasible"), ("master", 4, "feasible"),
                             ("route", 4, "feasible")]
    assert [c["width"] for c in report["certificates"]] == [3] and "witness" not in report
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
        expected += [("count", 4, "optimal"), ("draw", 4, "optimal")]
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


def test_drawing_solve_at_its_limit_keeps_the_best_solution(tmp_path):
    # The optimum needs about 3e-4; by 1e-4 the search has improved on the width proof's solution.
    result = solve(tmp_path, "slow", "cpsat", "--draw-dettime", "1e-4", "--length-dettime", "1e-4")
    assert result.returncode == 0, result.stderr
    assert "drawing solve best at its limit at 2 sites" in result.stdout
    report = load_report(tmp_path / "slow.cpsat.json")
    assert (report["status"], report["draw"], report["width_sites"]) == ("feasible", "best at its limit", 2)
    assert report["objective"] > 207
    assert [step for step, _, _ in steps(report)[-2:]] == ["count", "draw"]
    assert "best" in [status for _, _, status in steps(report)[-2:]]


def test_drawing_solve_without_a_solution_at_its_limit_fails(tmp_path):
    result = solve(tmp_path, "slow", "cpsat", "--draw-dettime", "1e-6")
    assert result.returncode == 1
    assert "feasible at 2 sites" in result.stdout
    assert "drawing solve at 2 sites: deterministic time limit 1e-06 reached" in result.stderr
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


def test_z3_limit_fails(tmp_path):
    result = solve(tmp_path, "sweep", "z3", "--rlimit", 1)
    assert result.returncode == 1
    assert "rlimit 1 reached" in result.stderr
    assert not list(tmp_path.glob("*.json"))


def test_undecided_report_is_gone(tmp_path):
    result = solve(tmp_path, "sweep", "z3", "--rlimit", 1, "--undecided-report")
    assert result.returncode == 2


# MODELS BY WIDTH
def test_thresh_writes_the_model_of_each_width(tmp_path):
    made = subprocess.run([str(THRESH), "model", "--out", str(tmp_path), "INV_X1"], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)
    assert made.returncode == 0, made.stderr
    command = [sys.executable, str(DRIVER), str(tmp_path / "model"), "INV_X1", "cpsat", "--out", str(tmp_path / "solve"),
               "--thresh", str(THRESH)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    report = load_report(tmp_path / "solve" / "INV_X1.cpsat.json")
    assert {entry["model"] for entry in report["solves"] if entry["step"] not in ("bound", "master")} == {"INV_X1.3.pbtxt"}
    assert {entry["model"] for entry in report["solves"] if entry["step"] == "master"} == {"INV_X1.master.pbtxt"}
    assert (tmp_path / "width" / "cpsat" / "model" / "INV_X1.3.pbtxt").is_file()


def test_a_failing_thresh_fails(tmp_path):
    result = solve(tmp_path, "sweep", "cpsat", "--thresh", ROOT / "solve" / "missing-thresh")
    assert result.returncode == 1
    assert "cannot run" in result.stderr


def test_a_drop_needs_thresh(tmp_path):
    result = solve(tmp_path, "sweep", "cpsat", "--drop", "cut")
    assert result.returncode == 1
    assert "only from models that thresh writes" in result.stderr


def test_conflict_option_is_gone(tmp_path):
    result = solve(tmp_path, "sweep", "cpsat", "--conflicts", 100)
    assert result.returncode == 2


# A START FROM AN EARLIER LAYOUT
def start(tmp_path, values, cell="sweep", width=4, solver="cpsat"):
    path = tmp_path / "start.json"
    path.write_text(json.dumps({"cell": cell, "solver": solver, "width_sites": width, "values": values}))
    return path


def test_a_start_that_holds_is_drawn_as_it_is(tmp_path):
    # The width is held by the solve itself, and every variable the start leaves out is held at zero.
    result = solve(tmp_path, "sweep", "cpsat", "--start", start(tmp_path, {"r": 1, "wire": 3, "width_sites": 4}))
    assert result.returncode == 0, result.stderr
    report = load_report(tmp_path / "sweep.cpsat.json")
    assert (report["width_sites"], report["infeasible_at"], report["draw"]) == (4, [3], "the start")
    assert report["values"] == {"r": 1, "wire": 3, "width_sites": 4}
    assert report["proof"] == "infeasible at 3 sites, routed by the start"
    assert steps(report) == [("bound", None, "optimal"), ("master", 3, "feasible"), ("route", 3, "infeasible"),
                             ("start", 4, "feasible")]


def test_a_start_unused_at_the_least_width_is_logged(tmp_path):
    result = solve(tmp_path, "sweep", "cpsat", "--start", start(tmp_path, {"r": 1, "wire": 3}, width=5))
    assert result.returncode == 0, result.stderr
    assert "the start at 5 sites is not used at 4 sites" in result.stdout


@pytest.mark.parametrize("values", [{"wire": 1 << 70}, {"r": 1, "wire": 3, "unknown": 1}])
def test_a_start_out_of_range_or_for_another_model(tmp_path, values):
    result = solve(tmp_path, "sweep", "cpsat", "--start", start(tmp_path, values))
    if "unknown" in values:
        assert result.returncode == 0, result.stderr
        assert "which the model lacks" in result.stdout
    else:
        assert result.returncode == 1
        assert "out of range" in result.stderr


def test_a_start_that_does_not_complete_falls_back_to_the_search(tmp_path):
    # wire + width >= 6, so a wire of 0 never completes at 4 sites
    result = solve(tmp_path, "sweep", "cpsat", "--start", start(tmp_path, {"wire": 0}))
    assert result.returncode == 0, result.stderr
    assert "the start's values do not hold at 4 sites" in result.stdout
    report = load_report(tmp_path / "sweep.cpsat.json")
    assert steps(report)[3:6] == [("start", 4, "error"), ("master", 4, "feasible"), ("route", 4, "feasible")]
    assert report["width_sites"] == 4


def test_a_start_below_the_width_proves_nothing(tmp_path):
    # Held values that fail at 3 sites never stand for the proof that 3 sites are infeasible.
    result = solve(tmp_path, "sweep", "cpsat", "--start", start(tmp_path, {"wire": 0}, width=3))
    assert result.returncode == 0, result.stderr
    report = load_report(tmp_path / "sweep.cpsat.json")
    assert steps(report)[1:4] == [("start", 3, "error"), ("master", 3, "feasible"), ("route", 3, "infeasible")]


@pytest.mark.parametrize("text, message", [("{", "garbled start"), ('{"cell": "other"}', "no start of sweep"),
                                           ('{"cell": "sweep", "solver": "cpsat", "width_sites": 4}',
                                            "integer values")])
def test_a_wrong_start_fails(tmp_path, text, message):
    path = tmp_path / "start.json"
    path.write_text(text)
    result = solve(tmp_path, "sweep", "cpsat", "--start", path)
    assert result.returncode == 1
    assert message in result.stderr


def test_z3_holds_its_own_start_with_every_value_asserted(tmp_path):
    result = solve(tmp_path, "sweep", "z3", "--start", start(tmp_path, {"r": 1, "wire": 2, "width_sites": 4},
                                                            solver="z3"))
    assert result.returncode == 0, result.stderr
    report = load_report(tmp_path / "sweep.z3.json")
    assert steps(report)[-1] == ("start", 4, "feasible")
    assert report["proof"] == "infeasible at 3 sites, routed by the start"


def test_z3_searches_where_its_start_breaks_the_model(tmp_path):
    result = solve(tmp_path, "sweep", "z3", "--start", start(tmp_path, {"r": 1, "wire": 1}, solver="z3"))
    assert result.returncode == 0, result.stderr
    assert "the start's values do not hold at 4 sites" in result.stdout
    report = load_report(tmp_path / "sweep.z3.json")
    assert steps(report)[-3:] == [("start", 4, "error"), ("master", 4, "feasible"), ("route", 4, "feasible")]


def test_a_start_of_the_other_solver_fails(tmp_path):
    result = solve(tmp_path, "sweep", "z3", "--start", start(tmp_path, {"wire": 2}))
    assert result.returncode == 1
    assert "is a start of 'cpsat', not of z3" in result.stderr
