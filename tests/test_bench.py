import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "solve"))
from bench import counts_of, routed_of, status_of  # noqa: E402


def test_a_report_with_an_undecided_width_is_routed_not_proven():
    assert status_of({"width_sites": 6, "undecided_at": [4, 5]}) == "routed"
    assert status_of({"width_sites": 6, "infeasible_at": [3, 4, 5]}) == "proven"
    assert status_of(None) == "failed"


def test_the_routed_width_is_the_first_routed_solve():
    solves = [{"step": "bound", "width": None, "status": "optimal"},
              {"step": "route", "width": 4, "status": "limit"},
              {"step": "route", "width": 5, "status": "feasible"},
              {"step": "draw", "width": 5, "status": "feasible"}]
    assert routed_of(solves, None) == "5"
    assert routed_of(solves[:2], "stopped") == "undecided at 4"


def test_refusals_and_limits_are_counted_by_width():
    solves = [{"step": "master", "width": 4, "status": "feasible"},
              {"step": "route", "width": 4, "status": "infeasible"},
              {"step": "route", "width": 4, "status": "limit"},
              {"step": "retry", "width": 4, "status": "limit"},
              {"step": "master", "width": 5, "status": "feasible"}]
    counts = counts_of(solves)
    assert counts[4]["refused"] == 1 and counts[4]["limit"] == 1 and counts[4]["route"] == 2
    assert counts[5]["master"] == 1 and counts[5]["route"] == 0


def test_a_wrong_loop_limit_is_refused():
    result = subprocess.run([sys.executable, str(ROOT / "solve/bench.py"), "--limit", "master_solves=x",
                             "--no-scaling", "--no-cores"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2 and "'x' is not a number" in result.stderr
