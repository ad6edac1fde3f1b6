"""Scaling study: every network of a library searched by placement from scratch with both solvers.

Not a timed test. Each search runs as make starts does without a start, but from the bound up: the fixed
seed, the runner's pinned CP-SAT search (run_solver.WORKERS and run_solver.INTERLEAVE_BATCH) and the loop's
count limits (search.LIMITS). Only the number of solve_cell runs side by side follows the cores, which changes
wall time and never a result. The search goes on past a width that it leaves undecided. For every network and
solver it prints the placement bound, the routed width, the proof of each narrower width or the widths left
undecided, the loop's solves at each width and the wall and core time. A failure, an undecided width and every
solve longer than the goal are misses.

Last, TH22_X1 of cells/library.toml is solved by CP-SAT under `taskset -c 0,1` and on all cores, with the
same seed and settings, and the two solution files' values are compared.
"""
import argparse
import json
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "solve"))
from run_solver import (INTERLEAVE_BATCH, WORKERS, SolveError, load_report, non_negative,  # noqa: E402
                        positive_time)
from search import LIMITS  # noqa: E402
from solve_cell import loop_limit  # noqa: E402

GOAL_S = 60
SOLVERS = ("cpsat", "z3")
CORES_CELL = "TH22_X1"


def cores():
    """Cores this process may run on; only the number of solves side by side follows it."""
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1


def solve(models, out, cell, solver, options=(), prefix=()):
    """One solve_cell run in a fresh process, as in the build. Returns its report (or None), the
    solves from its trace, and the last line of its errors."""
    trace = out / "trace" / f"{cell}.{solver}.jsonl"
    trace.unlink(missing_ok=True)
    command = [*prefix, sys.executable, str(ROOT / "solve/solve_cell.py"), str(models), cell, solver,
               "--out", str(out), "--trace", str(trace), *options]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    solves = []
    if trace.exists():
        solves = [json.loads(line) for line in trace.read_text().splitlines() if line.strip()]
    error = None
    report = None
    if result.returncode != 0:
        lines = result.stderr.strip().splitlines() or [f"exit {result.returncode}"]
        error = lines[-1].split(f"{solver}: ", 1)[-1]
    else:
        try:
            report = load_report(out / f"{cell}.{solver}.json")
        except SolveError as failure:
            error = str(failure)
    return {"cell": cell, "solver": solver, "report": report, "solves": solves, "error": error}


def status_of(report):
    if not report:
        return "failed"
    return "routed" if report.get("undecided_at") else "proven"


def one(job):
    return solve(*job)


def bound_of(solves):
    found = [s for s in solves if s["step"] == "bound" and s["status"] in ("optimal", "feasible")]
    return found[0]["found"] if found else None


ROUTED = ("route", "retry", "whole", "start")


def routed_of(solves, error):
    """The width that the search routed, or where it stopped undecided."""
    for entry in solves:
        if entry["step"] in ROUTED and entry["status"] == "feasible":
            return str(entry["width"])
    widths = [s["width"] for s in solves if s["width"] is not None and s["step"] not in ("count", "draw")]
    if not widths:
        return "-"
    return f"undecided at {widths[-1]}" if error else f">{widths[-1]}"


def counts_of(solves):
    """Solves of the search at each width: master, routing, retried, core checks and whole-model solves, and the
    cuts (a routing solve refused under its placement)."""
    counts = {}
    for entry in solves:
        if entry["width"] is None or entry["step"] in ("bound", "count", "draw"):
            continue
        row = counts.setdefault(entry["width"], {"master": 0, "route": 0, "retry": 0, "core": 0, "whole": 0,
                                                 "refused": 0, "limit": 0})
        if entry["step"] in row:
            row[entry["step"]] += 1
        if entry["step"] in ("route", "retry") and entry["status"] == "infeasible":
            row["refused"] += 1
        if entry["step"] == "retry" and entry["status"] == "limit":
            row["limit"] += 1
    return counts


def devices_of(thresh, library):
    devices = {}
    listing = subprocess.run([thresh, "netlist", "--library", str(library)], cwd=ROOT,
                             capture_output=True, text=True)
    for line in listing.stdout.splitlines():
        if line.startswith(".SUBCKT"):
            name = line.split()[1]
            devices[name] = 0
        elif line.startswith("M"):
            devices[name] += 1
    return devices


