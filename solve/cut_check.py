"""The cut bound refuses no layout: each cell's start searched without the cut (make starts, cells/starts/nocut)
holds in the model without it at the build's width, and its solution, searched without the cut, is feasible in
the model with it; at least one of them uses a Metal2 row."""
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "solve"))
from run_solver import SolveError, load_report, solve_model  # noqa: E402

CUT_PREFIXES = ("cut_", "take_")


def uses_row(values):
    return any(name.startswith("m2r_") and name.count("_") == 2 and value == 1 for name, value in values.items())


def without_cut(args, cell):
    """CP-SAT's report of the cell without the cut, holding its own start (no search)."""
    start = args.starts / f"{cell}.cpsat.json"
    if not start.is_file():
        raise SolveError(f"no start {start} searched without the cut; run make starts")
    out = args.out / "solve"
    command = [sys.executable, str(ROOT / "solve/solve_cell.py"), str(args.models), cell, "cpsat", "--out", str(out),
               "--thresh", str(args.thresh), "--drop", "cut", "--width-models", str(args.out / "width"),
               "--start", str(start)]
    if args.library:
        command += ["--library", str(args.library)]
    made = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if made.returncode != 0:
        lines = made.stderr.strip().splitlines() or [f"exit {made.returncode}"]
        raise SolveError(f"the start without the cut does not hold: {lines[-1]}")
    return load_report(out / f"{cell}.cpsat.json")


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
    parser.add_argument("--starts", type=Path, default=Path("cells/starts/nocut"),
                        help="starts searched without the cut")
    parser.add_argument("--out", type=Path, default=Path("build/cut"))
    parser.add_argument("--thresh", type=Path, default=ROOT / "target/release/thresh")
    parser.add_argument("--library", type=Path)
    parser.add_argument("--miss", action="append", default=[],
                        help="a cell whose failure is a listed miss, printed and not failing the check")
    args = parser.parse_args(argv)
    unknown = sorted(set(args.miss) - set(args.cells))
    if unknown:
        parser.error(f"--miss {unknown[0]} names no cell of the check")

    failures = []
    rows = []
    print(f"{'cell':<10} {'with cut':>8} {'without':>8}  {'rows':>4}  with the cut  proof without the cut")
    for cell in args.cells:
        try:
            built = load_report(args.solve / f"{cell}.cpsat.json")
            if "width_sites" not in built or "values" not in built:
                raise SolveError(f"{args.solve / cell}.cpsat.json holds no solution")
            free = without_cut(args, cell)
        except SolveError as error:
            failures.append(f"{cell}: {error}")
            continue
        try:
            held = fixed_with_cut(args, cell, free)["status"]
        except SolveError as error:
            held = f"error: {error}"
        row = uses_row(free["values"])
        rows.append(row)
        print(f"{cell:<10} {built['width_sites']:>8} {free['width_sites']:>8}  {'yes' if row else 'no':>4}  "
              f"{held:<12}  {free['proof']}")
        if free["width_sites"] != built["width_sites"]:
            failures.append(f"{cell}: {built['width_sites']} sites with the cut, {free['width_sites']} without")
        if held != "feasible":
            failures.append(f"{cell}: its solution without the cut is refused by the model with the cut ({held})")
    if not any(rows):
        failures.append("no solution without the cut uses a Metal2 row")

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
