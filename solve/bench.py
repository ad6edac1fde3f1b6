"""Scaling study: every network of a library with both solvers, proven by the placement bound.

Not a timed test. Each solve runs on one worker with the fixed seed and the runner's count
limits; solves run side by side, one a core. A network that is not proven, or takes longer
than the goal, is printed as a miss.
"""
import argparse
import json
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GOAL_S = 60


def one(job):
    # A fresh process for each solve, as in the build: z3 keeps terms of earlier solves in its
    # context, and they change its search.
    models, out, cell, solver = job
    start = time.monotonic()
    result = subprocess.run([sys.executable, str(ROOT / "solve/solve_cell.py"), str(models), cell, solver, "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        lines = result.stderr.strip().splitlines() or [f"exit {result.returncode}"]
        return cell, solver, "failed: " + lines[-1].split(f"{solver}: ", 1)[-1], None, None, "", seconds
    report = json.loads((out / f"{cell}.{solver}.json").read_text())
    return cell, solver, "proven", report["width_sites"], report["bound"], report["proof"], seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="solve.bench")
    parser.add_argument("--library", type=Path, default=ROOT / "tests/cases/scaling/library.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "build/bench-solve")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)

    library = tomllib.loads(args.library.read_text())
    cells = [c["name"] for c in library["cell"] if c["kind"] == "logic"]
    thresh = os.environ.get("THRESH", str(ROOT / "target/release/thresh"))
    made = subprocess.run([thresh, "model", "--library", str(args.library), "--out", str(args.out)],
                          cwd=ROOT, capture_output=True, text=True)
    if made.returncode != 0:
        print(made.stderr, file=sys.stderr)
        return 1
    devices = {}
    for line in subprocess.run([thresh, "netlist", "--library", str(args.library)], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.splitlines():
        if line.startswith(".SUBCKT"):
            name = line.split()[1]
            devices[name] = 0
        elif line.startswith("M"):
            devices[name] += 1

    jobs = [(args.out / "model", args.out / "solve", cell, solver) for cell in cells for solver in ("cpsat", "z3")]
    done = {}
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(one, job): job for job in jobs}
        for future in as_completed(futures):
            result = future.result()
            done[futures[future]] = result
            print(f"bench: {result[0]} {result[1]}: {result[2]} in {result[6]:.1f} s", file=sys.stderr, flush=True)
    results = [done[job] for job in jobs]

    print(f"{'network':<10} {'devices':>7} {'solver':<6} {'status':<8} {'width':>5} {'bound':>5} {'time s':>7}  proof")
    misses = []
    for cell, solver, status, width, bound, proof, seconds in results:
        shown = status if status == "proven" else "failed"
        print(f"{cell:<10} {devices[cell]:>7} {solver:<6} {shown:<8} {width or '-':>5} {bound or '-':>5} {seconds:>7.1f}  {proof}")
        if status != "proven":
            misses.append(f"{cell} {solver}: {status}")
        elif seconds > GOAL_S:
            misses.append(f"{cell} {solver}: {seconds:.0f} s, over the {GOAL_S} s goal")
    for miss in misses:
        print(f"miss: {miss}")
    print(f"{len(results) - len(misses)} of {len(results)} solves proven within {GOAL_S} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
