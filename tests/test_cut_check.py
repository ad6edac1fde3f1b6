import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
THRESH = Path(os.environ.get("THRESH", ROOT / "target" / "release" / "thresh"))
CHECK = ROOT / "solve" / "cut_check.py"
LIBRARY = ROOT / "tests" / "cases" / "model" / "library.toml"

sys.path.insert(0, str(ROOT / "solve"))
import start_file  # noqa: E402


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """INV_X1's build report and its start searched without the cut, as make starts writes it."""
    out = tmp_path_factory.mktemp("built")
    made = subprocess.run([str(THRESH), "model", "--library", str(LIBRARY), "--out", str(out), "INV_X1"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert made.returncode == 0, made.stderr
    solved = subprocess.run([sys.executable, str(ROOT / "solve/solve_cell.py"), str(out / "model"), "INV_X1", "cpsat",
                             "--out", str(out / "solve"), "--search"], cwd=ROOT, capture_output=True, text=True,
                            timeout=120)
    assert solved.returncode == 0, solved.stderr
    assert start_file.main(["INV_X1", "--solvers", "cpsat", "--drop", "cut", "--models", str(out / "model"),
                            "--work", str(out / "starts"), "--out", str(out / "nocut"), "--library", str(LIBRARY),
                            "--thresh", str(THRESH), "--pending", str(out / "no-pending")]) == 0
    return out


def copy(built, tmp_path, width=None):
    for folder in ("model", "solve", "nocut"):
        shutil.copytree(built / folder, tmp_path / folder)
    if width is not None:
        path = tmp_path / "solve" / "INV_X1.cpsat.json"
        report = json.loads(path.read_text())
        report["width_sites"] = width
        path.write_text(json.dumps(report))


def check(tmp_path, *cells, options=()):
    command = [sys.executable, str(CHECK), *cells, "--models", str(tmp_path / "model"), "--solve", str(tmp_path / "solve"),
               "--starts", str(tmp_path / "nocut"), "--out", str(tmp_path / "cut"), "--library", str(LIBRARY), *options]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)


def test_the_start_without_the_cut_was_searched_widest_first(built):
    start = json.loads((built / "nocut" / "INV_X1.cpsat.json").read_text())
    assert (start["width_sites"], start["drops"], start["certificates"], start["unproven"]) == (3, ["cut"], [], [])


# INV_X1 routes without Metal2 rows, so the row part of the check always fails on it alone.
def test_same_width_without_the_cut_held_with_it_and_no_row_solution(built, tmp_path):
    copy(built, tmp_path)
    result = check(tmp_path, "INV_X1")
    assert "INV_X1            3        3    no  feasible" in result.stdout
    assert result.returncode == 1
    assert "no solution without the cut uses a Metal2 row" in result.stderr


def test_a_width_that_differs_fails(built, tmp_path):
    copy(built, tmp_path, width=4)
    result = check(tmp_path, "INV_X1")
    assert result.returncode == 1
    assert "INV_X1: 4 sites with the cut, 3 without" in result.stderr


def test_a_missing_build_report_fails(built, tmp_path):
    copy(built, tmp_path)
    (tmp_path / "solve" / "INV_X1.cpsat.json").unlink()
    result = check(tmp_path, "INV_X1")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_a_missing_start_without_the_cut_fails(built, tmp_path):
    copy(built, tmp_path)
    (tmp_path / "nocut" / "INV_X1.cpsat.json").unlink()
    result = check(tmp_path, "INV_X1")
    assert result.returncode == 1
    assert "searched without the cut; run make starts" in result.stderr


def test_a_start_without_the_cut_that_does_not_hold_fails(built, tmp_path):
    copy(built, tmp_path)
    path = tmp_path / "nocut" / "INV_X1.cpsat.json"
    start = json.loads(path.read_text())
    start["values"]["line_x_0"] = start["values"].get("line_x_0", 0) + 1
    path.write_text(json.dumps(start))
    result = check(tmp_path, "INV_X1")
    assert result.returncode == 1
    assert "the start without the cut does not hold" in result.stderr and "run make starts" in result.stderr


def test_a_listed_miss_is_printed_and_a_passing_one_fails(built, tmp_path):
    copy(built, tmp_path, width=4)
    result = check(tmp_path, "INV_X1", options=("--miss", "INV_X1"))
    assert "miss: INV_X1: 4 sites with the cut, 3 without (listed)" in result.stdout
    assert "no solution without the cut uses a Metal2 row" in result.stderr
    assert result.returncode == 1


def test_a_miss_of_no_cell_is_refused(tmp_path):
    result = check(tmp_path, "INV_X1", options=("--miss", "TH22_X1"))
    assert result.returncode == 2


def test_the_cells_own_start_is_refused(built, tmp_path):
    # A start searched with the cut in holds without it and with it by construction (design review Z5).
    copy(built, tmp_path)
    report = json.loads((tmp_path / "solve" / "INV_X1.cpsat.json").read_text())
    own = start_file.start_of(report, tmp_path / "solve" / "INV_X1.cpsat.json", "INV_X1", "cpsat")
    (tmp_path / "nocut" / "INV_X1.cpsat.json").write_text(json.dumps(own))
    result = check(tmp_path, "INV_X1")
    assert result.returncode == 1
    assert "was searched without the groups [], and this build drops ['cut']" in result.stderr


def test_a_listed_miss_leaves_the_row_check_in(built, tmp_path):
    copy(built, tmp_path)
    result = check(tmp_path, "INV_X1", "TH22_X1", options=("--miss", "TH22_X1"))
    assert "miss: TH22_X1: cannot read" in result.stdout
    assert "no solution without the cut uses a Metal2 row" in result.stderr
    assert result.returncode == 1