def scaling(args, thresh):
    library = tomllib.loads(args.library.read_text())
    cells = [c["name"] for c in library["cell"] if c["kind"] == "logic"]
    if args.cells:
        unknown = sorted(set(args.cells) - set(cells))
        if unknown:
            print(f"bench: {args.library} has no network {', '.join(unknown)}", file=sys.stderr)
            return None
        cells = [c for c in cells if c in args.cells]
    made = subprocess.run([thresh, "model", "--library", str(args.library), "--out", str(args.out), *cells],
                          cwd=ROOT, capture_output=True, text=True)
    if made.returncode != 0:
        print(made.stderr, file=sys.stderr)
        return None
    devices = devices_of(thresh, args.library)

    # Each solver searches on its own, so every run goes into one pool.
    common = ("--thresh", thresh, "--library", str(args.library), "--search", "--past-undecided", *args.options)
    jobs = [(args.out / "model", args.out / "solve", cell, solver, common) for cell in cells for solver in args.solvers]
    done = {}
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(one, job): job for job in jobs}
        for future in as_completed(futures):
            result = future.result()
            done[(result["cell"], result["solver"])] = result
            status = "failed: " + result["error"] if result["error"] else status_of(result["report"])
            print(f"bench: {result['cell']} {result['solver']}: {status}", file=sys.stderr, flush=True)
    results = [done[(cell, solver)] for cell in cells for solver in args.solvers if (cell, solver) in done]

    print(f"{'network':<10} {'devices':>7} {'solver':<6} {'status':<8} {'bound':>5} {'routed':>16} "
          f"{'wall s':>7} {'core s':>7}  proof")
    misses = []
    for result in results:
        cell, solver, report, solves = result["cell"], result["solver"], result["report"], result["solves"]
        wall = sum(s["wall_seconds"] for s in solves)
        core = sum(s["core_seconds"] for s in solves)
        status = status_of(report)
        proof = report["proof"] if report else result["error"]
        print(f"{cell:<10} {devices.get(cell, '-'):>7} {solver:<6} {status:<8} {bound_of(solves) or '-':>5} "
              f"{routed_of(solves, result['error']):>16} {wall:>7.1f} {core:>7.1f}  {proof}")
        for width, row in sorted(counts_of(solves).items()):
            at = [s for s in solves if s["width"] == width and s["step"] not in ("count", "draw")]
            print(f"{'':<10} {'':>7} {'':<6}   at {width}: {row['master']} master, {row['route']} routing "
                  f"({row['refused']} refused, {row['retry']} retried, {row['limit']} at the limit twice), "
                  f"{row['core']} core checks, {row['whole']} whole; "
                  f"{sum(s['wall_seconds'] for s in at):.1f} s, {sum(s['core_seconds'] for s in at):.1f} core-s")
        for entry in solves:
            if entry["wall_seconds"] > GOAL_S:
                where = f"at {entry['width']}" if entry["width"] is not None else "optimised"
                misses.append(f"{cell} {solver}: {entry['step']} {where}: {entry['wall_seconds']:.0f} s, "
                              f"over the {GOAL_S} s goal")
        if not report:
            misses.append(f"{cell} {solver}: {result['error']}")
        elif report.get("undecided_at"):
            misses.append(f"{cell} {solver}: routed at {report['width_sites']} sites, but undecided at "
                          f"{', '.join(map(str, report['undecided_at']))}")
    for miss in misses:
        print(f"miss: {miss}")
    slow = sum(1 for m in misses if "goal" in m)
    failed = sum(1 for r in results if not r["report"])
    open_widths = sum(1 for r in results if r["report"] and r["report"].get("undecided_at"))
    print(f"{len(results) - failed - open_widths} of {len(results)} runs proven, {open_widths} routed above an "
          f"undecided width, {failed} failed, {slow} solves over the {GOAL_S} s goal")
    return misses


def differing(first, second):
    """Names of the variables whose values differ, grouped by their name with the digits taken out."""
    names = sorted(set(first) | set(second))
    differ = [name for name in names if first.get(name) != second.get(name)]
    kinds = {}
    for name in differ:
        kind = "".join("N" if c.isdigit() else c for c in name)
        kind = kind.replace("NN", "N").replace("NN", "N")
        kinds[kind] = kinds.get(kind, 0) + 1
    return differ, kinds


