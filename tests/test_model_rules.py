import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
THRESH = Path(os.environ.get("THRESH", ROOT / "target" / "release" / "thresh"))
RUNNER = ROOT / "solve" / "run_solver.py"
LIBRARY = ROOT / "tests" / "cases" / "model" / "library.toml"
SOLVERS = {"z3": "smt2", "cpsat": "pbtxt"}


@dataclass
class Case:
    cell: str
    group: str
    at: dict                                           # pins exactly at the limit, grid units
    past: dict                                         # pins one grid step past it
    template: dict = field(default_factory=dict)       # edits for both variants, nm
    template_past: dict = field(default_factory=dict)  # further edits past the limit


M2 = {"m2_Y": 1, "trk_Y": 1, "m2x_Y": 0}
STEP_RIGHT = {"slot_0_0": 1, "slot_1_1": 1, "slot_2_2": 1}
STEP_LEFT = {"slot_1_0": 1, "slot_2_1": 1, "slot_0_2": 1}

CASES = {
    # With the kit's 180 nm the parallel PMOS of a NAND2 need a contact between
    # the two lines, so Cnt.f keeps them 510 nm apart and L + Gat.b is never
    # reached. Gat.b is raised to 400 nm so that it is the binding rule.
    "Gat.b-lines": Case("NAND2_X1", "Gat.b",
                        at={"line_x_0": 120, "line_x_1": 226},
                        past={"line_x_0": 120, "line_x_1": 225},
                        template={'"Gat.b"': 400}),
    "Gat.b-pads": Case("NAND2_X1", "Gat.b",
                       at={"pad_x_0": 150, "pad_x_1": 246},
                       past={"pad_x_0": 150, "pad_x_1": 245}),
    # The NMOS fills its window and ends 140 nm below the gate contact. A wider
    # contact moves its bottom edge 5 nm down, which Gat.d still allows
    # (65 nm pad overhang plus 70 nm), so only Cnt.e is broken.
    "Cnt.e": Case("INV_N770", "Cnt.e", at={}, past={},
                  template_past={"cont": 170}),
    "Cnt.f": Case("INV_X1", "Cnt.f",
                  at={"line_x_0": 111, "col_lo_MN0": 73},
                  past={"line_x_0": 111, "col_lo_MN0": 74}),
    "M1.b": Case("INV_X1", "M1.b",
                 at={"trk_A": 3, "trk_Y": 3, "seg_hi_A": 140, "seg_lo_Y": 176},
                 past={"trk_A": 3, "trk_Y": 3, "seg_hi_A": 140, "seg_lo_Y": 175}),
    "M1.d": Case("INV_X1", "M1.d",
                 at={"seg_lo_A": 115, "seg_hi_A": 201},
                 past={"seg_lo_A": 115, "seg_hi_A": 200}),
    "Act.b": Case("INV_X1", "Act.b", at={"act_lo_MN0": 21}, past={"act_lo_MN0": 20}),
    # Via1 and Metal2: the output takes two pieces, the first on track 1, joined by
    # Metal2 on the first Metal2 track (x = 48) through a Via1 on each piece.
    "V1.a": Case("INV_X1", "V1.a", at={**M2, "via_size": 38}, past={**M2, "via_size": 39}),
    "V1.b": Case("INV_X1", "V1.b", at=M2, past=M2,
                 template={'"V1.b"': 290}, template_past={'"V1.b"': 295}),
    "V1.c": Case("INV_X1", "V1.c", at={**M2, "via_y_Y_0": 65}, past={**M2, "via_y_Y_0": 64}),
    "V1.c1": Case("INV_X1", "V1.c1", at={**M2, "seg_lo_Y": 19}, past={**M2, "seg_lo_Y": 20}),
    "M2.a": Case("INV_X1", "M2.a", at={**M2, "m2_width": 40}, past={**M2, "m2_width": 39}),
    "M2.b": Case("INV_X1", "M2.b", at={**M2, "m2_width": 54}, past={**M2, "m2_width": 55}),
    "M2.c": Case("INV_X1", "M2.c", at={**M2, "m2_width": 40}, past={**M2, "m2_width": 40},
                 template_past={'"M2.c"': 10}),
    "M2.c1": Case("INV_X1", "M2.c1", at={**M2, "m2_lo_Y": 55}, past={**M2, "m2_lo_Y": 56}),
    "M2.d": Case("INV_X1", "M2.d", at={**M2, "trk2_Y": 2, "m2_lo_Y": 55, "m2_hi_Y": 199},
                 past={**M2, "trk2_Y": 2, "m2_lo_Y": 55, "m2_hi_Y": 198}),
    "pSD.c": Case("INV_X1", "pSD.c", at={"act_lo_MP0": 36}, past={"act_lo_MP0": 35}),
    # Width steps: BUF_X2's input stage (line 0) is narrower than the output fingers
    # (lines 1 and 2, in that order). Where they share a contact column, the wider active
    # stops Gat.d short of the input gate, 44 grid steps from the column centre.
    "Gat.d-step-N-wide-right": Case("BUF_X2", "Gat.d",
                                    at={**STEP_RIGHT, "shc_N_0": 1, "col_hi_MN0": 174, "line_x_0": 104},
                                    past={**STEP_RIGHT, "shc_N_0": 1, "col_hi_MN0": 174, "line_x_0": 105}),
    "Gat.d-step-N-wide-left": Case("BUF_X2", "Gat.d",
                                   at={**STEP_LEFT, "shc_N_1": 1, "col_lo_MN0": 279, "line_x_0": 323},
                                   past={**STEP_LEFT, "shc_N_1": 1, "col_lo_MN0": 279, "line_x_0": 322}),
    "Gat.d-step-P-wide-right": Case("BUF_X2", "Gat.d",
                                    at={**STEP_RIGHT, "shc_P_0": 1, "col_hi_MP0": 174, "line_x_0": 104},
                                    past={**STEP_RIGHT, "shc_P_0": 1, "col_hi_MP0": 174, "line_x_0": 105}),
}


