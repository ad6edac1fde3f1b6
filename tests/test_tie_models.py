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
LIBRARY = """kit = "ihp-sg13g2"
nmos = "sg13_lv_nmos"
pmos = "sg13_lv_pmos"
length = 130

[[cell]]
name = "TAP"
kind = "tap"

[[cell]]
name = "FILL1"
kind = "fill"
sites = 1
"""


def width(tmp_path, cell, solver, edits=None):
    text = (ROOT / "template.toml").read_text()
    for key, value in (edits or {}).items():
        text, count = re.subn(rf"^{re.escape(key)} = \d+", f"{key} = {value}", text, flags=re.MULTILINE)
        assert count == 1, key
    (tmp_path / "template.toml").write_text(text)
    (tmp_path / "library.toml").write_text(LIBRARY)
    made = subprocess.run([str(THRESH), "model", "--template", str(tmp_path / "template.toml"), "--library",
                           str(tmp_path / "library.toml"), "--out", str(tmp_path), cell],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert made.returncode == 0, made.stderr
    ext = "smt2" if solver == "z3" else "pbtxt"
    result = subprocess.run([sys.executable, str(RUNNER), str(tmp_path / "model" / f"{cell}.{ext}"), "--out",
                             str(tmp_path / "solve")], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return json.loads((tmp_path / "solve" / f"{cell}.{solver}.json").read_text())["width_sites"]


# Hand widths: the pSD tie takes 160 + 30 + 70 + 160 + 70 + 30 + 160 = 680 nm, two sites of 480 nm.
# A pSD clearance of 300 nm gives 960 nm, exactly two sites, and 305 nm takes three.
@pytest.mark.parametrize("solver", ["z3", "cpsat"])
@pytest.mark.parametrize("clear, sites", [(160, 2), (300, 2), (305, 3), (400, 3)])
def test_tap_width(tmp_path, solver, clear, sites):
    assert width(tmp_path, "TAP", solver, {"psd_clear": clear}) == sites


# FILL1's pSD is the cell width, so pSD.a at one site (480 nm) fits and one grid step more takes two.
@pytest.mark.parametrize("solver", ["z3", "cpsat"])
@pytest.mark.parametrize("rule, value, sites", [
    ('"pSD.a"', 310, 1), ('"pSD.a"', 480, 1), ('"pSD.a"', 485, 2),
    ('"NW.a"', 960, 1), ('"NW.a"', 965, 2),
])
def test_fill_width(tmp_path, solver, rule, value, sites):
    assert width(tmp_path, "FILL1", solver, {rule: value}) == sites
