import json
import os
import re
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "demo" / "tb" / "run.py"
GENERATOR = ROOT / "demo" / "tb" / "random_sdf.py"
NETLIST = ROOT / "demo" / "rtl" / "ncl_demo.v"
FAULTS = ROOT / "tests" / "faults"


def run(work, *options, env=None):
    command = [sys.executable, str(RUNNER), "--work", str(work), *options]
    return subprocess.run(command, capture_output=True, text=True, timeout=120, env=env)


def seed_lines(result):
    return [line for line in result.stdout.splitlines() if line.startswith("seed ")]


# CLEAN BLOCK
def test_clean_block_passes_every_seed(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = seed_lines(result)
    assert len(lines) == 8
    for line in lines:
        assert re.fullmatch(r"seed \d+: 200 of 200 handshakes .*: pass", line), line
    assert "8 of 8 seeds pass" in result.stdout


def test_delays_repeat_for_a_seed(tmp_path):
    outputs = []
    for name in ("first.sdf", "second.sdf"):
        done = subprocess.run([sys.executable, str(GENERATOR), str(NETLIST), "3", str(tmp_path / name)],
                              capture_output=True, text=True, check=True)
        outputs.append(done.stdout)
    assert outputs[0] == outputs[1]
    assert (tmp_path / "first.sdf").read_text() == (tmp_path / "second.sdf").read_text()
    instances = re.findall(r"^\s*\w+_X\d+\s+(\w+)", NETLIST.read_text(), flags=re.M)
    assert [line.split()[0] for line in outputs[0].splitlines()] == instances


# PLANTED FAULTS
@pytest.mark.parametrize("fault, reason", [
    ("demo_enable_low", "shortfall of 200"),
    ("demo_enable_own_output", "start-up fail stages=0xxx"),
])
def test_fault_fails(tmp_path, fault, reason):
    patch = FAULTS / f"{fault}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    copy = tmp_path / "demo" / "rtl" / "ncl_demo.v"
    copy.parent.mkdir(parents=True)
    copy.write_text(NETLIST.read_text())
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True)

    result = run(tmp_path / "work", "--netlist", str(copy), "--seeds", "1", "2")
    assert result.returncode == 1
    lines = seed_lines(result)
    assert len(lines) == 2
    for line in lines:
        assert ": FAIL," in line and reason in line, line


# RUNNER FAILURES
GOOD = ["startup seed={seed} ok",
        "result seed={seed} done=200 count=200 sent=200 errors=0 fill=2 empties=9 finish_ns=900.000"
        " end_ns=10030.000"]

OUTPUTS = {
    "garbled": ([GOOD[0], GOOD[1].replace("done=200", "done=2O0")], 0, "unparsed line"),
    "missing": ([GOOD[0]], 0, "0 result lines"),
    "stray": (GOOD + ["SDF ERROR: seed_1.sdf:9: Could not find intermodpath!"], 0, "unparsed line"),
    "error": (["error seed={seed} at=41.250 req_out rose before ack_in fell"] + GOOD, 0,
              "req_out rose before ack_in fell at 41.250 ns"),
    "crash": (GOOD, 134, "vvp exited with 134"),
}


def fake_run(tmp_path, bin_dir, lines, code):
    env = dict(os.environ, PATH=f"{bin_dir}{os.pathsep}{os.environ['PATH']}",
               FAKE_VVP=json.dumps([lines, code]))
    return run(tmp_path / "work", "--seeds", "1", env=env)


@pytest.fixture
def fake_vvp(tmp_path):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    vvp = bin_dir / "vvp"
    vvp.write_text(
        f"#!{sys.executable}\n"
        "import json, os, sys\n"
        "seed = next(arg[6:] for arg in sys.argv if arg.startswith('+seed='))\n"
        "lines, code = json.loads(os.environ['FAKE_VVP'])\n"
        "print('\\n'.join(line.format(seed=seed) for line in lines))\n"
        "sys.exit(code)\n")
    vvp.chmod(vvp.stat().st_mode | stat.S_IXUSR)
    return bin_dir


def test_fake_output_passes_when_whole(tmp_path, fake_vvp):
    result = fake_run(tmp_path, fake_vvp, GOOD, 0)
    assert result.returncode == 0, result.stdout
    assert seed_lines(result) == [
        "seed 1: 200 of 200 handshakes by 900.0 ns (run ends 10030.0 ns), fill 2, emptied 9 times: pass"]


@pytest.mark.parametrize("output", OUTPUTS)
def test_bad_output_fails(tmp_path, fake_vvp, output):
    lines, code, reason = OUTPUTS[output]
    result = fake_run(tmp_path, fake_vvp, lines, code)
    assert result.returncode == 1
    [line] = seed_lines(result)
    assert ": FAIL," in line and reason in line, line


def test_missing_iverilog_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run(tmp_path / "work", env=dict(os.environ, PATH=str(empty)))
    assert result.returncode == 1
    assert "iverilog not found" in result.stderr
