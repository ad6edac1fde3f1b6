"""The cut bound refuses no layout: the same widths without it, and a routed solution with rows feasible with it."""
import argparse
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "solve"))
from run_solver import SolveError, load_report, solve_model  # noqa: E402

CUT_PREFIXES = ("cut_", "take_")


def uses_row(values):
    return any(name.startswith("m2r_") and name.count("_") == 2 and value == 1 for name, value in values.items())


def without_cut(args, cell, built):
    """CP-SAT's report of the cell with the cut dropped. A cell built at its placement bound needs only a routing
    at that width, since the placement model holds no cut; any other is searched from its bound."""
    out = args.out / "solve"
    command = [sys.executable, str(ROOT / "solve/solve_cell.py"), str(args.models), cell, "cpsat", "--out", str(out),
               "--thresh", str(args.thresh), "--drop", "cut", "--width-models", str(args.out / "width")]
    at_bound = built.get("bound") == built["width_sites"]
    if at_bound:
        command += ["--width", str(built["width_sites"])]
    if args.library:
        command += ["--library", str(args.library)]
    if args.dettime:
        command += ["--dettime", args.dettime]
    for limit in args.limit:
        command += ["--limit", limit]
    made = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if made.returncode != 0:
        lines = made.stderr.strip().splitlines() or [f"exit {made.returncode}"]
        raise SolveError(f"solve without the cut failed: {lines[-1]}")
    report = load_report(out / f"{cell}.cpsat.json")
    if at_bound:
        report["proof"] = "the placement bound, routed there without the cut"
    return report


def fixed_with_cut(args, cell, report):
    """The solution's values, the cut's own left free, fixed into the full model with the cut."""
    width = report["width_sites"]
    command = [str(args.thresh), "model", "--out", str(args.out / "fixed"), "--sites", str(width), cell]
    if args.library:
        command += ["--library", str(args.library)]
    for name, value in sorted(report["values"].items()):
        if not name.startswith(CUT_PREFIXES):
            command += ["--fix", f"{name}={value}"]
    made = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if made.returncode != 0:
        raise SolveError(f"thresh model failed: {' '.join(made.stderr.split())}")
    model = args.out / "fixed" / "model" / f"{cell}.{width}.pbtxt"
    return solve_model(model, width=width, proof=True, feasible=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cut_check")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--models", type=Path, default=Path("build/model"))
    parser.add_argument("--solve", type=Path, default=Path("build/solve"), help="the build's reports")
    parser.add_argument("--out", type=Path, default=Path("build/cut"))
    parser.add_argument("--thresh", type=Path, default=ROOT / "target/release/thresh")
    parser.add_argument("--library", type=Path)
    parser.add_argument("--miss", action="append", default=[],
                        help="a cell whose failure is a listed miss, printed and not failing the check")
    parser.add_argument("--dettime", help="solve_cell's --dettime for the solves without the cut")
    parser.add_argument("--limit", action="append", default=[], help="solve_cell's --limit KEY=VALUE")
    args = parser.parse_args(argv)
    unknown = sorted(set(args.miss) - set(args.cells))
    if unknown:
        parser.error(f"--miss {unknown[0]} names no cell of the check")

    failures = []
    candidates = []
    print(f"{'cell':<10} {'with cut':>8} {'without':>8}  proof without the cut")
    for cell in args.cells:
        try:
            built = load_report(args.solve / f"{cell}.cpsat.json")
            if "width_sites" not in built or "values" not in built:
                raise SolveError(f"{args.solve / cell}.cpsat.json holds no solution")
            free = without_cut(args, cell, built)
        except SolveError as error:
            failures.append(f"{cell}: {error}")
            continue
        print(f"{cell:<10} {built['width_sites']:>8} {free['width_sites']:>8}  {free['proof']}")
        if free["width_sites"] != built["width_sites"]:
            failures.append(f"{cell}: {built['width_sites']} sites with the cut, {free['width_sites']} without")
        candidates += [(cell, "without the cut", free), (cell, "the build's", built)]

    row = next(((cell, what, report) for cell, what, report in candidates if uses_row(report["values"])), None)
    if row is None:
        failures.append("no solution uses a Metal2 row, so none can be fixed into the model with the cut")
    else:
        cell, what, report = row
        try:
            result = fixed_with_cut(args, cell, report)
        except SolveError as error:
            result = {"status": f"error: {error}"}
        print(f"{cell}: {what} solution at {report['width_sites']} sites, with Metal2 rows, fixed into the model "
              f"with the cut: {result['status']}")
        if result["status"] != "feasible":
            failures.append(f"{cell}: {what} solution with Metal2 rows is refused by the model with the cut")

    missed = [f for f in failures if f.split(":")[0] in args.miss]
    for failure in missed:
        print(f"miss: {failure} (listed)")
    for cell in args.miss:
        if not any(f.split(":")[0] == cell for f in missed):
            failures.append(f"{cell}: listed as a miss, but it passes, so the listing must go")
    failures = [f for f in failures if f not in missed]
    for failure in failures:
        print(f"cut_check: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
