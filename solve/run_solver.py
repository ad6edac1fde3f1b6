import argparse
import json
import os
import re
import sys
from pathlib import Path

SOLVERS = {".smt2": "z3", ".pbtxt": "cpsat"}
DECLARE = re.compile(r"\(declare-const\s+(\S+)\s+(Int|Bool)\s*\)")


class SolveError(Exception):
    pass


class LimitReached(SolveError):
    pass


class Infeasible(Exception):
    pass


def non_negative(text):
    value = int(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"{text} is negative")
    return value


def check_width(names):
    if "width_sites" not in names:
        raise SolveError("model has no width_sites variable")


# Z3
NAMED = re.compile(r"^\(assert \(! (.*) :named \S+\)\)$")


def unnamed(text, objective=True):
    """The model without its assertion names: tracking them for unsat cores slows z3 down."""
    lines = []
    for line in text.splitlines():
        if line.startswith("(set-option :produce-unsat-cores") or (not objective and line.startswith("(minimize ")):
            continue
        lines.append(NAMED.sub(r"(assert \1)", line))
    return "\n".join(lines)


def solve_z3(text, seed, limit, width, feasible=False):
    try:
        import z3
    except ImportError:
        raise SolveError("solver package z3-solver is not installed")

    # Refuse an rlimit of 0, because z3 reads it as no limit at all.
    if limit < 1:
        raise SolveError("rlimit must be at least 1")

    sorts = {name.strip("|"): sort for name, sort in DECLARE.findall(text)}
    names = list(sorts)
    check_width(names)

    # A fresh context for each solve: terms left from an earlier solve in the same process
    # change z3's search, and so whether a proof fits the rlimit.
    ctx = z3.Context()
    z3.set_param("smt.random_seed", seed)
    # Case split 0 was the fastest of the settings we tried on TH22_X1's satisfiability checks.
    z3.set_param("smt.case_split", 0 if feasible else 1)
    if feasible:
        # Satisfiability only, with 0/1 sums turned into cardinality constraints.
        solver = z3.Then("simplify", "propagate-values", "lia2card", "smt", ctx=ctx).solver()
    else:
        solver = z3.Optimize(ctx=ctx)
        solver.set("random_seed", seed)
    solver.set("rlimit", limit)
    try:
        solver.from_string(unnamed(text, objective=not feasible))
    except z3.Z3Exception as error:
        detail = error.value.decode() if isinstance(error.value, bytes) else str(error.value)
        raise SolveError("garbled model file: " + " ".join(detail.split()))
    if "(minimize " not in text and "(maximize " not in text:
        raise SolveError("model has no objective")
    if not feasible:
        objectives = solver.objectives()
        if len(objectives) > 1:
            raise SolveError(f"model has {len(objectives)} objectives")
    if width is not None:
        solver.add(z3.Int("width_sites", ctx) == width)

    result = solver.check()
    reason = solver.reason_unknown()
    if result == z3.unsat:
        raise Infeasible()
    if "resource" in reason or "canceled" in reason:
        raise LimitReached(f"rlimit {limit} reached before the {'result' if feasible else 'optimum'} was proved")
    if result != z3.sat:
        raise SolveError(f"unknown result ({reason})")

    model = solver.model()
    values = {}
    for name, sort in sorts.items():
        if sort == "Bool":
            values[name] = int(z3.is_true(model.eval(z3.Bool(name, ctx), model_completion=True)))
        else:
            values[name] = model.eval(z3.Int(name, ctx), model_completion=True).as_long()
    objective = None if feasible else model.eval(solver.objectives()[0], model_completion=True).as_long()
    return objective, values


# CP-SAT
def parse_quietly(proto, text):
    # The protobuf parser writes its own error straight to fd 2. Park fd 2 on
    # /dev/null meanwhile so that a failure still gives one line on stderr.
    sys.stderr.flush()
    saved = os.dup(2)
    try:
        with open(os.devnull, "w") as null:
            os.dup2(null.fileno(), 2)
            return proto.parse_text_format(text)
    finally:
        os.dup2(saved, 2)
        os.close(saved)


