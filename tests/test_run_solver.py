import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "solve" / "run_solver.py"
CASES = ROOT / "tests" / "cases" / "solver"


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
    for model, solver, limit in (("pair.smt2", "z3", 6000000000), ("pair.pbtxt", "cpsat", 2000000)):
        result = run(model, tmp_path)
        assert result.returncode == 0, result.stderr
        assert result.stderr == ""

        text = (tmp_path / f"pair.{solver}.json").read_text()
        expected = {
            "cell": "pair",
            "solver": solver,
            "status": "optimal",
            "objective": 4,
            "width_sites": 4,
            "seed": 1,
            "limit": limit,
            "values": {"mirror": 0, "width_sites": 4},
        }
        assert text == json.dumps(expected, sort_keys=True, indent=1) + "\n"
        widths[solver] = json.loads(text)["width_sites"]
    assert widths["z3"] == widths["cpsat"]


def test_seed_and_limit_recorded(tmp_path):
    result = run("pair.pbtxt", tmp_path, "--seed", "7", "--conflicts", "5000")
    assert result.returncode == 0, result.stderr
    report = json.loads((tmp_path / "pair.cpsat.json").read_text())
    assert (report["seed"], report["limit"]) == (7, 5000)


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
    ("split.pbtxt", ["--conflicts", "1"], "conflict limit 1 reached"),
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
])
def test_limit_under_proof_is_no_proof(tmp_path, model, options, message):
    solver = "z3" if model.endswith(".smt2") else "cpsat"
    result = run(model, tmp_path, "--width", "7", "--proof", *options)
    check_failure(result, tmp_path, "split", solver, message)


def test_proof_needs_a_width(tmp_path):
    result = run("pair.pbtxt", tmp_path, "--proof")
    assert result.returncode == 2
    assert "--proof needs --width" in result.stderr
