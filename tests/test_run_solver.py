import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "solve" / "run_solver.py"
CASES = ROOT / "tests" / "cases" / "solver"

sys.path.insert(0, str(ROOT / "solve"))
import run_solver  # noqa: E402
from run_solver import DETTIME, SolveError, check_settings, load_report, solve_model  # noqa: E402

TIMES = ("wall_seconds", "core_seconds", "spent")


def run(model, out, *options, hide=None):
    argv = [str(CASES / model), "--out", str(out), *options]
    if hide is None:
        command = [sys.executable, str(RUNNER), *argv]
    else:
        # Mapping a module to None in sys.modules makes its import fail as if
        # the package were not installed.
        script = (f"import runpy, sys; sys.modules[{hide!r}] = None; "
                  f"sys.argv = ['run_solver'] + {argv!r}; "
                  f"runpy.run_path({str(RUNNER)!r}, run_name='__main__')")
        command = [sys.executable, "-c", script]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def check_failure(result, out, cell, solver, message):
    assert result.returncode == 1
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith(f"run_solver: {cell}: {solver}: ")
    assert message in lines[0]
    assert "optimal" not in result.stdout
    assert not list(out.glob("*.json"))


# OPTIMUM
def test_pair_optimum(tmp_path):
    widths = {}
    for model, solver, pinned in (("pair.smt2", "z3", {"workers": 1, "limit": 4000000000, "limit_kind": "rlimit"}),
                                  ("pair.pbtxt", "cpsat", {"workers": 1, "interleave_batch_size": 12, "limit": DETTIME,
                                                           "limit_kind": "deterministic_time"})):
        result = run(model, tmp_path)
        assert result.returncode == 0, result.stderr
        assert result.stderr == ""

        report = json.loads((tmp_path / f"pair.{solver}.json").read_text())
        for key in TIMES:
            assert report.pop(key) >= 0
        expected = {
            "cell": "pair",
            "solver": solver,
            "status": "optimal",
            "objective": 4,
            "width_sites": 4,
            "seed": 1,
            "values": {"mirror": 0, "width_sites": 4},
            **pinned,
        }
        assert report == expected
        widths[solver] = report["width_sites"]
    assert widths["z3"] == widths["cpsat"]


def test_pinned_search_is_the_runners_constants(monkeypatch):
    # The worker count and batch size are constants of the runner, never the machine's core count.
    assert (run_solver.WORKERS, run_solver.INTERLEAVE_BATCH) == (1, 12)
    monkeypatch.setattr(run_solver.os, "cpu_count", lambda: 64)
    monkeypatch.setattr(run_solver.os, "sched_getaffinity", lambda pid: set(range(64)), raising=False)
    report = solve_model(CASES / "pair.pbtxt")
    assert (report["workers"], report["interleave_batch_size"]) == (1, 12)


def test_seed_and_deterministic_limit_recorded(tmp_path):
    result = run("pair.pbtxt", tmp_path, "--seed", "7", "--dettime", "5.5")
    assert result.returncode == 0, result.stderr
    report = json.loads((tmp_path / "pair.cpsat.json").read_text())
    assert (report["seed"], report["limit"], report["limit_kind"]) == (7, 5.5, "deterministic_time")
    assert (report["workers"], report["interleave_batch_size"]) == (1, 12)
    assert 0 <= report["spent"] <= 5.5


def test_conflict_limit_is_gone(tmp_path):
    result = run("pair.pbtxt", tmp_path, "--conflicts", "5000")
    assert result.returncode == 2
    assert "unrecognized arguments: --conflicts" in result.stderr


@pytest.mark.parametrize("value", ["0", "-1", "nan", "inf", "many"])
def test_deterministic_limit_must_be_positive(tmp_path, value):
    result = run("pair.pbtxt", tmp_path, f"--dettime={value}")
    assert result.returncode == 2
    assert "--dettime" in result.stderr
    assert not list(tmp_path.glob("*.json"))


@pytest.mark.parametrize("model, solver", [("split.smt2", "z3"), ("split.pbtxt", "cpsat")])
def test_split_optimum(tmp_path, model, solver):
    result = run(model, tmp_path)
    assert result.returncode == 0, result.stderr
    report = json.loads((tmp_path / f"split.{solver}.json").read_text())
    assert report["objective"] == report["width_sites"] == 7
    assert len(report["values"]) == 13


