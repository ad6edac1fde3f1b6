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
from search import LIMITS, digest, version  # noqa: E402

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
    result = solve(tmp_path, "sweep", "cpsat", "--search", "--draw-dettime", 30, "--length-dettime", 20)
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
    certificate = report["certificates"][0]
    assert certificate == {"width": 3, "solver": "cpsat", "cuts": [], "empty_core": certificate["empty_core"],
                           "models": {"full": digest(CASES / "sweep.pbtxt"),
                                      "master": digest(CASES / "sweep.master.pbtxt")},
                           "version": version("cpsat")}
    assert report["loop_limits"] == LIMITS
    assert report["length_limit"] == 20.0
    assert report["draw"] == "optimal"
    check_times(report)


def test_z3_proves_the_bound_and_the_width_by_satisfiability(tmp_path):
    result = solve(tmp_path, "sweep", "z3", "--search")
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
        assert solve(tmp_path, "sweep", solver, "--search").returncode == 0
    cpsat, z3 = (load_report(tmp_path / f"sweep.{solver}.json") for solver in ("cpsat", "z3"))
    assert (cpsat["bound"], cpsat["width_sites"]) == (z3["bound"], z3["width_sites"]) == (3, 4)


def test_trace_has_every_solve(tmp_path):
    trace = tmp_path / "trace" / "sweep.jsonl"
    result = solve(tmp_path, "sweep", "cpsat", "--search", "--trace", trace)
    assert result.returncode == 0, result.stderr
    lines = [json.loads(line) for line in trace.read_text().splitlines()]
    report = load_report(tmp_path / "sweep.cpsat.json")
    assert [{k: v for k, v in line.items() if k not in ("cell", "solver")} for line in lines] == report["solves"]


def test_widths_tried_are_counted(tmp_path):
    result = solve(tmp_path, "sweep", "cpsat", "--search", "--widths", 1)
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
    result = solve(tmp_path, "slow", "cpsat", "--search")
    assert result.returncode == 0, result.stderr
    report = load_report(tmp_path / "slow.cpsat.json")
    assert (report["status"], report["width_sites"], report["objective"]) == ("optimal", 2, 207)


def test_drawing_solve_at_its_limit_keeps_the_best_solution(tmp_path):
    # The optimum needs about 3e-4; by 1e-4 the search has improved on the width proof's solution.
    result = solve(tmp_path, "slow", "cpsat", "--search", "--draw-dettime", "1e-4", "--length-dettime", "1e-4")
    assert result.returncode == 0, result.stderr
    assert "drawing solve best at its limit at 2 sites" in result.stdout
    report = load_report(tmp_path / "slow.cpsat.json")
    assert (report["status"], report["draw"], report["width_sites"]) == ("feasible", "best at its limit", 2)
    assert report["objective"] > 207
    assert [step for step, _, _ in steps(report)[-2:]] == ["count", "draw"]
    assert "best" in [status for _, _, status in steps(report)[-2:]]


def test_drawing_solve_without_a_solution_at_its_limit_fails(tmp_path):
    result = solve(tmp_path, "slow", "cpsat", "--search", "--draw-dettime", "1e-6")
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
    result = solve(tmp_path, "slow", "cpsat", "--search", "--dettime", "1e-9")
    assert result.returncode == 1
    assert "placement model" in result.stderr and "deterministic time limit" in result.stderr


def test_z3_limit_fails(tmp_path):
    result = solve(tmp_path, "sweep", "z3", "--search", "--rlimit", 1)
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
               "--thresh", str(THRESH), "--search"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    report = load_report(tmp_path / "solve" / "INV_X1.cpsat.json")
    assert {entry["model"] for entry in report["solves"] if entry["step"] not in ("bound", "master")} == {"INV_X1.3.pbtxt"}
    assert {entry["model"] for entry in report["solves"] if entry["step"] == "master"} == {"INV_X1.master.pbtxt"}
    assert (tmp_path / "width" / "cpsat" / "model" / "INV_X1.3.pbtxt").is_file()


def test_a_failing_thresh_fails(tmp_path):
    result = solve(tmp_path, "sweep", "cpsat", "--search", "--thresh", ROOT / "solve" / "missing-thresh")
    assert result.returncode == 1
    assert "cannot run" in result.stderr


def test_a_drop_needs_thresh(tmp_path):
    result = solve(tmp_path, "sweep", "cpsat", "--search", "--drop", "cut")
    assert result.returncode == 1
    assert "only from models that thresh writes" in result.stderr


