import argparse
import json
import os
import re
import sys
from pathlib import Path

SOLVERS = {".smt2": "z3", ".pbtxt": "cpsat"}
DECLARE = re.compile(r"\(declare-const\s+(\S+)\s+Int\s*\)")


class SolveError(Exception):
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
def solve_z3(text, seed, limit):
    try:
        import z3
    except ImportError:
        raise SolveError("solver package z3-solver is not installed")

    # Refuse an rlimit of 0, because z3 reads it as no limit at all.
    if limit < 1:
        raise SolveError("rlimit must be at least 1")

    names = [name.strip("|") for name in DECLARE.findall(text)]
    check_width(names)

    z3.set_param("smt.random_seed", seed)
    optimizer = z3.Optimize()
    optimizer.set("random_seed", seed)
    optimizer.set("rlimit", limit)
    try:
        optimizer.from_string(text)
    except z3.Z3Exception as error:
        detail = error.value.decode() if isinstance(error.value, bytes) else str(error.value)
        raise SolveError("garbled model file: " + " ".join(detail.split()))

    objectives = optimizer.objectives()
    if not objectives:
        raise SolveError("model has no objective")
    if len(objectives) > 1:
        raise SolveError(f"model has {len(objectives)} objectives")

    result = optimizer.check()
    reason = optimizer.reason_unknown()
    if result == z3.unsat:
        raise SolveError("infeasible model")
    if "resource" in reason or "canceled" in reason:
        raise SolveError(f"rlimit {limit} reached before the optimum was proved")
    if result != z3.sat:
        raise SolveError(f"unknown result ({reason})")

    model = optimizer.model()
    values = {name: model.eval(z3.Int(name), model_completion=True).as_long() for name in names}
    objective = model.eval(objectives[0], model_completion=True).as_long()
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


def solve_cpsat(text, seed, limit):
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

    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_number_of_conflicts = limit
    status = solver.Solve(model)

    if status == cp_model.INFEASIBLE:
        raise SolveError("infeasible model")
    if status == cp_model.MODEL_INVALID:
        raise SolveError("invalid model")
    if status in (cp_model.FEASIBLE, cp_model.UNKNOWN):
        raise SolveError(f"conflict limit {limit} reached before the optimum was proved "
                         f"(status {solver.StatusName(status)})")
    if status != cp_model.OPTIMAL:
        raise SolveError(f"unexpected status {solver.StatusName(status)}")

    solution = solver.response_proto.solution
    values = {name: int(solution[index]) for index, name in enumerate(names)}
    return round(solver.objective_value), values


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(prog="run_solver")
    parser.add_argument("model", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/solve"))
    parser.add_argument("--rlimit", type=non_negative, default=200000000)
    parser.add_argument("--conflicts", type=non_negative, default=2000000)
    parser.add_argument("--seed", type=non_negative, default=1)
    args = parser.parse_args(argv)

    cell = args.model.stem
    solver = SOLVERS.get(args.model.suffix)
    if solver is None:
        print(f"run_solver: {cell}: model file must end in .smt2 or .pbtxt", file=sys.stderr)
        return 1
    limit = args.rlimit if solver == "z3" else args.conflicts

    try:
        try:
            text = args.model.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise SolveError(f"cannot read {args.model}: {getattr(error, 'strerror', None) or error}")
        solve = solve_z3 if solver == "z3" else solve_cpsat
        objective, values = solve(text, args.seed, limit)
    except SolveError as error:
        print(f"run_solver: {cell}: {solver}: {error}", file=sys.stderr)
        return 1

    report = {
        "cell": cell,
        "solver": solver,
        "status": "optimal",
        "objective": objective,
        "width_sites": values["width_sites"],
        "seed": args.seed,
        "limit": limit,
        "values": values,
    }
    args.out.mkdir(parents=True, exist_ok=True)
    path = args.out / f"{cell}.{solver}.json"
    path.write_text(json.dumps(report, sort_keys=True, indent=1) + "\n")
    print(f"run_solver: {cell}: {solver}: optimal, objective {objective}, "
          f"width {values['width_sites']} sites, wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
