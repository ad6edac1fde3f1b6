import json
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
THRESH = Path(os.environ.get("THRESH", ROOT / "target" / "release" / "thresh"))
RUNNER = ROOT / "solve" / "run_solver.py"
DRIVER = ROOT / "solve" / "solve_cell.py"
LIBRARY = ROOT / "tests" / "cases" / "model" / "library.toml"
ROUTING = ["route", "tree", "useful", "cut", "pin_access", "M1.b", "M1.b.column", "M1.b.pad", "M1.c1", "M1.d", "V1.a",
           "V1.b", "V1.c", "V1.c1", "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d"]


def wide_spacing(tmp_path):
    """The template with M1.b at 500 nm, a routing rule that the placement bound leaves out."""
    text = (ROOT / "template.toml").read_text()
    text, count = re.subn(r'^"M1.b" = 180', '"M1.b" = 500', text, flags=re.MULTILINE)
    assert count == 1
    path = tmp_path / "template.toml"
    path.write_text(text)
    return path


def model(tmp_path, cell, *options):
    command = [str(THRESH), "model", "--library", str(LIBRARY), "--out", str(tmp_path), cell, *options]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return tmp_path / "model"


def run(script, *argv):
    return subprocess.run([sys.executable, str(script), *map(str, argv)], cwd=ROOT, capture_output=True,
                          text=True, timeout=300)


def report(path):
    return json.loads(path.read_text())


# PLACEMENT BOUND
def test_placement_model_is_a_subset_of_the_full_model(tmp_path):
    models = model(tmp_path, "NAND2_X1")
    full = (models / "NAND2_X1.pbtxt").read_text().splitlines()
    place = (models / "NAND2_X1.place.pbtxt").read_text().splitlines()
    variables = [line for line in full if line.startswith("variables")]
    assert [line for line in place if line.startswith("variables")] == variables
    full_constraints = Counter(line for line in full if line.startswith("constraints"))
    place_constraints = Counter(line for line in place if line.startswith("constraints"))
    assert place_constraints and not place_constraints - full_constraints
    dropped = full_constraints - place_constraints
    names = {re.search(r'name: "([^"]+)"', line).group(1) for line in dropped}
    assert names == set(ROUTING) & names and "M1.b" in names
    assert not {re.search(r'name: "([^"]+)"', line).group(1) for line in place_constraints} & set(ROUTING)


def least_without_the_bound(tmp_path, models, solver, ext):
    """CP-SAT minimises the full model; z3 decides it from one site up, since its optimiser took over two minutes
    on NAND2_X1's full model where these checks take seconds."""
    if solver == "cpsat":
        plain = run(RUNNER, models / f"NAND2_X1.{ext}", "--out", tmp_path / "plain")
        assert plain.returncode == 0, plain.stderr
        return report(tmp_path / "plain/NAND2_X1.cpsat.json")["width_sites"]
    for width in range(1, 8):
        plain = run(RUNNER, models / f"NAND2_X1.{ext}", "--out", tmp_path / f"plain{width}", "--width", str(width),
                    "--proof", "--feasible")
        assert plain.returncode == 0, plain.stderr
        if report(tmp_path / f"plain{width}/NAND2_X1.z3.json")["status"] != "infeasible":
            return width
    raise AssertionError("no width up to 7 sites")


@pytest.mark.parametrize("solver, ext", [("cpsat", "pbtxt"), ("z3", "smt2")])
def test_small_cell_without_the_bound_reaches_the_same_width(tmp_path, solver, ext):
    models = model(tmp_path, "NAND2_X1")
    plain = least_without_the_bound(tmp_path, models, solver, ext)
    driven = run(DRIVER, models, "NAND2_X1", solver, "--out", tmp_path / "bound", "--search")
    assert driven.returncode == 0, driven.stderr
    by_bound = report(tmp_path / f"bound/NAND2_X1.{solver}.json")
    # Hand width: 0.52 um to the first gate, a contacted pitch of 0.51 um for the
    # PMOS drain between the gates, 0.65 um past the second gate: 1.68 um, 4 sites.
    assert plain == by_bound["width_sites"] == 4
    assert by_bound["bound"] == 4 and by_bound["proof"] == "the placement bound"


def test_symmetry_breaking_keeps_the_optimum(tmp_path):
    objectives = []
    for options in ([], ["--drop", "symmetry"]):
        out = tmp_path / ("broken" if options else "kept")
        models = model(out, "NAND2_X1", *options)
        result = run(RUNNER, models / "NAND2_X1.pbtxt", "--out", out / "solve")
        assert result.returncode == 0, result.stderr
        objectives.append(report(out / "solve/NAND2_X1.cpsat.json")["objective"])
        assert report(out / "solve/NAND2_X1.cpsat.json")["width_sites"] == 4
    assert objectives[0] == objectives[1]