def test_conflict_option_is_gone(tmp_path):
    result = solve(tmp_path, "sweep", "cpsat", "--conflicts", 100)
    assert result.returncode == 2


# THE BUILD HOLDS A START
@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    """Each solver's search of the case sweep, whose certificate of 3 sites the starts below carry."""
    out = tmp_path_factory.mktemp("searched")
    reports = {}
    for solver in ("cpsat", "z3"):
        result = solve(out, "sweep", solver, "--search")
        assert result.returncode == 0, result.stderr
        reports[solver] = load_report(out / f"sweep.{solver}.json")
    return reports


def start(tmp_path, values, cell="sweep", width=4, solver="cpsat", certificates=(), unproven=()):
    path = tmp_path / "start.json"
    path.write_text(json.dumps({"cell": cell, "solver": solver, "width_sites": width, "values": values,
                                "certificates": list(certificates), "unproven": list(unproven)}))
    return path


def certified(searched, solver="cpsat"):
    return searched[solver]["certificates"]


def left(width, reason="at 4 sites: 300 master solves reached", solver="cpsat", **changes):
    """An unproven entry searched on the case sweep's own models."""
    ext = ".pbtxt" if solver == "cpsat" else ".smt2"
    models = {"full": digest(CASES / f"sweep{ext}"), "master": digest(CASES / f"sweep.master{ext}")}
    return {"width": width, "reason": reason, "models": models, "version": version(solver), **changes}


def test_a_start_that_holds_is_drawn_as_it_is(tmp_path, searched):
    # The width is held by the solve itself, and every variable the start leaves out is held at zero.
    path = start(tmp_path, {"r": 1, "wire": 3, "width_sites": 4}, certificates=certified(searched))
    result = solve(tmp_path, "sweep", "cpsat", "--start", path)
    assert result.returncode == 0, result.stderr
    assert "infeasible at 3 sites, 0 cuts (certificate held)" in result.stdout
    report = load_report(tmp_path / "sweep.cpsat.json")
    assert (report["width_sites"], report["infeasible_at"], report["draw"]) == (4, [3], "the start")
    assert report["values"] == {"r": 1, "wire": 3, "width_sites": 4}
    assert report["proof"] == "infeasible at 3 sites, routed by the start"
    assert steps(report) == [("bound", None, "optimal"), ("whole", 3, "infeasible"), ("start", 4, "feasible")]


def test_the_build_without_a_start_fails_at_once(tmp_path):
    result = solve(tmp_path, "sweep", "cpsat")
    assert result.returncode == 1
    assert "no start of sweep for cpsat, and the build searches no width; run make starts" in result.stderr
    assert not list(tmp_path.glob("*.json"))


def test_a_start_above_its_unproven_width_is_held_and_names_it(tmp_path, searched):
    reason = "at 4 sites: 300 master solves reached"
    path = start(tmp_path, {"r": 1, "wire": 3, "width_sites": 5}, width=5, certificates=certified(searched),
                 unproven=[left(4)])
    result = solve(tmp_path, "sweep", "cpsat", "--start", path)
    assert result.returncode == 0, result.stderr
    report = load_report(tmp_path / "sweep.cpsat.json")
    assert (report["width_sites"], report["infeasible_at"], report["undecided_at"]) == (5, [3], [4])
    assert report["proof"] == "infeasible at 3 sites, unproven at 4 sites, routed by the start"
    assert [(entry["width"], entry["by"], entry.get("reason")) for entry in report["search"]] == [
        (3, "certificate", None), (4, "unproven", reason), (5, "start", None)]


def test_a_width_neither_certified_nor_listed_fails(tmp_path, searched):
    path = start(tmp_path, {"r": 1, "wire": 3}, width=5, certificates=certified(searched))
    result = solve(tmp_path, "sweep", "cpsat", "--start", path)
    assert result.returncode == 1
    assert "has no certificate of 4 sites and does not list them unproven; run make starts" in result.stderr


@pytest.mark.parametrize("unproven, message", [
    ([{"width": 4}], "needs its width and reason"),
    ([left(4, reason="")], "needs its width and reason"),
    ([left(5)], "at or above the start's 5 sites"),
    ([left(3)], "with a certificate"),
    ([left(4), left(4)], "twice"),
    ([left(4, models=None)], "the unproven entry of 4 sites has no digests"),
    ([left(4, version=None)], "the unproven entry of 4 sites names no solver version"),
])
def test_a_garbled_unproven_width_fails(tmp_path, searched, unproven, message):
    path = start(tmp_path, {"r": 1, "wire": 3}, width=5, certificates=certified(searched), unproven=unproven)
    result = solve(tmp_path, "sweep", "cpsat", "--start", path)
    assert result.returncode == 1
    assert message in result.stderr