# FAILURES
@pytest.mark.parametrize("model, options, message", [
    ("unsat.smt2", [], "infeasible model"),
    ("unsat.pbtxt", [], "infeasible model"),
    ("split.smt2", ["--rlimit", "1"], "rlimit 1 reached"),
    ("split.pbtxt", ["--dettime", "1e-9"], "deterministic time limit 1e-09 reached"),
    ("garbled.smt2", [], "garbled model file"),
    ("garbled.pbtxt", [], "garbled model file"),
    ("invalid.pbtxt", [], "invalid model"),
    ("no_objective.smt2", [], "no objective"),
    ("no_objective.pbtxt", [], "no objective"),
    ("no_width.smt2", [], "no width_sites variable"),
    ("no_width.pbtxt", [], "no width_sites variable"),
    ("missing.smt2", [], "cannot read"),
    ("missing.pbtxt", [], "cannot read"),
])
def test_failure(tmp_path, model, options, message):
    solver = "z3" if model.endswith(".smt2") else "cpsat"
    result = run(model, tmp_path, *options)
    check_failure(result, tmp_path, Path(model).stem, solver, message)


@pytest.mark.parametrize("model, solver, module, package", [
    ("pair.smt2", "z3", "z3", "z3-solver"),
    ("pair.pbtxt", "cpsat", "ortools", "ortools"),
])
def test_missing_package(tmp_path, model, solver, module, package):
    result = run(model, tmp_path, hide=module)
    check_failure(result, tmp_path, "pair", solver, f"solver package {package} is not installed")


# PROOFS AT A GIVEN WIDTH
@pytest.mark.parametrize("model, solver", [("pair.smt2", "z3"), ("pair.pbtxt", "cpsat")])
def test_narrower_width_proven_infeasible_when_asked(tmp_path, model, solver):
    result = run(model, tmp_path, "--width", "1", "--proof")
    assert result.returncode == 0, result.stderr
    assert f"run_solver: pair: {solver}: infeasible at 1 sites" in result.stdout
    report = json.loads((tmp_path / f"pair.{solver}.json").read_text())
    assert (report["status"], report["width_sites"]) == ("infeasible", 1)
    assert "values" not in report


@pytest.mark.parametrize("model, solver", [("pair.smt2", "z3"), ("pair.pbtxt", "cpsat")])
def test_narrower_width_not_asked_for_is_an_error(tmp_path, model, solver):
    result = run(model, tmp_path, "--width", "1")
    check_failure(result, tmp_path, "pair", solver, "infeasible model at 1 sites")


@pytest.mark.parametrize("model, solver", [("pair.smt2", "z3"), ("pair.pbtxt", "cpsat")])
def test_feasible_width_under_proof_is_optimal(tmp_path, model, solver):
    result = run(model, tmp_path, "--width", "4", "--proof")
    assert result.returncode == 0, result.stderr
    report = json.loads((tmp_path / f"pair.{solver}.json").read_text())
    assert (report["status"], report["width_sites"], report["objective"]) == ("optimal", 4, 4)


@pytest.mark.parametrize("model, solver", [("pair.smt2", "z3"), ("pair.pbtxt", "cpsat")])
def test_feasible_only(tmp_path, model, solver):
    result = run(model, tmp_path, "--width", "6", "--proof", "--feasible")
    assert result.returncode == 0, result.stderr
    report = json.loads((tmp_path / f"pair.{solver}.json").read_text())
    assert (report["status"], report["width_sites"]) == ("feasible", 6)
    assert "objective" not in report


@pytest.mark.parametrize("model, options, message", [
    ("split.smt2", ["--rlimit", "1"], "rlimit 1 reached"),
    ("split.smt2", ["--rlimit", "1", "--feasible"], "rlimit 1 reached"),
    ("split.pbtxt", ["--dettime", "1e-9"], "deterministic time limit 1e-09 reached"),
    ("split.pbtxt", ["--dettime", "1e-9", "--feasible"], "deterministic time limit 1e-09 reached"),
])
def test_limit_under_proof_is_no_proof(tmp_path, model, options, message):
    solver = "z3" if model.endswith(".smt2") else "cpsat"
    result = run(model, tmp_path, "--width", "7", "--proof", *options)
    check_failure(result, tmp_path, "split", solver, message)


def test_proof_needs_a_width(tmp_path):
    result = run("pair.pbtxt", tmp_path, "--proof")
    assert result.returncode == 2
    assert "--proof needs --width" in result.stderr


# PINNED SEARCH: SETTINGS AND REPORTS
PINNED = {"workers": 1, "interleave_batch_size": 12}


@pytest.mark.parametrize("settings, missing", [
    ({}, "without workers and interleave_batch_size"),
    ({"interleave_batch_size": 12}, "without workers"),
    ({"workers": 4}, "without interleave_batch_size"),
])
def test_solve_refuses_a_setting_without_workers_or_batch(settings, missing):
    with pytest.raises(SolveError, match=missing):
        solve_model(CASES / "pair.pbtxt", settings=settings)


