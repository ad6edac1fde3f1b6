import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
THRESH = Path(os.environ.get("THRESH", ROOT / "target" / "release" / "thresh"))
RUNNER = ROOT / "solve" / "run_solver.py"
LIBRARY = ROOT / "tests" / "cases" / "model" / "library.toml"
TEMPLATE = tomllib.loads((ROOT / "template.toml").read_text())
RULES = TEMPLATE["rules"]
GRID = TEMPLATE["grid"]
LENGTH = 130

# Least pitch of two gate lines for each gap kind, in nm, by hand from the kit rules: a
# shared column stands Cnt.f from both gates; without a contact only Gat.b is left; a break
# takes a column on each side inside its active and Act.b between the actives.
PITCH = {
    "shc": LENGTH + 2 * RULES["Cnt.f"] + RULES["Cnt.a"],
    "shn": LENGTH + RULES["Gat.b"],
    "brk": LENGTH + 2 * (RULES["Cnt.f"] + RULES["Cnt.a"] + RULES["Cnt.c"]) + RULES["Act.b"],
}

# Two lines that share in both rows: TH22_X1's lines 0 and 2 gate the series pairs A, B of the
# set and reset stacks, INV_F2's lines are the two fingers of its inverter.
CASES = [
    ("TH22_X1", 0, 2, "shn", "N"),
    ("TH22_X1", 0, 2, "shn", "P"),
    ("INV_F2", 0, 1, "shc", "N"),
    ("INV_F2", 0, 1, "shc", "P"),
    ("INV_F2", 0, 1, "brk", "N"),
    ("INV_F2", 0, 1, "brk", "P"),
]


def place(tmp_path, cell, fixes):
    command = [str(THRESH), "model", "--library", str(LIBRARY), "--out", str(tmp_path), cell]
    for name, value in fixes.items():
        command += ["--fix", f"{name}={value}"]
    made = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert made.returncode == 0, made.stderr
    return subprocess.run([sys.executable, str(RUNNER), str(tmp_path / "model" / f"{cell}.place.pbtxt"),
                           "--out", str(tmp_path / "solve")], cwd=ROOT, capture_output=True, text=True, timeout=120)


def neighbours(first, second, kind, row, pitch):
    x = 200
    return {f"slot_{first}_0": 1, f"slot_{second}_1": 1, f"{kind}_{row}_0": 1,
            "x_slot_0": x, "x_slot_1": x + pitch}


def test_hand_pitches():
    assert PITCH == {"shc": 510, "shn": 310, "brk": 1020}


@pytest.mark.parametrize("cell, first, second, kind, row", CASES)
def test_gap_at_its_limit(tmp_path, cell, first, second, kind, row):
    result = place(tmp_path, cell, neighbours(first, second, kind, row, PITCH[kind] // GRID))
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("cell, first, second, kind, row", CASES)
def test_gap_one_grid_step_under_its_limit(tmp_path, cell, first, second, kind, row):
    result = place(tmp_path, cell, neighbours(first, second, kind, row, PITCH[kind] // GRID - 1))
    assert result.returncode == 1
    assert "infeasible model" in result.stderr


# NAND2_P2 folds each PMOS into two fingers, so lines 1 and 3 hold a PMOS finger alone.
# Its NMOS stack shares the inner node without a contact across line 1's slot.
def test_an_empty_slot_keeps_the_other_row_diffusion(tmp_path):
    fixes = {"slot_0_0": 1, "slot_1_1": 1, "slot_2_2": 1, "shn_N_1": 1}
    result = place(tmp_path, "NAND2_P2", fixes)
    assert result.returncode == 0, result.stderr
    values = json.loads((tmp_path / "solve" / "NAND2_P2.place.cpsat.json").read_text())["values"]
    assert values["act_hi_MN0"] == values["line_x_2"] or values["act_hi_MN1"] == values["line_x_0"]
    assert values["act_lo_MN1"] == values["line_x_0"] + LENGTH // GRID or values["act_lo_MN0"] == values["line_x_2"] + LENGTH // GRID
    assert values["in_N_1"] == 0 and values["in_P_1"] == 1
