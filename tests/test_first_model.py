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


def model(out, cell, fixes=()):
    command = [str(THRESH), "model", "--out", str(out), cell]
    for name, value in fixes:
        command += ["--fix", f"{name}={value}"]
    made = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert made.returncode == 0, made.stderr
    return out / "model" / f"{cell}.pbtxt"


# The first model's routed layouts load into the slot model as fixed values. Its order,
# orientation, shared-diffusion and routing variables that the slot model lacks stay free.
@pytest.mark.parametrize("cell, sites", [("INV_X1", 3), ("TH22_X1", 10), ("TH22N_X1", 11)])
def test_first_model_layout_is_feasible(tmp_path, cell, sites):
    values = json.loads((FIXTURES / f"{cell}.cpsat.json").read_text())["values"]
    assert values["width_sites"] == sites
    names = set(VARIABLE.findall(model(tmp_path / "free", cell).read_text()))
    fixes = [(name, value) for name, value in values.items() if name in names]
    assert len(fixes) > len(names) * 4 // 5, "the slot model kept the first model's names"
    fixed = model(tmp_path / "fixed", cell, fixes)
    result = subprocess.run([sys.executable, str(RUNNER), str(fixed), "--out", str(tmp_path / "solve"),
                             "--width", str(sites), "--feasible"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert json.loads((tmp_path / "solve" / f"{cell}.cpsat.json").read_text())["width_sites"] == sites


def test_a_changed_fixture_value_is_refused(tmp_path):
    values = json.loads((FIXTURES / "INV_X1.cpsat.json").read_text())["values"]
    names = set(VARIABLE.findall(model(tmp_path / "free", "INV_X1").read_text()))
    fixes = [(name, value) for name, value in values.items() if name in names]
    fixes = [(name, value + 1 if name == "line_x_0" else value) for name, value in fixes]
    fixed = model(tmp_path / "fixed", "INV_X1", fixes)
    result = subprocess.run([sys.executable, str(RUNNER), str(fixed), "--out", str(tmp_path / "solve"),
                             "--width", "3", "--feasible"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 1
    assert "infeasible" in result.stderr
