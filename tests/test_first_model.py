import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
THRESH = Path(os.environ.get("THRESH", ROOT / "target" / "release" / "thresh"))
RUNNER = ROOT / "solve" / "run_solver.py"
FIXTURES = ROOT / "tests" / "cases" / "first_model"
VARIABLE = re.compile(r'^variables \{ name: "([^"]+)"', re.MULTILINE)


ROUTING = ("m1_", "m2", "v1", "x2_", "par_", "lvl_", "root_", "cut_", "take_", "acc_", "flow_", "supply_", "stt_")


def model(out, cell, sites, fixes=(), template=None, library=None):
    command = [str(THRESH), "model", "--out", str(out), "--sites", str(sites), cell]
    if library:
        command += ["--library", str(library)]
    if template:
        command += ["--template", str(template)]
    for name, value in fixes:
        command += ["--fix", f"{name}={value}"]
    made = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert made.returncode == 0, made.stderr
    return out / "model" / f"{cell}.{sites}.pbtxt"


def first_model_template(tmp_path):
    """The template with the first model's Metal2 margin, half of M2.b from the cell edge, which it kept
    before the grid's rail pad was measured."""
    text = (ROOT / "template.toml").read_text()
    text, count = re.subn(r"^rail_margin = \d+", "rail_margin = 105", text, flags=re.MULTILINE)
    assert count == 1
    path = tmp_path / "template.toml"
    path.write_text(text)
    return path


def translate(values, names):
    """The first model's placement as it is, and its routing in the second model's pieces: each Metal1
    piece on its track, the Metal2 segment on its Metal2 track with a Via1 to each piece."""
    fixes = {name: value for name, value in values.items() if name in names and not name.startswith(ROUTING)}
    for net in [name[len("trk_"):] for name in values if name.startswith("trk_")]:
        pieces = [("", values[f"trk_{net}"])] if values.get(f"seg_{net}", 1) else []
        if values[f"m2_{net}"]:
            pieces.append(("2", values[f"trk2_{net}"]))
        for prefix, track in pieces:
            fixes[f"m1_{net}_{track}"] = 1
            fixes[f"m1_lo_{net}_{track}"] = values[f"seg{prefix}_lo_{net}"]
            fixes[f"m1_hi_{net}_{track}"] = values[f"seg{prefix}_hi_{net}"]
        if values[f"m2_{net}"]:
            column = values[f"m2x_{net}"]
            fixes[f"m2v_{net}_{column}"] = 1
            fixes[f"m2v_lo_{net}_{column}"] = values[f"m2_lo_{net}"]
            fixes[f"m2v_hi_{net}_{column}"] = values[f"m2_hi_{net}"]
            for _, track in pieces:
                fixes[f"v1v_{net}_{track}_{column}"] = 1
    missing = sorted(set(fixes) - names)
    assert not missing, f"the second model lacks {missing[:5]}"
    return sorted(fixes.items())


def solve_fixed(tmp_path, cell, sites, fixes, template):
    fixed = model(tmp_path / "fixed", cell, sites, fixes, template)
    return subprocess.run([sys.executable, str(RUNNER), str(fixed), "--out", str(tmp_path / "solve"),
                           "--width", str(sites), "--feasible"], cwd=ROOT, capture_output=True, text=True,
                          timeout=600)


# The first model's routed layouts load into the second model as fixed values, the cut bound included,
# so the bound refuses none of them (design review U4).
@pytest.mark.parametrize("cell, sites", [("INV_X1", 3), ("TH22_X1", 10), ("TH22N_X1", 11)])
def test_first_model_layout_is_feasible(tmp_path, cell, sites):
    values = json.loads((FIXTURES / f"{cell}.cpsat.json").read_text())["values"]
    assert values["width_sites"] == sites
    template = first_model_template(tmp_path)
    names = set(VARIABLE.findall(model(tmp_path / "free", cell, sites, template=template).read_text()))
    fixes = translate(values, names)
    assert any(name.startswith("m1_") for name, _ in fixes) and any(name.startswith("line_x_") for name, _ in fixes)
    result = solve_fixed(tmp_path, cell, sites, fixes, template)
    assert result.returncode == 0, result.stderr
    stem = f"{cell}.{sites}"
    assert json.loads((tmp_path / "solve" / f"{stem}.cpsat.json").read_text())["width_sites"] == sites


def test_a_changed_fixture_value_is_refused(tmp_path):
    values = json.loads((FIXTURES / "INV_X1.cpsat.json").read_text())["values"]
    template = first_model_template(tmp_path)
    names = set(VARIABLE.findall(model(tmp_path / "free", "INV_X1", 3, template=template).read_text()))
    fixes = [(name, value + 1 if name == "line_x_0" else value) for name, value in translate(values, names)]
    result = solve_fixed(tmp_path, "INV_X1", 3, fixes, template)
    assert result.returncode == 1
    assert "infeasible" in result.stderr


# The first model's TH22R placement, held by its slot, flip and order literals on the build's own template and
# groups with the routing free, must route (design review Y4). It reaches the routing limit instead, so the case
# is a listed miss, row plan:review:Y4, and strict, so that it fails once it routes and the row must go.
@pytest.mark.xfail(strict=True, reason="row plan:review:Y4: the placement reaches the routing limit at 16 sites")
def test_first_model_th22r_placement_routes_in_the_built_model(tmp_path):
    sys.path.insert(0, str(ROOT / "solve"))
    from admits import admitted
    report = json.loads((FIXTURES / "TH22R.cpsat.json").read_text())
    width, statuses = admitted(THRESH, ROOT / "tests/cases/scaling/library.toml", "TH22R", report["values"],
                               [report["width_sites"]], 30.0, tmp_path)
    assert width == 16, statuses


# TH22R as the search by placement routed it at 12 sites in the scaling study of 24 December (CP-SAT, 12 master
# solves a width, so 10 and 11 sites were left undecided), held whole in the built model: the model admits a
# TH22R layout, narrower than the first model's.
def test_the_loop_routed_th22r_holds_in_the_built_model(tmp_path):
    sys.path.insert(0, str(ROOT / "solve"))
    from solve_cell import Run, read_start, started
    start = read_start(ROOT / "tests/cases/scaling/starts/TH22R.cpsat.json", "TH22R", "cpsat")
    path = model(tmp_path, "TH22R", start.width, library=ROOT / "tests/cases/scaling/library.toml")
    report = started(Run("TH22R", "cpsat", {}, lambda *_: None), path, start.width, start)
    assert report is not None and report["width_sites"] == start.width == 12


def test_first_model_placement_takes_the_slots_of_its_line_order():
    sys.path.insert(0, str(ROOT / "solve"))
    from admits import placement
    from run_solver import SolveError
    held = placement({"line_x_0": 40, "line_x_1": 10, "line_x_2": 25, "flip_MN0": 1, "order_0_1": 0})
    assert {name for name, value in held.items() if value and name.startswith("slot_")} == {"slot_1_0", "slot_2_1",
                                                                                          "slot_0_2"}
    assert len([name for name in held if name.startswith("slot_")]) == 9
    assert (held["flip_MN0"], held["order_0_1"]) == (1, 0)
    for values in ({"flip_MN0": 1}, {"line_x_0": 5, "line_x_1": 5}):
        with pytest.raises(SolveError):
            placement(values)
