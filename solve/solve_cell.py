"""Least width of one cell with one solver, proven from the placement bound, and CP-SAT's drawn solution.

The placement model (CELL.place) is the full model without its routing groups, so its least width is a
lower bound: CP-SAT optimises it (its objective is the width alone), z3 decides its satisfiability from
one site up. From the bound up, each width is searched by placement (search.py): the master (CELL.master)
proposes placements in the order of its routing estimate, and routing solves of the full model decide them
under their placement literals; a width is routed, or proven infeasible with a certificate of cuts, or left
undecided, which fails. Each solver runs its own search. CP-SAT then solves the full model once more at the
routed width from the routed solution, in two drawing stages with limits of their own, and that is drawn.

A start (--start, cells/starts/CELL.SOLVER.json) is a solver's own routed solution of an earlier search and
the certificates of the narrower widths. Each certificate is re-checked, and a certificate that no longer
holds fails the run. The start is then held whole at its width, and where it holds it stands for that width
(CP-SAT draws it as it is); where it does not, the width is searched. z3 without a start of its own may be given
CP-SAT's report (--witness) and checks that solution at CP-SAT's width instead of searching there.

With --width W there is no bound and no search: the full model is decided at W only (and CP-SAT draws at
W). A fault build uses it to solve its patched model at the clean cell's proven width.

With --thresh, the full model of each width is written by `thresh model --sites W` as it is needed, so its
routing tracks stop at that width; without it, CELL.smt2 and CELL.pbtxt serve every width.

Every report holds the wall and core seconds of each solve (solves) and of the whole run.
"""
import argparse
import json
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from run_solver import (DECLARE, DETTIME, RLIMIT, LimitReached, SolveError, check_report,  # noqa: E402
                        load_report, non_negative, pinned, positive_time, solve_model, write_report)
import search  # noqa: E402
from search import BACKENDS, LIMITS, Loop, load_certificates, recheck  # noqa: E402

EXTENSIONS = {"z3": ".smt2", "cpsat": ".pbtxt"}
# The drawing solve's own deterministic-time limits, for the fewest Metal2 pieces and then for the wire
# length. Each starts from the solution before it and keeps the best one found by its limit, which one
# worker finds the same way on any machine.
DRAW_DETTIME = 40.0
LENGTH_DETTIME = 10.0
# A start holds every variable, so its check needs no search.
START_DETTIME = 10.0
DECLARED = re.compile(r'^variables \{ name: "([^"]+)"', re.MULTILINE)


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


class Models:
    """Full models by width: one file for every width, or one file a width written by thresh."""

    def __init__(self, folder, cell, solver, thresh=None, out=None, library=None, drops=()):
        self.folder, self.cell, self.ext, self.thresh, self.out = folder, cell, EXTENSIONS[solver], thresh, out
        self.library, self.drops = library, drops
        if drops and thresh is None:
            raise SolveError("a group is dropped only from models that thresh writes")
        # Only the full models of each width lose the group, so a group of the master or the placement model
        # would leave them no relaxation of the full model.
        for path in (self.place(), self.master()):
            text = path.read_text() if path.is_file() else ""
            for group in drops:
                if f'name: "{group}"' in text or f":named {group}." in text:
                    raise SolveError(f"{path.name} holds the group {group}, which is dropped from the full models only")

    def place(self):
        return self.folder / f"{self.cell}.place{self.ext}"

    def master(self):
        return self.folder / f"{self.cell}.master{self.ext}"

    def full(self, width):
        if self.thresh is None:
            return self.folder / f"{self.cell}{self.ext}"
        command = [str(self.thresh), "model", "--out", str(self.out), "--sites", str(width), self.cell]
        if self.library is not None:
            command += ["--library", str(self.library)]
        for group in self.drops:
            command += ["--drop", group]
        try:
            made = subprocess.run(command, capture_output=True, text=True)
        except OSError as error:
            raise SolveError(f"cannot run {self.thresh}: {error.strerror}")
        if made.returncode != 0:
            detail = " ".join((made.stderr or made.stdout).split())
            raise SolveError(f"thresh model at {width} sites failed: {detail}")
        path = self.out / "model" / f"{self.cell}.{width}{self.ext}"
        if not path.is_file():
            raise SolveError(f"thresh model at {width} sites wrote no {path}")
        return path


class Start:
    """A committed start: the routed solution of an earlier search at its width, and the certificate of each
    narrower width that the search proved infeasible."""

    def __init__(self, width, values, certificates=None):
        self.width, self.values, self.certificates = width, values, certificates or {}


