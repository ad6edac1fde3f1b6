"""Whether the built model admits an earlier layout's placement: the first model's slot order, flips and line
orders held as assumptions of a routing solve at its width and wider, with the routing left free.

A placement that no width routes is refused by the model; with --drop, the same solves run with constraint
groups removed by name, to find the group that refuses it.
"""
import argparse
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "solve"))
from run_solver import SolveError, pinned, positive_time  # noqa: E402
from search import CpsatBackend  # noqa: E402


def placement(values):
    """Slot, flip and order literals of a first-model solution, whose lines stand at free x: the slot of a line
    is its rank in x."""
    lines = sorted((value, int(name[len("line_x_"):])) for name, value in values.items() if name.startswith("line_x_"))
    if not lines:
        raise SolveError("the solution places no line")
    if len({x for x, _ in lines}) != len(lines):
        raise SolveError("two lines of the solution share an x")
    literals = {f"slot_{line}_{slot}": 0 for _, line in lines for slot in range(len(lines))}
    for slot, (_, line) in enumerate(lines):
        literals[f"slot_{line}_{slot}"] = 1
    for name, value in values.items():
        if name.startswith(("flip_", "order_")):
            literals[name] = int(value)
    return literals


def admitted(thresh, library, cell, values, widths, dettime, out, drops=()):
    """The first width that routes under the placement, or None, and each width's status."""
    held = placement(values)
    statuses = []
    for width in widths:
        command = [str(thresh), "model", "--library", str(library), "--out", str(out), "--sites", str(width), cell]
        for group in drops:
            command += ["--drop", group]
        made = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if made.returncode != 0:
            raise SolveError(f"thresh model at {width} sites failed: {' '.join(made.stderr.split())}")
        router = CpsatBackend(1, pinned()).router(out / "model" / f"{cell}.{width}.pbtxt", width)
        unknown = sorted(set(held) - set(router.placement))
        if unknown:
            raise SolveError(f"the model at {width} sites has no placement literal {unknown[0]}")
        status, result, spent = router.solve(dettime, assumptions=held)
        statuses.append((width, status, spent, result if status == "infeasible" else None))
        if status == "feasible":
            return width, statuses
    return None, statuses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="admits")
    parser.add_argument("solution", type=Path, help="a first-model report with its values")
    parser.add_argument("--library", type=Path, default=ROOT / "tests/cases/scaling/library.toml")
    parser.add_argument("--thresh", type=Path, default=ROOT / "target/release/thresh")
    parser.add_argument("--out", type=Path, default=ROOT / "build/admits")
    parser.add_argument("--wider", type=int, default=2, help="widths tried above the solution's own")
    parser.add_argument("--dettime", type=positive_time, default=120.0, help="CP-SAT's limit of each routing solve")
    parser.add_argument("--drop", action="append", default=[], help="a group left out of the model")
    args = parser.parse_args(argv)
    try:
        report = json.loads(args.solution.read_text())
        cell, width, values = report["cell"], report["width_sites"], report["values"]
        routed, statuses = admitted(args.thresh, args.library, cell, values, range(width, width + args.wider + 1),
                                    args.dettime, args.out, args.drop)
    except (OSError, KeyError, json.JSONDecodeError, SolveError) as error:
        print(f"admits: {args.solution}: {error}", file=sys.stderr)
        return 1
    dropped = f" without {', '.join(args.drop)}" if args.drop else ""
    for at, status, spent, core in statuses:
        detail = f", core of {len(core)} literals" if core else ""
        print(f"admits: {cell}{dropped} at {at} sites: {status} ({spent:.1f} units{detail})")
    if routed is None:
        print(f"admits: {cell}: no width tried routes the first model's placement{dropped}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
