import argparse
import json
import math
import os
import re
import sys
import time
from pathlib import Path

SOLVERS = {".smt2": "z3", ".pbtxt": "cpsat"}
DECLARE = re.compile(r"\(declare-const\s+(\S+)\s+(Int|Bool)\s*\)")

# Pinned search: never taken from nproc or os.cpu_count(), because the interleaved search gives one
# answer for one worker count and batch size on any number of cores, and another for another count.
# One worker: on the slot model, interleaved workers took several times the CPU time of one worker
# for the same optimum (TH22_X1 drawn at 10 sites: 15 s on one worker, 110 s on four).
WORKERS = 1
INTERLEAVE_BATCH = 12
SETTINGS = ("workers", "interleave_batch_size")

# Default limits: z3's rlimit, and CP-SAT's deterministic time of one solve. TH22_X1's routing at its bound
# takes 14 units; TH22N_X1's took 230 units on one seed and more than 300 on four others, so its build holds
# a start (solve_cell.py --start).
RLIMIT = 4000000000
DETTIME = 240.0
# z3 keeps an rlimit modulo 2^32, and reads a multiple of it as no limit at all.
RLIMIT_CEILING = 2 ** 32


class SolveError(Exception):
    pass


class LimitReached(SolveError):
    pass


class Infeasible(Exception):
    """The model has no solution; args[0] is what the solve spent of its limit, if known."""


def non_negative(text):
    value = int(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"{text} is negative")
    return value