def started(run, path, width, start):
    """The start's solution at `width`, every variable held at its value or at zero, or None where it is no
    solution of the model. CP-SAT holds the values as fixed hints, z3 asserts each of them."""
    if start is None or start.width != width:
        return None
    text = path.read_text()
    names = DECLARED.findall(text) if path.suffix == ".pbtxt" else [name.strip("|") for name, _ in DECLARE.findall(text)]
    unknown = sorted(set(start.values) - set(names))
    if unknown:
        run.log(f"solve_cell: {run.cell}: {run.solver}: the start names {unknown[0]}, which the model lacks, "
                f"so {width} sites are searched")
        return None
    values = {name: start.values.get(name, 0) for name in names}
    try:
        if run.solver == "z3":
            return run.solve("start", path, width, feasible=True, witness=values)
        return run.solve("start", path, width, feasible=True, hint=values, fixed=True, dettime=START_DETTIME)
    except SolveError:
        run.log(f"solve_cell: {run.cell}: {run.solver}: the start's values do not hold at {width} sites, "
                f"so the width is searched")
        return None


def sweep(run, step, models, first, count, what=""):
    """The first width from `first` on at which the model is satisfiable, and the infeasible ones below it."""
    proofs = []
    width = first
    while True:
        try:
            report = run.solve(step, models(width), width, proof=True, feasible=True)
        except LimitReached as error:
            raise Undecided(f"{what}at {width} sites: {error}", width, proofs)
        except SolveError as error:
            raise SolveError(f"{what}at {width} sites: {error}")
        if report["status"] != "infeasible":
            return report, proofs
        proofs.append(width)
        width += 1
        if width >= first + count:
            raise SolveError(f"{what}infeasible at every width from {first} to {width - 1} sites")


