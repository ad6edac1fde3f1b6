"""Writes cells/starts/CELL.SOLVER.json (make starts): each solver's routed solution from its own search (CP-SAT's
drawn one), the certificate of each narrower width that the search proved infeasible, and the narrower widths it
left undecided, listed unproven. A start that the build would hold is kept. Every other is searched, widest first
or from the bound up, and every core of its certificates is solved again before the start is written."""
import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "solve"))
from run_solver import SolveError, load_report, pinned  # noqa: E402
from search import BACKENDS, Loop, check_certificate, check_models, recheck  # noqa: E402
from solve_cell import EXTENSIONS, Run  # noqa: E402

SOLVERS = ("cpsat", "z3")
WIDE = 4  # sites over the placement bound where a search without a start begins


def choices(values):
    """Every non-zero value of the solution; the start holds every other variable at zero."""
    return dict(sorted((name, value) for name, value in values.items() if value != 0))


def start_of(report, source, cell, solver, drops=()):
    if report.get("cell") != cell or "values" not in report:
        raise SolveError(f"{source} holds no solution of {cell}")
    if solver == "cpsat" and "draw" not in report:
        raise SolveError(f"{source} holds no drawn solution of {cell}")
    if "certificates" not in report or "infeasible_at" not in report:
        raise SolveError(f"{source} has no certificates of its narrower widths")
    certificates = report["certificates"]
    widths = [certificate.get("width") if isinstance(certificate, dict) else None for certificate in certificates]
    if widths != report["infeasible_at"]:
        raise SolveError(f"{source}: certificates of {widths} sites, but infeasible at {report['infeasible_at']}")
    for certificate in certificates:
        check_certificate(certificate, certificate["width"], solver)
    searched = {entry["width"]: entry for entry in report.get("search", []) if entry.get("by") == "undecided"}
    unproven = []
    for width in report.get("undecided_at", []):
        entry = searched.get(width, {})
        if not entry.get("reason"):
            raise SolveError(f"{source}: {width} sites are undecided without a reason")
        unproven.append({"width": width, "reason": entry["reason"], "models": entry.get("models"),
                         "version": entry.get("version")})
        check_models(unproven[-1], f"{source}: the undecided width of {width} sites")
    start = {"cell": cell, "solver": solver, "generated_by": "solve/start_file.py (make starts) from its search",
             "width_sites": report["width_sites"], "values": choices(report["values"]), "certificates": certificates,
             "unproven": unproven}
    if drops:
        start["drops"] = list(drops)
    return start


def solve_cell(args, cell, solver, out, options):
    command = [sys.executable, str(ROOT / "solve/solve_cell.py"), str(args.models), cell, solver, "--out", str(out),
               "--thresh", str(args.thresh), "--width-models", str(args.work / "width" / solver), *options]
    if args.library:
        command += ["--library", str(args.library)]
    for group in args.drop:
        command += ["--drop", group]
    made = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = (made.stderr.strip() or made.stdout.strip() or f"exit {made.returncode}").splitlines()
    return made.returncode == 0, lines[-1]


def rechecked(args, cell, solver, report):
    """Every certificate of the search re-checked in full, each core by a routing solve of its own."""
    backend = BACKENDS[solver](1, pinned() if solver == "cpsat" else None)
    run = Run(cell, solver, {}, lambda *_: None)
    ext = EXTENSIONS[solver]
    for certificate in report["certificates"]:
        width = certificate["width"]
        full = args.work / "width" / solver / "model" / f"{cell}.{width}{ext}"
        recheck(Loop(run, backend, args.models / f"{cell}.master{ext}", full, width), certificate)


def one(args, cell, solver):
    """The start of one cell and solver: kept, written, or an error."""
    path = args.out / f"{cell}.{solver}.json"
    if path.exists() and not args.fresh:
        held, line = solve_cell(args, cell, solver, args.work / "held", ["--start", str(path)])
        if held:
            return f"{cell}: {solver}: kept, the build holds it"
        print(f"start_file: {cell}: {solver}: searched again, the build refuses the start: {line}", flush=True)
    trace = args.work / "trace" / f"{cell}.{solver}.jsonl"
    trace.unlink(missing_ok=True)
    order = ["--past-undecided"] if args.from_bound else ["--widest-first", str(WIDE)]
    found, line = solve_cell(args, cell, solver, args.work / "search",
                             ["--search", *order, "--trace", str(trace), *args.option])
    if not found:
        raise SolveError(f"{cell}: {solver}: the search failed: {line}")
    source = args.work / "search" / f"{cell}.{solver}.json"
    report = load_report(source)
    start = start_of(report, source, cell, solver, args.drop)
    rechecked(args, cell, solver, report)
    args.out.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(start, indent=0) + "\n")
    unproven = [entry["width"] for entry in start["unproven"]]
    return (f"{cell}: {solver}: {len(start['values'])} values at {start['width_sites']} sites, "
            f"{len(start['certificates'])} certificates re-checked"
            + (f", unproven at {', '.join(map(str, unproven))} sites" if unproven else ""))


def skipped(pending, cell, solver):
    """A z3 search that the row plan:model:z3_search:CELL leaves open; it runs once the row is removed."""
    if solver != "z3" or not pending.exists():
        return False
    return any(line.split()[:1] == [f"plan:model:z3_search:{cell}"] for line in pending.read_text().splitlines())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="start_file")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--models", type=Path, default=Path("build/model"))
    parser.add_argument("--work", type=Path, default=Path("build/starts"))
    parser.add_argument("--out", type=Path, default=Path("cells/starts"))
    parser.add_argument("--thresh", type=Path, default=ROOT / "target/release/thresh")
    parser.add_argument("--library", type=Path)
    parser.add_argument("--solvers", nargs="+", choices=SOLVERS, default=list(SOLVERS))
    parser.add_argument("--drop", action="append", default=[], help="group left out of the full models (cut check)")
    parser.add_argument("--fresh", action="store_true", help="search every cell, whatever its start (NO_STARTS=1)")
    parser.add_argument("--from-bound", action="store_true",
                        help="search from the placement bound up instead of widest first (FROM_BOUND=1)")
    parser.add_argument("--jobs", type=int, default=1, help="searches side by side")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--option", action="append", default=[], help="one more argument of solve_cell's search")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if args.drop:
        args.work = args.work / ("without-" + "-".join(args.drop))

    jobs = []
    for cell in args.cells:
        for solver in args.solvers:
            if skipped(args.pending, cell, solver):
                print(f"start_file: {cell}: {solver}: not searched while the row plan:model:z3_search:{cell} stands")
            else:
                jobs.append((cell, solver))
    failures = 0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for (cell, solver), future in [(job, pool.submit(one, args, *job)) for job in jobs]:
            try:
                print(f"start_file: {future.result()}", flush=True)
            except SolveError as error:
                print(f"start_file: {error}", file=sys.stderr, flush=True)
                failures += 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