def same_on_cores(args, thresh):
    """TH22_X1 by CP-SAT on cores 0 and 1 and on all cores: the pinned search must give one solution.
    Each solution is drawn as well, and the two GDS files are compared byte for byte."""
    out = args.out / "cores"
    made = subprocess.run([thresh, "model", "--out", str(out), CORES_CELL], cwd=ROOT, capture_output=True, text=True)
    if made.returncode != 0:
        return [f"{CORES_CELL} cores: thresh model failed: {made.stderr.strip()}"]
    if shutil.which("taskset") is None:
        return [f"{CORES_CELL} cores: taskset is not installed"]
    runs = {}
    for name, prefix in (("cores 0,1", ["taskset", "-c", "0,1"]), (f"all {cores()} cores", [])):
        folder = out / name.replace(" ", "_").replace(",", "_")
        options = ("--thresh", thresh, "--search", *args.options)
        result = solve(out / "model", folder / "solve", CORES_CELL, "cpsat", options, prefix)
        runs[name] = result
        report = result["report"]
        if not report:
            print(f"{CORES_CELL} cpsat on {name}: failed: {result['error']}")
            continue
        wall = sum(s["wall_seconds"] for s in result["solves"])
        core = sum(s["core_seconds"] for s in result["solves"])
        print(f"{CORES_CELL} cpsat on {name}: {report['width_sites']} sites, objective {report['objective']}, "
              f"{wall:.1f} s, {core:.1f} core-s, workers {report['workers']}, "
              f"batch {report['interleave_batch_size']}")
        drawn = subprocess.run([thresh, "draw", "--out", str(folder), CORES_CELL], cwd=ROOT,
                               capture_output=True, text=True)
        result["gds"] = folder / "gds" / f"{CORES_CELL}.gds" if drawn.returncode == 0 else None
        if drawn.returncode != 0:
            print(f"{CORES_CELL} draw of the solution on {name} failed: {drawn.stderr.strip()}")
    reports = [r["report"] for r in runs.values()]
    both = " and ".join(runs)
    if not all(reports):
        return [f"{CORES_CELL} cores: a run failed, so the solutions cannot be compared"]
    differ, kinds = differing(reports[0]["values"], reports[1]["values"])
    misses = []
    if differ:
        listed = ", ".join(f"{count} {kind}" for kind, count in sorted(kinds.items()))
        print(f"{CORES_CELL} solution values on {both}: different, {len(differ)} of {len(reports[0]['values'])} "
              f"({listed})")
        misses.append(f"{CORES_CELL}: the solution values on {both} differ")
    else:
        print(f"{CORES_CELL} solution values on {both}: same")
    layouts = [r.get("gds") for r in runs.values()]
    if all(layouts):
        same = layouts[0].read_bytes() == layouts[1].read_bytes()
        print(f"{CORES_CELL} drawn GDS on {both}: {'same' if same else 'different'}")
        if not same:
            misses.append(f"{CORES_CELL}: the layouts drawn on {both} differ")
    else:
        misses.append(f"{CORES_CELL}: a solution could not be drawn, so the layouts cannot be compared")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="solve.bench")
    parser.add_argument("--library", type=Path, default=ROOT / "tests/cases/scaling/library.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "build/bench-solve")
    parser.add_argument("--jobs", type=int, default=max(1, cores() // WORKERS),
                        help="solve_cell runs side by side (wall time only; default cores / workers)")
    parser.add_argument("--cells", nargs="+", help="only these networks")
    parser.add_argument("--solvers", nargs="+", choices=SOLVERS, default=list(SOLVERS))
    parser.add_argument("--no-cores", action="store_true", help="skip the TH22_X1 run on two cores and on all")
    parser.add_argument("--no-scaling", action="store_true", help="only the TH22_X1 run on two cores and on all")
    parser.add_argument("--dettime", type=positive_time, help="solve_cell's --dettime (its default if not given)")
    parser.add_argument("--draw-dettime", type=positive_time, help="solve_cell's --draw-dettime")
    parser.add_argument("--rlimit", type=non_negative, help="solve_cell's --rlimit")
    parser.add_argument("--limit", action="append", default=[], help="solve_cell's --limit KEY=VALUE")
    args = parser.parse_args(argv)
    args.options = []
    for option in ("dettime", "draw_dettime", "rlimit"):
        if getattr(args, option) is not None:
            args.options += ["--" + option.replace("_", "-"), str(getattr(args, option))]
    limits = dict(LIMITS)
    for limit in args.limit:
        try:
            key, value = loop_limit(limit)
        except argparse.ArgumentTypeError as error:
            parser.error(str(error))
        limits[key] = value
        args.options += ["--limit", limit]
    args.out = args.out.resolve()
    thresh = os.environ.get("THRESH", str(ROOT / "target/release/thresh"))
    print(f"bench: CP-SAT on {WORKERS} worker(s), interleave batch {INTERLEAVE_BATCH}; loop limits "
          f"{json.dumps(limits, sort_keys=True)}; {args.jobs} solve_cell runs side by side on {cores()} cores",
          file=sys.stderr)
    misses = []
    if not args.no_scaling:
        found = scaling(args, thresh)
        if found is None:
            return 1
        misses += found
    if not args.no_cores:
        found = same_on_cores(args, thresh)
        for miss in found:
            print(f"miss: {miss}")
        misses += found
    print(f"{len(misses)} misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