# GAT.B AND THE STRUCTURAL SEPARATION
# Lines 0 and 2 of TH22_X1 gate the series pair A, B of the set stack and of the reset
# stack, which share their inner diffusions without a contact.
@pytest.mark.parametrize("drop, gap, placed", [
    (True, 1, True),      # 5 nm apart once Gat.b is gone
    (True, 0, False),     # struct.gate_separation still keeps them apart
    (False, 1, False),
    (False, 35, False),   # 5 nm short of Gat.b
])
def test_gates_closer_than_gat_b_only_without_it(tmp_path, drop, gap, placed):
    options = ["--fix", "line_x_0=300", "--fix", f"line_x_2={300 + 26 + gap}"]
    if drop:
        options += ["--drop", "Gat.b"]
    models = model(tmp_path, "TH22_X1", *options)
    result = run(RUNNER, models / "TH22_X1.place.pbtxt", "--out", tmp_path / "solve")
    if placed:
        assert result.returncode == 0, result.stderr
        values = report(tmp_path / "solve/TH22_X1.place.cpsat.json")["values"]
        assert (values["line_x_2"] - values["line_x_0"] - 26) * 5 < 180
    else:
        assert result.returncode == 1
        assert "infeasible model" in result.stderr


def test_gat_b_limit_places_the_pair(tmp_path):
    models = model(tmp_path, "TH22_X1", "--fix", "line_x_0=300", "--fix", "line_x_2=362")
    result = run(RUNNER, models / "TH22_X1.place.pbtxt", "--out", tmp_path / "solve")
    assert result.returncode == 0, result.stderr


def test_dropping_an_unknown_group_fails(tmp_path):
    command = [str(THRESH), "model", "--library", str(LIBRARY), "--out", str(tmp_path), "INV_X1", "--drop", "Gat.z"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "no group 'Gat.z'" in result.stderr


# PROOFS AT NARROWER WIDTHS
@pytest.mark.parametrize("solver", ["cpsat", "z3"])
def test_routed_width_above_the_bound_is_proven(tmp_path, solver):
    models = model(tmp_path, "INV_X1", "--template", wide_spacing(tmp_path))
    result = run(DRIVER, models, "INV_X1", solver, "--out", tmp_path / "solve", "--search")
    assert result.returncode == 0, result.stderr
    final = report(tmp_path / f"solve/INV_X1.{solver}.json")
    assert (final["bound"], final["width_sites"]) == (3, 4)
    assert final["infeasible_at"] == list(range(final["bound"], final["width_sites"]))
    assert "infeasible at" in final["proof"]


def test_widths_tried_are_counted(tmp_path):
    models = model(tmp_path, "INV_X1", "--template", wide_spacing(tmp_path))
    result = run(DRIVER, models, "INV_X1", "cpsat", "--out", tmp_path / "solve", "--widths", "1", "--search")
    assert result.returncode == 1
    assert "infeasible at every width from 3 to 3 sites" in result.stderr
    assert not list((tmp_path / "solve").glob("*.json"))


@pytest.mark.parametrize("solver, limit, where", [
    ("cpsat", ["--dettime", "0.000001"], "placement model"),
    ("z3", ["--rlimit", "1"], "placement model"),
    ("cpsat", ["--limit", "master_dettime=0.000001"], "at 8 sites: the master reached its limit"),
    ("cpsat", ["--limit", "routing_dettime=0.06", "--limit", "master_solves=1"],
     "at 8 sites: 1 master solves reached with 0 cuts and 1 placements undecided"),
])
def test_a_limit_reached_at_any_width_fails(tmp_path, solver, limit, where):
    models = model(tmp_path, "TH22_X1")
    result = run(DRIVER, models, "TH22_X1", solver, "--out", tmp_path / "solve", "--search", *limit)
    assert result.returncode == 1
    assert where in result.stderr, result.stderr
    assert not list((tmp_path / "solve").glob("*.json"))


def test_missing_model_fails(tmp_path):
    result = run(DRIVER, tmp_path, "TH22_X1", "cpsat", "--out", tmp_path / "solve", "--search")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


# A net of two terminals that share their diffusion needs no Metal1, but once its terminals
# take contacts the piece between them must be there (design review W1).
@pytest.mark.parametrize("placed", [True, False])
def test_a_contacted_inner_net_takes_its_piece(tmp_path, placed):
    pieces = [] if placed else [option for k in range(1, 8) for option in ("--fix", f"m1_n1_{k}=0")]
    models = model(tmp_path, "NAND2_X1", "--fix", "flip_MN0=0", "--fix", "cont_hi_MN0=1", *pieces)
    result = run(RUNNER, models / "NAND2_X1.pbtxt", "--out", tmp_path / "solve", "--width", "8", "--feasible")
    if placed:
        assert result.returncode == 0, result.stderr
    else:
        assert result.returncode == 1
        assert "infeasible" in result.stderr
