"""Least width of one cell with one solver, proven by the placement bound.

The placement model (CELL.place) is the full model without its routing groups, so
its least width is a lower bound. The full model is then solved at the bound and,
while it is infeasible, at each next width; every infeasible width is a proof.
CP-SAT optimises the whole objective at the least width, and its solution is drawn.
z3 proves the widths only, by satisfiability at each width, the bound too, which it
decides far faster than an optimum.
"""
import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from run_solver import LimitReached, SolveError, non_negative, solve_model, write_report  # noqa: E402

EXTENSIONS = {"z3": ".smt2", "cpsat": ".pbtxt"}


class Undecided(SolveError):
    """A limit reached at one width, with the widths proven infeasible before it."""

    def __init__(self, message, width, proofs, bound=None):
        super().__init__(message)
        self.width, self.proofs, self.bound = width, proofs, bound


def sweep(path, first, count, feasible, limits, log, what=""):
    """The first width from `first` on at which the model is feasible, and the infeasible ones below it."""
    proofs = []
    width = first
    while True:
        try:
            report = solve_model(path, width=width, proof=True, feasible=feasible, **limits)
        except LimitReached as error:
            raise Undecided(f"{what}at {width} sites: {error}", width, proofs)
        except SolveError as error:
            raise SolveError(f"{what}at {width} sites: {error}")
        if report["status"] != "infeasible":
            return report, proofs
        proofs.append(width)
        log(width)
        width += 1
        if width >= first + count:
            raise SolveError(f"{what}infeasible at every width from {first} to {width - 1} sites")


def least_width(models, cell, solver, seed=1, rlimit=6000000000, conflicts=2000000, widths=32, log=print):
    """Final report with the bound and the proof of each narrower width. Raises SolveError."""
    ext = EXTENSIONS[solver]
    limits = dict(seed=seed, rlimit=rlimit, conflicts=conflicts)
    start = time.monotonic()
    place = models / f"{cell}.place{ext}"
    if solver == "z3":
        # z3 proves the bound as the full width: infeasible below, feasible at it.
        placement, _ = sweep(place, 1, widths, True, limits, lambda width: None, "placement model: ")
    else:
        try:
            placement = solve_model(place, **limits)
        except SolveError as error:
            raise SolveError(f"placement model: {error}")
    bound = placement["width_sites"]
    log(f"solve_cell: {cell}: {solver}: placement bound {bound} sites")
    try:
        report, proofs = sweep(models / f"{cell}{ext}", bound, widths, solver == "z3", limits,
                               lambda width: log(f"solve_cell: {cell}: {solver}: infeasible at {width} sites"))
    except Undecided as error:
        error.bound = bound
        raise
    report["cell"] = cell
    report["bound"] = bound
    report["infeasible_at"] = proofs
    report["proof"] = ("the placement bound" if not proofs
                       else "infeasible at " + ", ".join(str(w) for w in proofs) + " sites")
    report["seconds"] = round(time.monotonic() - start, 1)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="solve_cell")
    parser.add_argument("models", type=Path, help="folder with CELL and CELL.place models")
    parser.add_argument("cell")
    parser.add_argument("solver", choices=sorted(EXTENSIONS))
    parser.add_argument("--out", type=Path, default=Path("build/solve"))
    parser.add_argument("--rlimit", type=non_negative, default=6000000000)
    parser.add_argument("--conflicts", type=non_negative, default=2000000)
    parser.add_argument("--seed", type=non_negative, default=1)
    parser.add_argument("--widths", type=non_negative, default=32, help="widths tried from the bound on")
    parser.add_argument("--undecided-report", action="store_true",
                        help="a limit writes an undecided report and exits 0; thresh widths judges it")
    args = parser.parse_args(argv)
    path = args.out / f"{args.cell}.{args.solver}.json"
    try:
        report = least_width(args.models, args.cell, args.solver, args.seed, args.rlimit, args.conflicts, args.widths)
    except Undecided as error:
        print(f"solve_cell: {args.cell}: {args.solver}: {error}", file=sys.stderr)
        if not args.undecided_report:
            return 1
        write_report(path, {"cell": args.cell, "solver": args.solver, "status": "undecided",
                            "undecided_at": error.width, "bound": error.bound, "infeasible_at": error.proofs,
                            "reason": str(error), "seed": args.seed,
                            "limit": args.rlimit if args.solver == "z3" else args.conflicts})
        print(f"solve_cell: {args.cell}: {args.solver}: undecided at {error.width} sites, wrote {path}")
        return 0
    except SolveError as error:
        print(f"solve_cell: {args.cell}: {args.solver}: {error}", file=sys.stderr)
        return 1
    write_report(path, report)
    print(f"solve_cell: {args.cell}: {args.solver}: {report['width_sites']} sites, bound {report['bound']}, "
          f"proven by {report['proof']}, {report['seconds']} s, wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
