import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from random_sdf import CELLS, write_sdf

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "demo" / "tb" / "ncl_demo_tb.v"
NETLIST = ROOT / "demo" / "rtl" / "ncl_demo.v"
WORK = ROOT / "build" / "demo_sim"

SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)
COUNT = 200
FULL_TOKENS = 2  # a four-stage Muller pipeline holds two tokens
SEED_TIMEOUT_S = 60

STARTUP = re.compile(r"startup seed=(\d+) (ok|fail stages=[01xz]{4})")
ERROR = re.compile(r"error seed=(-?\d+) at=(\d+\.\d{3}) (\S.*)")
RESULT = re.compile(
    r"result seed=(?P<seed>\d+) done=(?P<done>\d+) count=(?P<count>\d+) sent=(?P<sent>\d+)"
    r" errors=(?P<errors>\d+) fill=(?P<fill>\d+) empties=(?P<empties>\d+)"
    r" finish_ns=(?P<finish_ns>\d+\.\d{3}) end_ns=(?P<end_ns>\d+\.\d{3})")


def parse(seed, count, text):
    """Figures of one seed's run and the list of what is wrong with it."""
    problems, errors = [], []
    startups, results = [], []
    for line in text.splitlines():
        if match := STARTUP.fullmatch(line):
            startups.append(match)
        elif match := ERROR.fullmatch(line):
            errors.append(f"{match.group(3)} at {match.group(2)} ns")
        elif match := RESULT.fullmatch(line):
            results.append(match)
        else:
            problems.append(f"unparsed line {line!r}")

    if len(startups) != 1:
        problems.append(f"{len(startups)} start-up lines")
    elif startups[0].group(2) != "ok":
        problems.append(f"start-up {startups[0].group(2)}")
    if len(results) != 1:
        problems.append(f"{len(results)} result lines")
        problems += errors[:1]
        return None, problems

    figures = {key: float(value) if key.endswith("_ns") else int(value)
               for key, value in results[0].groupdict().items()}
    if figures["seed"] != seed or any(int(match.group(1)) != seed for match in startups):
        problems.append("wrong seed in output")
    if figures["count"] != count:
        problems.append(f"count {figures['count']} against {count}")
    if figures["done"] != count:
        problems.append(f"shortfall of {count - figures['done']}")
    if figures["sent"] != count:
        problems.append(f"source finished {figures['sent']} of {count}")
    if figures["errors"] or errors:
        first = f", first {errors[0]}" if errors else ""
        problems.append(f"{max(figures['errors'], len(errors))} protocol errors{first}")
    if not problems and (figures["fill"] < FULL_TOKENS or figures["empties"] == 0):
        problems.append("pipeline never filled and drained")
    return figures, problems


def compile_bench(netlist, work):
    image = work / "ncl_demo_tb.vvp"
    sources = [BENCH, netlist, *sorted(CELLS.glob("*.v"))]
    command = ["iverilog", "-gspecify", "-ginterconnect", "-s", "ncl_demo_tb", "-o", str(image),
               *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(done.stdout + done.stderr)
    if done.returncode != 0:
        return None
    return image


def run_seed(image, netlist, seed, count, work):
    sdf = work / f"seed_{seed}.sdf"
    write_sdf(netlist, seed, sdf)
    command = ["vvp", "-n", str(image), f"+seed={seed}", f"+count={count}", f"+sdf={sdf}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=SEED_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return None, [f"vvp ran over {SEED_TIMEOUT_S} s"]

    figures, problems = parse(seed, count, done.stdout + done.stderr)
    if done.returncode != 0:
        problems.insert(0, f"vvp exited with {done.returncode}")
    return figures, problems


def summary(seed, count, figures, problems):
    if figures is None:
        line = f"seed {seed}: no result"
    else:
        finish = f" by {figures['finish_ns']:.1f} ns" if figures["done"] else ""
        line = (f"seed {seed}: {figures['done']} of {count} handshakes{finish}"
                f" (run ends {figures['end_ns']:.1f} ns), fill {figures['fill']},"
                f" emptied {figures['empties']} times")
    if problems:
        return f"{line}: FAIL, {'; '.join(problems[:3])}"
    return f"{line}: pass"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gate-level handshake runs of ncl_demo in Icarus Verilog")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--seeds", type=int, nargs="+", default=SEEDS)
    parser.add_argument("--count", type=int, default=COUNT)
    parser.add_argument("--work", type=Path, default=WORK)
    options = parser.parse_args(argv)
    start = time.monotonic()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"demo sim: {tool} not found", file=sys.stderr)
            return 1

    options.work.mkdir(parents=True, exist_ok=True)
    image = compile_bench(options.netlist.resolve(), options.work)
    if image is None:
        print("demo sim: compile failed", file=sys.stderr)
        return 1

    failed = 0
    for seed in options.seeds:
        figures, problems = run_seed(image, options.netlist, seed, options.count, options.work)
        print(summary(seed, options.count, figures, problems))
        failed += bool(problems)

    passed = len(options.seeds) - failed
    print(f"demo sim: {passed} of {len(options.seeds)} seeds pass, {time.monotonic() - start:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