@pytest.mark.parametrize("key, value", [
    ("workers", 0), ("workers", -2), ("workers", 2.0), ("workers", "4"), ("workers", True), ("workers", None),
    ("interleave_batch_size", 0), ("interleave_batch_size", 1.5), ("interleave_batch_size", "12"),
])
def test_solve_refuses_a_setting_that_is_not_a_positive_integer(key, value):
    with pytest.raises(SolveError, match=f"{key} .* not a positive integer"):
        solve_model(CASES / "pair.pbtxt", settings={**PINNED, key: value})


def test_solve_runs_a_setting_with_both_and_reports_it():
    report = solve_model(CASES / "pair.pbtxt", settings={"workers": 2, "interleave_batch_size": 6}, dettime=3)
    assert (report["workers"], report["interleave_batch_size"], report["limit"]) == (2, 6, 3.0)
    assert report["status"] == "optimal" and report["width_sites"] == 4


def test_other_pinned_worker_counts_reach_the_optimum():
    for workers in (1, 3):
        report = solve_model(CASES / "split.pbtxt", settings={"workers": workers, "interleave_batch_size": 12})
        assert report["objective"] == 7


def test_z3_reports_one_worker():
    report = solve_model(CASES / "pair.smt2")
    assert report["workers"] == 1 and "interleave_batch_size" not in report
    assert (report["limit"], report["limit_kind"]) == (4000000000, "rlimit")


def test_check_settings_accepts_the_pinned_search():
    check_settings(run_solver.pinned())


def written(tmp_path, report, name="r.json"):
    path = tmp_path / name
    path.write_text(json.dumps(report))
    return path


def good_report(tmp_path, model="pair.pbtxt"):
    return json.loads(json.dumps(solve_model(CASES / model)))


@pytest.mark.parametrize("drop, missing", [
    (("workers", "interleave_batch_size"), "without workers and interleave_batch_size"),
    (("workers",), "without workers"),
    (("interleave_batch_size",), "without interleave_batch_size"),
])
def test_loader_refuses_a_cpsat_report_without_workers_or_batch(tmp_path, drop, missing):
    report = good_report(tmp_path)
    for key in drop:
        del report[key]
    with pytest.raises(SolveError, match=missing):
        load_report(written(tmp_path, report))


@pytest.mark.parametrize("key, value", [("workers", 0), ("workers", "4"), ("interleave_batch_size", -12),
                                        ("interleave_batch_size", None)])
def test_loader_refuses_a_cpsat_report_with_a_bad_setting(tmp_path, key, value):
    report = {**good_report(tmp_path), key: value}
    with pytest.raises(SolveError, match="not a positive integer"):
        load_report(written(tmp_path, report))


def test_loader_refuses_a_z3_report_without_one_worker(tmp_path):
    report = good_report(tmp_path, "pair.smt2")
    assert load_report(written(tmp_path, report))["workers"] == 1
    del report["workers"]
    with pytest.raises(SolveError, match="workers"):
        load_report(written(tmp_path, report))


def test_loader_reads_a_written_report(tmp_path):
    result = run("pair.pbtxt", tmp_path)
    assert result.returncode == 0, result.stderr
    report = load_report(tmp_path / "pair.cpsat.json")
    assert (report["workers"], report["interleave_batch_size"]) == (1, 12)
    assert report["values"] == {"mirror": 0, "width_sites": 4}


@pytest.mark.parametrize("text, message", [
    ("{\"solver\": \"cpsat\", ", "garbled report"),
    ("", "garbled report"),
    ("[1, 2]", "not a table"),
    ("{\"solver\": \"minisat\", \"workers\": 1}", "names no solver"),
])
def test_loader_refuses_garbled_reports(tmp_path, text, message):
    path = tmp_path / "r.json"
    path.write_text(text)
    with pytest.raises(SolveError, match=message):
        load_report(path)


def test_loader_refuses_a_missing_report(tmp_path):
    with pytest.raises(SolveError, match="cannot read"):
        load_report(tmp_path / "none.json")


# DRAWING STAGES
# sweep: the objective is 10 a site plus the wire, so the wire is the count term after the width.
def test_count_stage_minimises_the_count_terms_alone():
    report = solve_model(CASES / "sweep.pbtxt", width=5, best=True, count="least")
    assert (report["status"], report["objective"], report["values"]["wire"]) == ("optimal", 1, 1)


@pytest.mark.parametrize("held, status", [(1, "optimal"), (3, "optimal")])
def test_held_count_keeps_the_terms_there(held, status):
    report = solve_model(CASES / "sweep.pbtxt", width=5, best=True, count=held)
    assert (report["status"], report["values"]["wire"]) == (status, held)


def test_held_count_out_of_reach_is_infeasible():
    with pytest.raises(SolveError, match="infeasible"):
        solve_model(CASES / "sweep.pbtxt", width=5, best=True, count=0)


def test_z3_has_no_drawing_stages():
    with pytest.raises(SolveError, match="CP-SAT's"):
        solve_model(CASES / "sweep.smt2", width=5, feasible=True, count="least")
