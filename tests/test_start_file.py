import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
THRESH = Path(os.environ.get("THRESH", ROOT / "target" / "release" / "thresh"))
LIBRARY = ROOT / "tests" / "cases" / "model" / "library.toml"

sys.path.insert(0, str(ROOT / "solve"))
import start_file  # noqa: E402
from search import CertificateError, digest, version  # noqa: E402


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    out = tmp_path_factory.mktemp("models")
    made = subprocess.run([str(THRESH), "model", "--library", str(LIBRARY), "--out", str(out), "INV_X1"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert made.returncode == 0, made.stderr
    return out / "model"


def starts(models, tmp_path, *options, solvers=("cpsat",)):
    return start_file.main(["INV_X1", "--solvers", *solvers, "--models", str(models), "--work", str(tmp_path / "work"),
                            "--out", str(tmp_path / "starts"), "--library", str(LIBRARY), "--thresh", str(THRESH),
                            "--pending", str(tmp_path / "pending"), *options])


def test_a_new_start_is_searched_widest_first_then_kept(models, tmp_path, capsys):
    assert starts(models, tmp_path) == 0
    path = tmp_path / "starts" / "INV_X1.cpsat.json"
    written = path.read_text()
    start = json.loads(written)
    assert (start["width_sites"], start["certificates"], start["unproven"]) == (3, [], [])
    report = json.loads((tmp_path / "work" / "search" / "INV_X1.cpsat.json").read_text())
    assert [(entry["width"], entry["by"]) for entry in report["search"]] == [
        (7, "wider"), (6, "wider"), (5, "wider"), (4, "wider"), (3, "search")]
    capsys.readouterr()

    assert starts(models, tmp_path) == 0
    assert "INV_X1: cpsat: kept, the build holds it" in capsys.readouterr().out
    assert path.read_text() == written


def test_a_start_the_build_refuses_is_searched_again(models, tmp_path, capsys):
    assert starts(models, tmp_path) == 0
    path = tmp_path / "starts" / "INV_X1.cpsat.json"
    written = path.read_text()
    start = json.loads(written)
    start["values"]["line_x_0"] = start["values"].get("line_x_0", 0) + 1
    path.write_text(json.dumps(start))
    capsys.readouterr()
    assert starts(models, tmp_path) == 0
    assert "searched again, the build refuses the start" in capsys.readouterr().out
    assert path.read_text() == written


def test_a_core_that_no_longer_holds_is_not_committed(models, tmp_path):
    # INV_X1 routes at 3 sites, so any core there is routed when it is solved again.
    assert starts(models, tmp_path) == 0
    full = tmp_path / "work" / "width" / "cpsat" / "model" / "INV_X1.3.pbtxt"
    certificate = {"width": 3, "solver": "cpsat", "cuts": [{"core": {"flip_MN0": 0}}],
                   "models": {"full": digest(full), "master": digest(models / "INV_X1.master.pbtxt")},
                   "version": version("cpsat")}
    args = type("Args", (), {"work": tmp_path / "work", "models": models})
    with pytest.raises(CertificateError, match="the core of cut 0 no longer holds"):
        start_file.rechecked(args, "INV_X1", "cpsat", {"certificates": [certificate]})


def test_a_z3_search_with_its_row_is_not_started(models, tmp_path, capsys):
    (tmp_path / "pending").write_text("plan:model:z3_search:INV_X1  z3 has not routed it\n")
    assert starts(models, tmp_path, solvers=("z3",)) == 0
    assert "not searched while the row plan:model:z3_search:INV_X1 stands" in capsys.readouterr().out
    assert not (tmp_path / "starts").exists()


def test_a_failed_search_writes_no_start(models, tmp_path, capsys):
    assert starts(models, tmp_path, "--option=--dettime=1e-9") == 1
    assert "INV_X1: cpsat: the search failed" in capsys.readouterr().err
    assert not (tmp_path / "starts").exists()


def test_no_jobs_is_refused(models, tmp_path):
    with pytest.raises(SystemExit) as raised:
        starts(models, tmp_path, "--jobs", "0")
    assert raised.value.code == 2


def test_from_the_bound_the_search_goes_up(models, tmp_path):
    assert starts(models, tmp_path, "--from-bound") == 0
    report = json.loads((tmp_path / "work" / "search" / "INV_X1.cpsat.json").read_text())
    assert [(entry["width"], entry["by"]) for entry in report["search"]] == [(3, "search")]
