"""Least width of one cell with one solver, proven by the placement bound, and CP-SAT's drawn solution.

The placement model (CELL.place) is the full model without its routing groups, so its least width is a
lower bound: CP-SAT optimises it (its objective is the width alone), z3 decides its satisfiability from
one site up. The full model is then decided by satisfiability at the bound and, while it is infeasible,
at each next width; every infeasible width is a proof. CP-SAT then solves the full model once more at
the proven width, minimising the whole objective from the feasible solution, and that solve must end
OPTIMAL within its own deterministic-time limit, because its solution is drawn.

With --width W there is no bound and no sweep: the full model is decided at W only (and CP-SAT draws at
W). A fault build uses it to solve its patched model at the clean cell's proven width.

Every report holds the wall and core seconds of each solve (solves) and of the whole run.
"""
import argparse
import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from run_solver import (DETTIME, RLIMIT, LimitReached, SolveError, check_report,  # noqa: E402
                        non_negative, pinned, positive_time, solve_model, write_report)

EXTENSIONS = {"z3": ".smt2", "cpsat": ".pbtxt"}
# The drawing solve's own deterministic-time limit: it optimises the whole objective at the proven
# width, which takes longer than deciding the width.
DRAW_DETTIME = 120.0


class Undecided(SolveError):
    """A limit reached at one width, with the widths proven infeasible before it."""

    def __init__(self, message, width, proofs, bound=None):
        super().__init__(message)
        self.width, self.proofs, self.bound = width, proofs, bound


class Run:
    """The solves of one cell, each recorded with its times, whatever its outcome."""

    def __init__(self, cell, solver, limits, log, trace=None):
        self.cell, self.solver, self.limits, self.log, self.trace = cell, solver, limits, log, trace
        self.solves = []
        self.wall, self.core = time.monotonic(), time.process_time()

    def solve(self, step, path, width=None, **options):
        wall, core = time.monotonic(), time.process_time()
        entry = {"step": step, "model": path.name, "width": width}
        try:
            report = check_report(solve_model(path, width=width, **{**self.limits, **options}),
                                  f"{path.name}: report")
        except LimitReached as error:
            self.record(entry, "limit", wall, core, reason=str(error))
            raise
        except SolveError as error:
            self.record(entry, "error", wall, core, reason=str(error))
            raise
        self.record(entry, report["status"], wall, core, limit=report["limit"], spent=report.get("spent"),
                    found=None if report["status"] == "infeasible" else report["width_sites"])
        return report

    def record(self, entry, status, wall, core, **fields):
        entry.update(status=status, wall_seconds=round(time.monotonic() - wall, 3),
                     core_seconds=round(time.process_time() - core, 3),
                     **{key: value for key, value in fields.items() if value is not None})
        self.solves.append(entry)
        if self.trace is not None:
            self.trace.parent.mkdir(parents=True, exist_ok=True)
            with open(self.trace, "a") as trace:
                trace.write(json.dumps({"cell": self.cell, "solver": self.solver, **entry}, sort_keys=True) + "\n")

    def totals(self):
        return {"solves": self.solves, "wall_seconds": round(time.monotonic() - self.wall, 3),
                "core_seconds": round(time.process_time() - self.core, 3)}


def sweep(run, step, path, first, count, what=""):
    """The first width from `first` on at which the model is satisfiable, and the infeasible ones below it."""
    proofs = []
    width = first
    while True:
        try:
            report = run.solve(step, path, width, proof=True, feasible=True)
        except LimitReached as error:
            raise Undecided(f"{what}at {width} sites: {error}", width, proofs)
        except SolveError as error:
            raise SolveError(f"{what}at {width} sites: {error}")
        if report["status"] != "infeasible":
            return report, proofs
        proofs.append(width)
        if step == "width":
            run.log(f"solve_cell: {run.cell}: {run.solver}: infeasible at {width} sites")
        width += 1
        if width >= first + count:
            raise SolveError(f"{what}infeasible at every width from {first} to {width - 1} sites")


def given(run, path, width):
    """The feasible solution at exactly `width`, for a fault build at the clean cell's width."""
    try:
        report = run.solve("width", path, width, proof=True, feasible=True)
    except LimitReached as error:
        raise Undecided(f"at {width} sites: {error}", width, [])
    except SolveError as error:
        raise SolveError(f"at {width} sites: {error}")
    if report["status"] == "infeasible":
        raise SolveError(f"infeasible at the given width of {width} sites")
    return report, []