def solve_cpsat(text, seed, limit, width, feasible=False):
    try:
        from ortools.sat.python import cp_model
    except ImportError:
        raise SolveError("solver package ortools is not installed")

    model = cp_model.CpModel()
    proto = model.Proto()
    if not parse_quietly(proto, text):
        raise SolveError("garbled model file")
    invalid = model.Validate()
    if invalid:
        raise SolveError("invalid model: " + " ".join(invalid.split()))
    if not proto.has_objective():
        raise SolveError("model has no objective")

    names = [variable.name for variable in proto.variables]
    check_width(names)
    if width is not None:
        fixed = proto.constraints.add()
        fixed.name = "width"
        fixed.linear.vars.append(names.index("width_sites"))
        fixed.linear.coeffs.append(1)
        fixed.linear.domain.extend([width, width])

    solver = cp_model.CpSolver()
    solver.parameters.stop_after_first_solution = feasible
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_number_of_conflicts = limit
    status = solver.Solve(model)

    if status == cp_model.INFEASIBLE:
        raise Infeasible()
    if status == cp_model.MODEL_INVALID:
        raise SolveError("invalid model")
    found = status == cp_model.OPTIMAL or (feasible and status == cp_model.FEASIBLE)
    if not found and status in (cp_model.FEASIBLE, cp_model.UNKNOWN):
        raise LimitReached(f"conflict limit {limit} reached before the optimum was proved "
                         f"(status {solver.StatusName(status)})")
    if not found:
        raise SolveError(f"unexpected status {solver.StatusName(status)}")

    solution = solver.response_proto.solution
    values = {name: int(solution[index]) for index, name in enumerate(names)}
    return round(solver.objective_value), values


def solve_model(path, seed=1, rlimit=6000000000, conflicts=2000000, width=None, proof=False, feasible=False):
    """Report of one solve. With proof, an infeasible model at `width` is a result; with
    feasible, any solution is, and the objective is not optimised."""
    cell = path.stem
    solver = SOLVERS.get(path.suffix)
    if solver is None:
        raise SolveError("model file must end in .smt2 or .pbtxt")
    limit = rlimit if solver == "z3" else conflicts
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SolveError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")
    solve = solve_z3 if solver == "z3" else solve_cpsat
    report = {"cell": cell, "solver": solver, "seed": seed, "limit": limit}
    try:
        objective, values = solve(text, seed, limit, width, feasible)
    except Infeasible:
        if not proof:
            raise SolveError("infeasible model" if width is None else f"infeasible model at {width} sites")
        return {**report, "status": "infeasible", "width_sites": width}
    if feasible:
        return {**report, "status": "feasible", "width_sites": values["width_sites"], "values": values}
    return {**report, "status": "optimal", "objective": objective, "width_sites": values["width_sites"],
            "values": values}


def write_report(path, report):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, sort_keys=True, indent=1) + "\n")


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(prog="run_solver")
    parser.add_argument("model", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/solve"))
    parser.add_argument("--rlimit", type=non_negative, default=6000000000)
    parser.add_argument("--conflicts", type=non_negative, default=2000000)
    parser.add_argument("--seed", type=non_negative, default=1)
    parser.add_argument("--width", type=non_negative, help="solve at this width in sites only")
    parser.add_argument("--proof", action="store_true",
                        help="an infeasible model at --width is a result: the proof that the width is too narrow")
    parser.add_argument("--feasible", action="store_true", help="any solution; the objective is not optimised")
    parser.add_argument("--report", type=Path, help="JSON report (default OUT/CELL.SOLVER.json)")
    args = parser.parse_args(argv)
    if args.proof and args.width is None:
        parser.error("--proof needs --width")

    cell = args.model.stem
    solver = SOLVERS.get(args.model.suffix, "solver")
    try:
        report = solve_model(args.model, args.seed, args.rlimit, args.conflicts, args.width, args.proof, args.feasible)
    except SolveError as error:
        print(f"run_solver: {cell}: {solver}: {error}", file=sys.stderr)
        return 1
    path = args.report or args.out / f"{cell}.{solver}.json"
    write_report(path, report)
    if report["status"] == "infeasible":
        print(f"run_solver: {cell}: {solver}: infeasible at {args.width} sites, wrote {path}")
    elif report["status"] == "feasible":
        print(f"run_solver: {cell}: {solver}: feasible at {report['width_sites']} sites, wrote {path}")
    else:
        print(f"run_solver: {cell}: {solver}: optimal, objective {report['objective']}, "
              f"width {report['width_sites']} sites, wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