def by_placement(run, files, backend, first, count, start=None, limits=None, witness=None, past_undecided=False):
    """The least width from `first` on that the search by placement routes, each narrower width proven by its
    loop or by the start's certificate, re-checked. A witness (width, values) is checked at its width instead of
    searching there. With `past_undecided`, a width that the loop leaves undecided is listed and the search goes
    on to the next. Returns the routed report, the infeasible widths, their certificates, the loop of each width
    and the undecided widths."""
    proofs, certificates, loops, undecided = [], [], [], []
    width = first
    while True:
        if width >= first + count:
            if undecided:
                raise SolveError(f"no width from {first} to {width - 1} sites routes, undecided at "
                                 f"{', '.join(map(str, undecided))}")
            raise SolveError(f"infeasible at every width from {first} to {width - 1} sites")
        loop = Loop(run, backend, files.master(), files.full(width), width, limits)
        loops.append(loop)
        try:
            if start is not None and width < start.width and width in start.certificates:
                recheck(loop, start.certificates[width])
                outcome, result = "infeasible", start.certificates[width]
                loop.by = "certificate"
            elif witness is not None and width == witness[0]:
                loop.by = "witness"
                report = run.solve("witness", loop.full_path, width, feasible=True, witness=witness[1])
                return report, proofs, certificates, loops, undecided
            else:
                report = started(run, loop.full_path, width, start)
                if report is not None:
                    loop.by = "start"
                    return report, proofs, certificates, loops, undecided
                loop.by = "search"
                outcome, result = loop.search()
        except (Undecided, search.Undecided, LimitReached) as error:
            message = str(error) if f"{width} sites" in str(error) else f"at {width} sites: {error}"
            if not past_undecided or getattr(loop, "by", None) != "search":
                raise Undecided(message, width, proofs)
            loop.by = "undecided"
            undecided.append(width)
            run.log(f"solve_cell: {run.cell}: {run.solver}: undecided {message}, going on")
            width += 1
            continue
        except SolveError as error:
            raise SolveError(f"at {width} sites: {error}" if f"{width} sites" not in str(error) else str(error))
        if outcome == "routed":
            report = {"status": "feasible", "width_sites": width, "values": result}
            return report, proofs, certificates, loops, undecided
        proofs.append(width)
        certificates.append(result)
        run.log(f"solve_cell: {run.cell}: {run.solver}: infeasible at {width} sites, {len(result['cuts'])} cuts"
                f"{' (certificate re-checked)' if loop.by == 'certificate' else ''}")
        width += 1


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
                widths=32, width=None, log=print, trace=None, thresh=None, out=None, library=None,
                drops=(), length_dettime=LENGTH_DETTIME, start=None, limits=None, witness=None, past_undecided=False):
    """Final report with the bound and the proof of each narrower width, or of the given width only.
    Raises SolveError, or Undecided where a limit stops the width proof."""
    run = Run(cell, solver, dict(seed=seed, rlimit=rlimit, dettime=dettime), log, trace and Path(trace))
    files = Models(models, cell, solver, thresh, out, library, drops)
    limits = {**LIMITS, **(limits or {})}
    settings = pinned() if solver == "cpsat" else {"workers": 1}
    backend = BACKENDS[solver](seed, settings)
    bound, proofs, certificates, loops, undecided = None, [], [], [], []
    if width is None:
        place = files.place()
        if solver == "z3":
            # z3 proves the bound as the full width: infeasible below, feasible at it.
            placement, _ = sweep(run, "bound", lambda _: place, 1, widths, "placement model: ")
        else:
            try:
                placement = run.solve("bound", place)
            except SolveError as error:
                raise SolveError(f"placement model: {error}")
        bound = placement["width_sites"]
        log(f"solve_cell: {cell}: {solver}: placement bound {bound} sites")
    try:
        if width is None:
            if witness is not None and witness[0] < bound:
                raise SolveError(f"the witness of {witness[0]} sites is below the placement bound of {bound}")
            feasible, proofs, certificates, loops, undecided = by_placement(run, files, backend, bound, widths, start,
                                                                            limits, witness, past_undecided)
        else:
            feasible, _ = given(run, files.full(width), width)
    except Undecided as error:
        error.bound = bound
        error.solves = run.solves
        raise
    proven = feasible["width_sites"]
    log(f"solve_cell: {cell}: {solver}: feasible at {proven} sites")
    if start is not None and start.width != proven:
        log(f"solve_cell: {cell}: {solver}: the start at {start.width} sites is not used at {proven} sites")

    report = {"cell": cell, "solver": solver, "seed": seed, "limit": dettime if solver == "cpsat" else rlimit,
              "limit_kind": "deterministic_time" if solver == "cpsat" else "rlimit", **settings, **feasible}
    from_start = any(loop.by == "start" for loop in loops)
    if solver == "cpsat" and from_start:
        # The start is the drawn solution of an earlier build, held whole, so it is drawn again as it is.
        log(f"solve_cell: {cell}: {solver}: the start holds at {proven} sites and is drawn as it is")
        report["draw"] = "the start"
        report["metal2_pieces"] = sum(value for name, value in report["values"].items()
                                      if re.fullmatch(r"m2(r|v)_[^_]+_\d+", name))
        report["limit"] = dettime
    elif solver == "cpsat":
        # The drawn solution, from the routed one: the fewest Metal2 pieces, then the whole objective with
        # that count held, each the best at its own limit, which one worker reaches the same way on any machine.
        try:
            least = run.solve("count", files.full(proven), proven, dettime=draw_dettime, hint=feasible["values"],
                              best=True, count="least")
            report = run.solve("draw", files.full(proven), proven, dettime=length_dettime, hint=least["values"],
                               best=True, count=least["objective"])
        except SolveError as error:
            raise SolveError(f"drawing solve at {proven} sites: {error}")
        optimal = least["status"] == report["status"] == "optimal"
        drawn = "optimal" if optimal else "best at its limit"
        log(f"solve_cell: {cell}: {solver}: drawing solve {drawn} at {proven} sites, {least['objective']} Metal2 "
            f"pieces, objective {report['objective']}")
        report["draw"] = drawn
        report["metal2_pieces"] = least["objective"]
        report["status"] = "optimal" if optimal else "feasible"
        report["draw_limit"] = least["limit"]
        report["length_limit"] = report["limit"]
        report["limit"] = dettime
    report["cell"] = cell
    if width is None:
        report["bound"] = bound
        report["infeasible_at"] = proofs
        report["proof"] = ("the placement bound" if not proofs
                           else "infeasible at " + ", ".join(str(w) for w in proofs) + " sites")
        if undecided:
            # Not a proof of the least width, which thresh widths refuses, since the narrower widths are not all
            # infeasible.
            report["undecided_at"] = undecided
            report["proof"] = ("" if not proofs else report["proof"] + ", ") + "undecided at " + ", ".join(
                str(w) for w in undecided) + " sites"
        if from_start:
            report["proof"] += ", routed by the start"
        if any(loop.by == "witness" for loop in loops):
            report["proof"] += ", CP-SAT's solution checked"
            report["witness"] = "checked"
        report["certificates"] = certificates
        report["search"] = [{**loop.report(), "by": loop.by} for loop in loops]
        report["loop_limits"] = limits
    else:
        report["width_given"] = width
        report["proof"] = "none, the width was given"
    for key in ("spent", "wall_seconds", "core_seconds"):
        report.pop(key, None)
    report.update(run.totals())
    return check_report(report)


