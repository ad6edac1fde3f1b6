"""Writes cells/starts/CELL.SOLVER.json from the build's reports: the routed solution that each solver found
by its own search (CP-SAT's drawn one), and the certificate of each narrower width, for the next build to hold
and re-check."""
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "solve"))
from run_solver import SolveError, load_report  # noqa: E402
from search import check_certificate  # noqa: E402

SOLVERS = ("cpsat", "z3")


def choices(values):
    """Every non-zero value of the solution; the start holds every other variable at zero."""
    return dict(sorted((name, value) for name, value in values.items() if value != 0))


def start_of(report, source, cell, solver):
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
    return {"cell": cell, "solver": solver, "generated_by": f"solve/start_file.py from the report {source.name}",
            "width_sites": report["width_sites"], "values": choices(report["values"]), "certificates": certificates}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="start_file")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--solve", type=Path, default=Path("build/solve"))
    parser.add_argument("--out", type=Path, default=Path("cells/starts"))
    parser.add_argument("--solvers", nargs="+", choices=SOLVERS, default=list(SOLVERS))
    args = parser.parse_args(argv)
    for cell in args.cells:
        for solver in args.solvers:
            source = args.solve / f"{cell}.{solver}.json"
            try:
                start = start_of(load_report(source), source, cell, solver)
            except SolveError as error:
                print(f"start_file: {error}", file=sys.stderr)
                return 1
            args.out.mkdir(parents=True, exist_ok=True)
            (args.out / f"{cell}.{solver}.json").write_text(json.dumps(start, indent=0) + "\n")
            print(f"start_file: {cell}: {solver}: {len(start['values'])} values at {start['width_sites']} sites, "
                  f"{len(start['certificates'])} certificates")
    return 0


if __name__ == "__main__":
    sys.exit(main())