@pytest.mark.parametrize("changes, message", [
    ({"models": {"full": "sha256:" + "0" * 64, "master": digest(CASES / "sweep.master.pbtxt")}},
     "at 4 sites the full model differ from those of the start; run make starts"),
    ({"version": "ortools 0.0"}, "searched with ortools 0.0"),
])
def test_an_unproven_width_of_other_models_fails(tmp_path, searched, changes, message):
    path = start(tmp_path, {"r": 1, "wire": 3, "width_sites": 5}, width=5, certificates=certified(searched),
                 unproven=[left(4, **changes)])
    result = solve(tmp_path, "sweep", "cpsat", "--start", path)
    assert result.returncode == 1
    assert message in result.stderr


@pytest.mark.parametrize("drops, options, message", [
    (["cut"], [], "was searched without the groups ['cut'], and this build drops []"),
    ([], ["--drop", "cut"], "was searched without the groups [], and this build drops ['cut']"),
])
def test_a_start_searched_with_other_groups_fails(tmp_path, searched, drops, options, message):
    path = start(tmp_path, {"r": 1, "wire": 3, "width_sites": 4}, certificates=certified(searched))
    data = json.loads(path.read_text())
    path.write_text(json.dumps({**data, **({"drops": drops} if drops else {})}))
    result = solve(tmp_path, "sweep", "cpsat", "--start", path, *options)
    assert result.returncode == 1
    assert message in result.stderr