def least_width(models, cell, solver, seed=1, rlimit=RLIMIT, dettime=DETTIME, draw_dettime=DRAW_DETTIME,
                widths=32, width=None, log=print, trace=None):
    """Final report with the bound and the proof of each narrower width, or of the given width only.
    Raises SolveError, or Undecided where a limit stops the width proof."""
    ext = EXTENSIONS[solver]
    run = Run(cell, solver, dict(seed=seed, rlimit=rlimit, dettime=dettime), log, trace and Path(trace))
    full = models / f"{cell}{ext}"
    bound = None
    if width is None:
        place = models / f"{cell}.place{ext}"
        if solver == "z3":
            # z3 proves the bound as the full width: infeasible below, feasible at it.
            placement, _ = sweep(run, "bound", place, 1, widths, "placement model: ")
        else:
            try:
                placement = run.solve("bound", place)
            except SolveError as error:
                raise SolveError(f"placement model: {error}")
        bound = placement["width_sites"]
        log(f"solve_cell: {cell}: {solver}: placement bound {bound} sites")
    try:
        if width is None:
            feasible, proofs = sweep(run, "width", full, bound, widths)
        else:
            feasible, proofs = given(run, full, width)
    except Undecided as error:
        error.bound = bound
        error.solves = run.solves
        raise
    proven = feasible["width_sites"]
    log(f"solve_cell: {cell}: {solver}: feasible at {proven} sites")

    report = feasible
    if solver == "cpsat":
        # The drawn solution: the whole objective at the proven width, from the feasible solution.
        try:
            report = run.solve("draw", full, proven, dettime=draw_dettime, hint=feasible["values"])
        except SolveError as error:
            raise SolveError(f"drawing solve at {proven} sites: {error}; the drawn solution must be optimal")
        log(f"solve_cell: {cell}: {solver}: drawing solve optimal at {proven} sites, objective {report['objective']}")
        report["draw_limit"] = report["limit"]
        report["limit"] = dettime
    report["cell"] = cell
    if width is None:
        report["bound"] = bound
        report["infeasible_at"] = proofs
        report["proof"] = ("the placement bound" if not proofs
                           else "infeasible at " + ", ".join(str(w) for w in proofs) + " sites")
    else:
        report["width_given"] = width
        report["proof"] = "none, the width was given"
    for key in ("spent", "wall_seconds", "core_seconds"):
        report.pop(key, None)
    report.update(run.totals())
    return check_report(report)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="solve_cell")
    parser.add_argument("models", type=Path, help="folder with CELL and CELL.place models")
    parser.add_argument("cell")
    parser.add_argument("solver", choices=sorted(EXTENSIONS))
    parser.add_argument("--out", type=Path, default=Path("build/solve"))
    parser.add_argument("--rlimit", type=non_negative, default=RLIMIT, help="z3's resource limit of each solve")
    parser.add_argument("--dettime", type=positive_time, default=DETTIME,
                        help="CP-SAT's deterministic time limit of the bound and of each width")
    parser.add_argument("--draw-dettime", type=positive_time, default=DRAW_DETTIME,
                        help="CP-SAT's deterministic time limit of the drawing solve at the proven width")
    parser.add_argument("--seed", type=non_negative, default=1)
    parser.add_argument("--widths", type=non_negative, default=32, help="widths tried from the bound on")
    parser.add_argument("--width", type=non_negative,
                        help="solve at exactly this width, without the bound and the sweep (fault builds)")
    parser.add_argument("--trace", type=Path, help="append one JSON line for each solve as it ends")
    parser.add_argument("--undecided-report", action="store_true",
                        help="a limit writes an undecided report and exits 0; thresh widths judges it")
    args = parser.parse_args(argv)
    if args.width is not None and args.width < 1:
        parser.error("--width must be at least 1 site")
    path = args.out / f"{args.cell}.{args.solver}.json"
    settings = pinned() if args.solver == "cpsat" else {"workers": 1}
    try:
        report = least_width(args.models, args.cell, args.solver, args.seed, args.rlimit, args.dettime,
                             args.draw_dettime, args.widths, args.width, trace=args.trace)
    except Undecided as error:
        print(f"solve_cell: {args.cell}: {args.solver}: {error}", file=sys.stderr)
        if not args.undecided_report:
            return 1
        write_report(path, {"cell": args.cell, "solver": args.solver, "status": "undecided",
                            "undecided_at": error.width, "bound": error.bound, "infeasible_at": error.proofs,
                            "reason": str(error), "seed": args.seed, **settings,
                            "limit_kind": "rlimit" if args.solver == "z3" else "deterministic_time",
                            "limit": args.rlimit if args.solver == "z3" else args.dettime,
                            "solves": getattr(error, "solves", [])})
        print(f"solve_cell: {args.cell}: {args.solver}: undecided at {error.width} sites, wrote {path}")
        return 0
    except SolveError as error:
        print(f"solve_cell: {args.cell}: {args.solver}: {error}", file=sys.stderr)
        return 1
    write_report(path, report)
    proof = (f"bound {report['bound']}, proven by {report['proof']}" if "bound" in report
             else "as given, not proven")
    print(f"solve_cell: {args.cell}: {args.solver}: {report['width_sites']} sites, {proof}, "
          f"{report['wall_seconds']:.1f} s, {report['core_seconds']:.1f} core-s, wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