def positive_time(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive finite number")
    return value


def check_rlimit(limit):
    """Refuses an rlimit of 0, which z3 reads as no limit, and one of 2^32 or more, which it wraps."""
    if not isinstance(limit, int) or limit < 1:
        raise SolveError(f"rlimit {limit!r} must be an integer of at least 1")
    if limit >= RLIMIT_CEILING:
        raise SolveError(f"rlimit {limit} is not below 2^32, which z3 wraps")


def pinned():
    """The CP-SAT search settings of every build solve."""
    return {"workers": WORKERS, "interleave_batch_size": INTERLEAVE_BATCH}


def positive_integer(value):
    return type(value) is int and value > 0


def check_settings(settings, what="setting"):
    """Refuse CP-SAT settings or a CP-SAT report without a pinned worker count and batch size."""
    if not isinstance(settings, dict):
        raise SolveError(f"{what} is not a table")
    missing = [key for key in SETTINGS if key not in settings]
    if missing:
        raise SolveError(f"{what} without {' and '.join(missing)}: the CP-SAT search must be pinned")
    for key in SETTINGS:
        if not positive_integer(settings[key]):
            raise SolveError(f"{what} has {key} {settings[key]!r}, not a positive integer")


def check_report(report, what="report"):
    """A report of this runner or of solve_cell: CP-SAT with its pinned search, z3 on one worker."""
    if not isinstance(report, dict):
        raise SolveError(f"{what} is not a table")
    solver = report.get("solver")
    if solver == "cpsat":
        check_settings(report, what)
    elif solver == "z3":
        if report.get("workers") != 1:
            raise SolveError(f"{what} of z3 without \"workers\": 1")
    else:
        raise SolveError(f"{what} names no solver z3 or cpsat")
    for key in ("cell", "status", "seed", "limit"):
        if key not in report:
            raise SolveError(f"{what} has no {key}")
    return report


def load_report(path):
    """A report read back for solve_cell and the bench. Raises SolveError on garbled or unpinned reports."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SolveError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise SolveError(f"{path}: garbled report: {error}")
    return check_report(report, f"{path}: report")


def package(solver):
    module, name = {"z3": ("z3", "z3-solver"), "cpsat": ("ortools.sat.python.cp_model", "ortools")}[solver]
    try:
        __import__(module)
    except ImportError:
        raise SolveError(f"solver package {name} is not installed")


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


def solve_z3(text, seed, limit, width, feasible=False, settings=None, hint=None, best=False, witness=None,
             count=None, fixed=False):
    try:
        import z3
    except ImportError:
        raise SolveError("solver package z3-solver is not installed")

    check_rlimit(limit)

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
    if count is not None or fixed:
        raise SolveError("the drawing stages and fixed starts are CP-SAT's")
    if witness is not None:
        unknown = sorted(set(witness) - set(sorts))
        missing = sorted(set(sorts) - set(witness))
        if unknown or missing:
            raise SolveError(f"witness does not match the model: {', '.join((unknown + missing)[:5])}")
        for name, sort in sorts.items():
            if sort == "Bool":
                solver.add(z3.Bool(name, ctx) == z3.BoolVal(bool(witness[name]), ctx))
            else:
                solver.add(z3.Int(name, ctx) == witness[name])

    result = solver.check()
    reason = solver.reason_unknown()
    statistics = solver.statistics()
    spent = statistics.get_key_value("rlimit count") if "rlimit count" in statistics.keys() else None
    if result == z3.unsat:
        if witness is not None:
            raise SolveError("the witness breaks the model as z3 reads it")
        raise Infeasible(spent)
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
    return objective, values, spent, not feasible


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


def count_terms(proto, names):
    """The objective's terms of the largest weight after the width: the Metal2 pieces of a routed model,
    and none in a model whose objective is the width alone (TAP, FILL1)."""
    width = names.index("width_sites")
    terms = [(v, c) for v, c in zip(proto.objective.vars, proto.objective.coeffs) if v != width]
    top = max((c for _, c in terms), default=None)
    return [v for v, c in terms if c == top]


def solve_cpsat(text, seed, limit, width, feasible=False, settings=None, hint=None, best=False, witness=None,
                count=None, fixed=False):
    """Objective, values, deterministic time spent and whether the objective is proven optimal. With
    feasible, the objective is cleared and the first solution ends the search; hint is a table of values
    to start from; with best, the best solution at the limit is a result. count="least" minimises the
    objective's count terms alone (their sum is the objective), and an integer count holds their sum
    there while the whole objective is minimised. With fixed, the hinted values are held, so an infeasible
    result is no proof."""
    if witness is not None:
        raise SolveError("a witness is checked by z3 only")
    check_settings(settings)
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
        pinned_width = proto.constraints.add()
        pinned_width.name = "width"
        pinned_width.linear.vars.append(names.index("width_sites"))
        pinned_width.linear.coeffs.append(1)
        pinned_width.linear.domain.extend([width, width])
    if count is not None:
        terms = count_terms(proto, names)
        if count == "least":
            proto.clear_objective()
            for v in terms:
                proto.objective.vars.append(v)
                proto.objective.coeffs.append(1)
        else:
            held = proto.constraints.add()
            held.name = "count"
            held.linear.vars.extend(terms)
            held.linear.coeffs.extend([1] * len(terms))
            held.linear.domain.extend([count, count])
    if feasible:
        # Satisfiability only: without the objective CP-SAT proves a width infeasible far sooner.
        proto.clear_objective()
    if hint:
        index = {name: i for i, name in enumerate(names)}
        unknown = sorted(set(hint) - set(index))
        if unknown:
            raise SolveError(f"hint names variables the model lacks: {', '.join(unknown[:5])}")
        for name in names:
            if name in hint:
                proto.solution_hint.vars.append(index[name])
                proto.solution_hint.values.append(int(hint[name]))

    solver = cp_model.CpSolver()
    solver.parameters.num_workers = settings["workers"]
    solver.parameters.interleave_search = settings["workers"] > 1
    solver.parameters.interleave_batch_size = settings["interleave_batch_size"]
    solver.parameters.random_seed = seed
    solver.parameters.max_deterministic_time = limit
    solver.parameters.stop_after_first_solution = feasible
    solver.parameters.fix_variables_to_their_hinted_value = fixed
    status = solver.Solve(model)
    spent = solver.response_proto.deterministic_time

    if status == cp_model.INFEASIBLE:
        raise Infeasible(spent)
    if status == cp_model.MODEL_INVALID:
        raise SolveError("invalid model")
    found = status == cp_model.OPTIMAL or ((feasible or best) and status == cp_model.FEASIBLE)
    if not found and status in (cp_model.FEASIBLE, cp_model.UNKNOWN):
        raise LimitReached(f"deterministic time limit {limit:g} reached before the "
                           f"{'result' if feasible else 'optimum'} was proved (status {solver.StatusName(status)})")
    if not found:
        raise SolveError(f"unexpected status {solver.StatusName(status)}")

    solution = solver.response_proto.solution
    values = {name: int(solution[index]) for index, name in enumerate(names)}
    return (None if feasible else round(solver.objective_value)), values, spent, status == cp_model.OPTIMAL


def solve_model(path, seed=1, rlimit=RLIMIT, dettime=DETTIME, width=None, proof=False, feasible=False,
                settings=None, hint=None, best=False, witness=None, count=None, fixed=False):
    """Report of one solve. With proof, an infeasible model at `width` is a result; with
    feasible, any solution is, and the objective is not optimised; with best (CP-SAT), the best
    solution at the limit is, with status "best". A witness (z3) is a table of values that
    must satisfy the model. settings is the CP-SAT search (pinned() unless given) and must hold
    the worker count and the batch size."""
    cell = path.stem
    solver = SOLVERS.get(path.suffix)
    if solver is None:
        raise SolveError("model file must end in .smt2 or .pbtxt")
    if solver == "cpsat":
        settings = pinned() if settings is None else settings
        check_settings(settings)
        settings = {key: settings[key] for key in SETTINGS}
        limit, kind = dettime, "deterministic_time"
        if not (isinstance(limit, (int, float)) and math.isfinite(limit) and limit > 0):
            raise SolveError(f"deterministic time limit {limit!r} is not a positive number")
        limit = float(limit)
    else:
        # z3 runs one thread; its setting is the rlimit alone.
        settings = {"workers": 1}
        limit, kind = rlimit, "rlimit"
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SolveError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")
    solve = solve_z3 if solver == "z3" else solve_cpsat
    package(solver)  # imported before the clocks start, so that the first solve's times leave it out
    report = {"cell": cell, "solver": solver, "seed": seed, "limit": limit, "limit_kind": kind, **settings}
    wall, core = time.monotonic(), time.process_time()

    def timed(fields, spent=None):
        # Core time is the CPU time of this process and all its threads, so of every CP-SAT worker.
        fields["wall_seconds"] = round(time.monotonic() - wall, 3)
        fields["core_seconds"] = round(time.process_time() - core, 3)
        if spent is not None:
            # What the solve spent of its limit, in the limit's unit (limit_kind)
            fields["spent"] = round(spent, 3) if isinstance(spent, float) else spent
        return fields

    try:
        if fixed and proof:
            raise SolveError("a solve with fixed values proves nothing infeasible")
        result = solve(text, seed, limit, width, feasible, settings if solver == "cpsat" else None, hint, best, witness,
                       count, fixed)
    except Infeasible as infeasible:
        if not proof:
            raise SolveError("infeasible model" if width is None else f"infeasible model at {width} sites")
        spent = infeasible.args[0] if infeasible.args else None
        return timed({**report, "status": "infeasible", "width_sites": width}, spent)
    objective, values, spent, optimal = result
    if feasible or witness is not None:
        return timed({**report, "status": "feasible", "width_sites": values["width_sites"], "values": values}, spent)
    return timed({**report, "status": "optimal" if optimal else "best", "objective": objective,
                  "width_sites": values["width_sites"], "values": values}, spent)


def write_report(path, report):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, sort_keys=True, indent=1) + "\n")


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(prog="run_solver")
    parser.add_argument("model", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/solve"))
    parser.add_argument("--rlimit", type=non_negative, default=RLIMIT, help="z3's resource limit")
    parser.add_argument("--dettime", type=positive_time, default=DETTIME,
                        help="CP-SAT's deterministic time limit (max_deterministic_time), its only limit")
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
        report = solve_model(args.model, args.seed, args.rlimit, args.dettime, args.width, args.proof,
                             args.feasible)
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