# WITNESS
def test_a_witness_at_the_placement_bound_is_checked(tmp_path, searched):
    # The placement model of this copy of sweep starts at 4 sites, where CP-SAT's solution stands.
    for name in ("sweep.smt2", "sweep.master.smt2"):
        (tmp_path / name).write_text((CASES / name).read_text())
    (tmp_path / "sweep.place.smt2").write_text((CASES / "sweep.place.smt2").read_text()
                                                + "(assert (>= width_sites 4))\n")
    witness = tmp_path / "witness.json"
    witness.write_text(json.dumps(searched["cpsat"]))
    command = [sys.executable, str(DRIVER), str(tmp_path), "sweep", "z3", "--out", str(tmp_path / "out"), "--witness",
               str(witness)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    report = load_report(tmp_path / "out" / "sweep.z3.json")
    assert (report["width_sites"], report["witness"], report["proof"]) == (
        4, "checked", "the placement bound, CP-SAT's solution checked")


def test_a_witness_above_the_placement_bound_fails(tmp_path, searched):
    witness = tmp_path / "witness.json"
    witness.write_text(json.dumps(searched["cpsat"]))
    result = solve(tmp_path, "sweep", "z3", "--witness", witness)
    assert result.returncode == 1
    assert "3 sites are below the witness's 4, and a witness without a start of z3's own stands only" in result.stderr


def test_a_start_below_the_placement_bound_fails(tmp_path):
    result = solve(tmp_path, "sweep", "cpsat", "--start", start(tmp_path, {"wire": 4}, width=2))
    assert result.returncode == 1
    assert "the start's 2 sites are below the placement bound of 3; run make starts" in result.stderr


@pytest.mark.parametrize("values", [{"wire": 1 << 70}, {"r": 1, "wire": 3, "unknown": 1}, {"wire": 0}])
def test_a_start_out_of_range_for_another_model_or_broken_fails(tmp_path, searched, values):
    # wire + width >= 6, so a wire of 0 never completes at 4 sites
    result = solve(tmp_path, "sweep", "cpsat", "--start", start(tmp_path, values, certificates=certified(searched)))
    assert result.returncode == 1
    if "unknown" in values:
        assert "which the model lacks" in result.stdout
    if values["wire"] == 1 << 70:
        assert "out of range" in result.stderr
    else:
        assert "the start no longer holds at 4 sites; run make starts" in result.stderr
    assert not (tmp_path / "sweep.cpsat.json").exists()


@pytest.mark.parametrize("text, message", [("{", "garbled start"), ('{"cell": "other"}', "no start of sweep"),
                                           ('{"cell": "sweep", "solver": "cpsat", "width_sites": 4}',
                                            "integer values")])
def test_a_wrong_start_fails(tmp_path, text, message):
    path = tmp_path / "start.json"
    path.write_text(text)
    result = solve(tmp_path, "sweep", "cpsat", "--start", path)
    assert result.returncode == 1
    assert message in result.stderr


def test_z3_holds_its_own_start_with_every_value_asserted(tmp_path, searched):
    path = start(tmp_path, {"r": 1, "wire": 2, "width_sites": 4}, solver="z3", certificates=certified(searched, "z3"))
    result = solve(tmp_path, "sweep", "z3", "--start", path)
    assert result.returncode == 0, result.stderr
    report = load_report(tmp_path / "sweep.z3.json")
    assert steps(report)[-1] == ("start", 4, "feasible")
    assert report["proof"] == "infeasible at 3 sites, routed by the start"


def test_a_start_of_the_other_solver_fails(tmp_path):
    result = solve(tmp_path, "sweep", "z3", "--start", start(tmp_path, {"wire": 2}))
    assert result.returncode == 1
    assert "is a start of 'cpsat', not of z3" in result.stderr


@pytest.mark.parametrize("options", [["--past-undecided"], ["--widest-first", 2]])
def test_search_options_need_the_search(tmp_path, options):
    result = solve(tmp_path, "sweep", "cpsat", *options)
    assert result.returncode == 2
    assert "need --search" in result.stderr


def test_a_search_takes_no_start(tmp_path):
    result = solve(tmp_path, "sweep", "cpsat", "--search", "--start", start(tmp_path, {"wire": 2}))
    assert result.returncode == 1
    assert "a search takes no start or witness" in result.stderr


# WIDEST FIRST
# sweep routes at every width from 4 up and at none below, so from 2 sites over its bound of 3 the search routes
# 5 and 4, is refused at 3, and goes no narrower.
def test_the_widest_first_comes_down_while_it_routes(tmp_path):
    result = solve(tmp_path, "sweep", "cpsat", "--search", "--widest-first", 2)
    assert result.returncode == 0, result.stderr
    report = load_report(tmp_path / "sweep.cpsat.json")
    assert (report["width_sites"], report["infeasible_at"], report["proof"]) == (4, [3], "infeasible at 3 sites")
    assert [(entry["width"], entry["by"]) for entry in report["search"]] == [(5, "wider"), (4, "search"),
                                                                            (3, "search")]


def test_from_an_infeasible_width_the_widest_first_goes_up_from_the_bound(tmp_path):
    # Zero sites over the bound is 3, which is refused, so the search goes up from the bound and routes at 4.
    result = solve(tmp_path, "sweep", "z3", "--search", "--widest-first", 0)
    assert result.returncode == 0, result.stderr
    report = load_report(tmp_path / "sweep.z3.json")
    assert (report["width_sites"], report["infeasible_at"]) == (4, [3])
    assert [entry["width"] for entry in report["search"]] == [3, 4]


def test_the_widest_first_lists_an_undecided_width_and_goes_on():
    # At 4 and 5 sites CP-SAT's first two placements of the case loop are refused, so two master solves leave them
    # undecided. From 6 the search routes, stops at 5, and then proves 3 and leaves 4 undecided.
    sys.path.insert(0, str(ROOT / "solve"))
    import solve_cell
    report = solve_cell.least_width(CASES, "loop", "cpsat", log=lambda *_: None, limits={"master_solves": 2},
                                    searching=True, wide=3)
    assert (report["width_sites"], report["infeasible_at"], report["undecided_at"]) == (6, [3], [4, 5])
    assert [(entry["width"], entry["by"]) for entry in report["search"]] == [
        (6, "search"), (5, "undecided"), (3, "search"), (4, "undecided")]
    assert all(entry["models"] and entry["version"] for entry in report["search"] if entry["by"] == "undecided")


def test_where_the_widest_is_undecided_the_search_goes_up_from_the_bound():
    sys.path.insert(0, str(ROOT / "solve"))
    import solve_cell
    report = solve_cell.least_width(CASES, "loop", "cpsat", log=lambda *_: None, limits={"master_solves": 2},
                                    searching=True, wide=1)
    assert (report["width_sites"], report["infeasible_at"], report["undecided_at"]) == (6, [3], [4, 5])
    assert [(entry["width"], entry["by"]) for entry in report["search"]] == [
        (4, "undecided"), (3, "search"), (5, "undecided"), (6, "search")]