# HELPERS
def edit_template(path, edits):
    text = (ROOT / "template.toml").read_text()
    for key, value in edits.items():
        text, count = re.subn(rf"^{re.escape(key)} = \d+", f"{key} = {value}", text, flags=re.MULTILINE)
        assert count == 1, f"{key} is not set exactly once in template.toml"
    path.write_text(text)
    return path


def write_model(tmp_path, case, past):
    edits = dict(case.template)
    pins = case.at
    if past:
        edits.update(case.template_past)
        pins = case.past
    template = edit_template(tmp_path / "template.toml", edits)
    command = [str(THRESH), "model", "--template", str(template), "--library", str(LIBRARY),
               "--out", str(tmp_path), case.cell]
    for name, value in pins.items():
        command += ["--fix", f"{name}={value}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return tmp_path / "model"


def solve(model, out):
    command = [sys.executable, str(RUNNER), str(model), "--out", str(out)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


# LIMITS
@pytest.mark.parametrize("solver", SOLVERS)
@pytest.mark.parametrize("name", CASES)
def test_accepted_at_limit(tmp_path, name, solver):
    case = CASES[name]
    model = write_model(tmp_path, case, past=False) / f"{case.cell}.{SOLVERS[solver]}"
    result = solve(model, tmp_path / "solve")
    assert result.returncode == 0, result.stderr

    report = json.loads((tmp_path / "solve" / f"{case.cell}.{solver}.json").read_text())
    assert report["status"] == "optimal"
    for variable, value in case.at.items():
        assert report["values"][variable] == value


@pytest.mark.parametrize("solver", SOLVERS)
@pytest.mark.parametrize("name", CASES)
def test_rejected_past_limit(tmp_path, name, solver):
    case = CASES[name]
    model = write_model(tmp_path, case, past=True) / f"{case.cell}.{SOLVERS[solver]}"
    result = solve(model, tmp_path / "solve")
    assert result.returncode == 1
    assert result.stderr.strip() == f"run_solver: {case.cell}: {solver}: infeasible model"
    assert not list(tmp_path.glob("solve/*.json"))


@pytest.mark.parametrize("name", CASES)
def test_rejection_names_rule(tmp_path, name):
    z3 = pytest.importorskip("z3")
    case = CASES[name]
    text = (write_model(tmp_path, case, past=True) / f"{case.cell}.smt2").read_text()

    # A plain solver gives an unsat core, so the objective is left out.
    solver = z3.Solver()
    solver.from_string("\n".join(line for line in text.splitlines() if not line.startswith("(minimize")))
    assert solver.check() == z3.unsat
    core = [str(label).strip("|") for label in solver.unsat_core()]
    assert any(label.startswith(case.group + ".") for label in core), core