def read_start(path, cell, solver):
    """A start file that solve/start_file.py writes: width, values and the certificates of narrower widths."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise SolveError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")
    except json.JSONDecodeError as error:
        raise SolveError(f"{path}: garbled start: {error}")
    if not isinstance(data, dict) or data.get("cell") != cell:
        raise SolveError(f"{path} is no start of {cell}")
    if data.get("solver") != solver:
        raise SolveError(f"{path} is a start of {data.get('solver')!r}, not of {solver}")
    width, values = data.get("width_sites"), data.get("values")
    if not isinstance(width, int) or not isinstance(values, dict) or not all(isinstance(v, int) for v in values.values()):
        raise SolveError(f"{path}: a start needs an integer width_sites and integer values")
    if any(abs(v) >= 2 ** 62 for v in values.values()):
        raise SolveError(f"{path}: a start value is out of range")
    try:
        certificates = load_certificates(data, solver)
    except SolveError as error:
        raise SolveError(f"{path}: {error}")
    if any(w >= width for w in certificates):
        raise SolveError(f"{path}: a certificate at or above the start's {width} sites")
    return Start(width, values, certificates)


def loop_limit(text):
    """KEY=VALUE, a count limit of the search by placement."""
    key, _, value = text.partition("=")
    if key not in LIMITS:
        raise argparse.ArgumentTypeError(f"{key!r} is no limit of the search ({', '.join(sorted(LIMITS))})")
    try:
        number = type(LIMITS[key])(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text}: {value!r} is not a number")
    if number <= 0:
        raise argparse.ArgumentTypeError(f"{text}: a limit must be positive")
    return key, number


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
                        help="CP-SAT's deterministic time limit for the fewest Metal2 pieces at the proven width")
    parser.add_argument("--length-dettime", type=positive_time, default=LENGTH_DETTIME,
                        help="CP-SAT's deterministic time limit for the wire length with that count held")
    parser.add_argument("--seed", type=non_negative, default=1)
    parser.add_argument("--widths", type=non_negative, default=32, help="widths tried from the bound on")
    parser.add_argument("--width", type=non_negative,
                        help="solve at exactly this width, without the bound and the sweep (fault builds)")
    parser.add_argument("--trace", type=Path, help="append one JSON line for each solve as it ends")
    parser.add_argument("--thresh", type=Path, help="thresh binary that writes the full model of each width")
    parser.add_argument("--width-models", type=Path,
                        help="folder for the models of each width (default: build/width/SOLVER next to the models)")
    parser.add_argument("--library", type=Path, help="cell library that thresh reads (its default if not given)")
    parser.add_argument("--drop", action="append", default=[], help="group left out of each width's full model")
    parser.add_argument("--start", type=Path,
                        help="the solver's own start: a routed solution held at its width, and the certificates "
                             "of the narrower widths, re-checked")
    parser.add_argument("--witness", type=Path,
                        help="z3 without a start of its own: CP-SAT's report, whose solution z3 checks at its width "
                             "instead of searching there")
    parser.add_argument("--past-undecided", action="store_true",
                        help="list a width that the search leaves undecided and go on to the next (scaling study)")
    parser.add_argument("--limit", type=loop_limit, action="append", default=[],
                        help="KEY=VALUE, a limit of the search by placement (default search.LIMITS)")
    args = parser.parse_args(argv)
    if args.width is not None and args.width < 1:
        parser.error("--width must be at least 1 site")
    path = args.out / f"{args.cell}.{args.solver}.json"
    try:
        witness = None
        if args.witness is not None:
            if args.solver != "z3" or args.start is not None:
                raise SolveError("only z3 without a start checks a witness")
            found = load_report(args.witness)
            if found.get("solver") != "cpsat" or found.get("cell") != args.cell or "values" not in found:
                raise SolveError(f"{args.witness} is no CP-SAT solution of {args.cell}")
            witness = (found["width_sites"], found["values"])
        start = None if args.start is None else read_start(args.start, args.cell, args.solver)
        report = least_width(args.models, args.cell, args.solver, args.seed, args.rlimit, args.dettime,
                             args.draw_dettime, args.widths, args.width, trace=args.trace, thresh=args.thresh,
                             out=args.width_models or args.models.parent / "width" / args.solver,
                             library=args.library, drops=args.drop, length_dettime=args.length_dettime, start=start,
                             limits=dict(args.limit), witness=witness, past_undecided=args.past_undecided)
    except SolveError as error:
        print(f"solve_cell: {args.cell}: {args.solver}: {error}", file=sys.stderr)
        return 1
    write_report(path, report)
    if "undecided_at" in report:
        proof = f"bound {report['bound']}, {report['proof']}, so the least width is not proven"
    elif "bound" in report:
        proof = f"bound {report['bound']}, proven by {report['proof']}"
    else:
        proof = "as given, not proven"
    print(f"solve_cell: {args.cell}: {args.solver}: {report['width_sites']} sites, {proof}, "
          f"{report['wall_seconds']:.1f} s, {report['core_seconds']:.1f} core-s, wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
