"""Least width of one cell with one solver, from the placement bound, and CP-SAT's drawn solution.

The placement model (CELL.place) is the full model without its routing groups, so its least width is a
lower bound: CP-SAT optimises it (its objective is the width alone), z3 decides its satisfiability from
one site up.

The build searches nothing. It holds a start (--start, cells/starts/CELL.SOLVER.json, written by make starts):
each width below the start's carries a certificate, whose model digests and solver version must match and whose
master with every cut is refused once, or is listed unproven; the start's own solution is held whole at its
width, and CP-SAT draws it as it is. A missing start, a start that no longer holds or a stale certificate fails
at once and names make starts. z3 without a start may be given CP-SAT's report (--witness) and checks that
solution at CP-SAT's width.

With --search (make starts, the scaling study) each width from the bound up is searched by placement
(search.py), or with --widest-first the widest first; a width is routed, proven infeasible with a certificate of
cuts, or left undecided. CP-SAT then solves the full model once more at the routed width from the routed
solution, in two drawing stages with limits of their own, and that is drawn.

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
from search import (BACKENDS, LIMITS, Loop, check_models, digest, held, load_certificates,  # noqa: E402
                    same_models)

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
    """A committed start: the routed solution of an earlier search at its width, the certificate of each
    narrower width that the search proved infeasible, and the entry of each narrower width it left undecided."""

    def __init__(self, width, values, certificates=None, unproven=None):
        self.width, self.values, self.certificates = width, values, certificates or {}
        self.unproven = unproven or {}


def started(run, path, width, start):
    """The start's solution at `width`, every variable held at its value or at zero, or None where it is no
    solution of the model. CP-SAT holds the values as fixed hints, z3 asserts each of them."""
    if start is None or start.width != width:
        return None
    text = path.read_text()
    names = DECLARED.findall(text) if path.suffix == ".pbtxt" else [name.strip("|") for name, _ in DECLARE.findall(text)]
    unknown = sorted(set(start.values) - set(names))
    if unknown:
        run.log(f"solve_cell: {run.cell}: {run.solver}: the start names {unknown[0]}, which the model lacks")
        return None
    values = {name: start.values.get(name, 0) for name in names}
    try:
        if run.solver == "z3":
            return run.solve("start", path, width, feasible=True, witness=values)
        return run.solve("start", path, width, feasible=True, hint=values, fixed=True, dettime=START_DETTIME)
    except SolveError:
        run.log(f"solve_cell: {run.cell}: {run.solver}: the start's values do not hold at {width} sites")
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


def held_widths(run, files, backend, first, count, start, limits, witness):
    """The build: the least width from `first` on, each narrower width certified or listed unproven by the start,
    and the start held at its width, or z3's check of CP-SAT's solution (a witness) where z3 has no start. No
    width is searched. Returns the routed report, the certified widths, their certificates, the loop of each
    width and the unproven widths."""
    proofs, certificates, loops, unproven = [], [], [], []
    again = "; run make starts"
    if start is not None and start.width < first:
        raise SolveError(f"the start's {start.width} sites are below the placement bound of {first}" + again)
    for width in range(first, first + count):
        loop = Loop(run, backend, files.master(), files.full(width), width, limits)
        loops.append(loop)
        if witness is not None and width == witness[0]:
            loop.by = "witness"
            report = run.solve("witness", loop.full_path, width, feasible=True, witness=witness[1])
            return report, proofs, certificates, loops, unproven
        if start is None:
            raise SolveError(f"{width} sites are below the witness's {witness[0]}, and a witness without a start of "
                             f"z3's own stands only at the placement bound")
        if width == start.width:
            report = started(run, loop.full_path, width, start)
            if report is None:
                raise SolveError(f"the start no longer holds at {width} sites" + again)
            loop.by = "start"
            return report, proofs, certificates, loops, unproven
        if width in start.certificates:
            held(loop, start.certificates[width])
            loop.by = "certificate"
            proofs.append(width)
            certificates.append(start.certificates[width])
            run.log(f"solve_cell: {run.cell}: {run.solver}: infeasible at {width} sites, "
                    f"{len(start.certificates[width]['cuts'])} cuts (certificate held)")
        elif width in start.unproven:
            # The width was left undecided on these very models, so it stays unproven and is not searched.
            same_models(loop, start.unproven[width])
            loop.by, loop.reason = "unproven", start.unproven[width]["reason"]
            unproven.append(width)
            run.log(f"solve_cell: {run.cell}: {run.solver}: {width} sites unproven in the start: {loop.reason}")
        else:
            raise SolveError(f"the start has no certificate of {width} sites and does not list them unproven" + again)
    raise SolveError(f"no start or witness routes a width from {first} to {first + count - 1} sites" + again)


def searched(run, files, backend, first, count, limits, past_undecided=False, wide=None):
    """The search by placement, in make starts and the scaling study. From `first` up, or with `wide`, the widest
    first: from `wide` sites over the bound down while it routes, then each width below the routed one up from
    the bound, or every width from the bound up where the widest did not route. With `past_undecided` (always
    with `wide`), a width that the loop leaves undecided is listed and the search goes on. Returns as
    held_widths does."""
    loops, outcomes = [], {}

    def attempt(width):
        loop = Loop(run, backend, files.master(), files.full(width), width, limits)
        loop.by = "search"
        loops.append(loop)
        try:
            outcome, result = loop.search()
        except (search.Undecided, LimitReached) as error:
            message = str(error) if f"{width} sites" in str(error) else f"at {width} sites: {error}"
            if not past_undecided:
                raise Undecided(message, width, [w for w in sorted(outcomes) if outcomes[w][0] == "infeasible"])
            loop.by, loop.reason = "undecided", message
            loop.models = {"full": digest(loop.full_path), "master": digest(loop.master_path)}
            run.log(f"solve_cell: {run.cell}: {run.solver}: undecided {message}, going on")
            outcomes[width] = ("undecided", message)
            return "undecided"
        except SolveError as error:
            raise SolveError(f"at {width} sites: {error}" if f"{width} sites" not in str(error) else str(error))
        outcomes[width] = (outcome, result)
        if outcome == "infeasible":
            run.log(f"solve_cell: {run.cell}: {run.solver}: infeasible at {width} sites, {len(result['cuts'])} cuts")
        return outcome

    def nothing_routes(last):
        undecided = [w for w in sorted(outcomes) if outcomes[w][0] == "undecided"]
        if undecided:
            return SolveError(f"no width from {first} to {last} sites routes, undecided at "
                              f"{', '.join(map(str, undecided))}")
        return SolveError(f"infeasible at every width from {first} to {last} sites")

    best = None
    if wide is None:
        for width in range(first, first + count):
            if attempt(width) == "routed":
                best = width
                break
        else:
            raise nothing_routes(first + count - 1)
    else:
        width = first + wide
        while width >= first and attempt(width) == "routed":
            best, width = width, width - 1
        # Up from the bound: each width below the routed one, or, where the widest did not route, every width
        # until one routes.
        width = first
        while best is None or width < best:
            if width >= first + count:
                raise nothing_routes(width - 1)
            if width not in outcomes:
                attempt(width)
            if outcomes[width][0] == "routed":
                best = width
                break
            width += 1

    proofs = [w for w in sorted(outcomes) if w < best and outcomes[w][0] == "infeasible"]
    unproven = [w for w in sorted(outcomes) if w < best and outcomes[w][0] == "undecided"]
    report = {"status": "feasible", "width_sites": best, "values": outcomes[best][1]}
    for loop in loops:
        if loop.width > best:
            loop.by = "wider"
    return report, proofs, [outcomes[w][1] for w in proofs], loops, unproven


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
                drops=(), length_dettime=LENGTH_DETTIME, start=None, limits=None, witness=None, past_undecided=False,
                searching=False, wide=None):
    """Final report with the bound and the proof of each narrower width, or of the given width only. Without
    `searching` the widths come from the start (or z3's witness) alone. Raises SolveError, or Undecided where a
    limit stops the width proof."""
    if width is None and not searching and start is None and witness is None:
        raise SolveError(f"no start of {cell} for {solver}, and the build searches no width; run make starts")
    if searching and (start is not None or witness is not None):
        raise SolveError("a search takes no start or witness")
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
            if searching:
                found = searched(run, files, backend, bound, widths, limits, past_undecided or wide is not None, wide)
            else:
                found = held_widths(run, files, backend, bound, widths, start, limits, witness)
            feasible, proofs, certificates, loops, undecided = found
        else:
            feasible, _ = given(run, files.full(width), width)
    except Undecided as error:
        error.bound = bound
        error.solves = run.solves
        raise
    proven = feasible["width_sites"]
    log(f"solve_cell: {cell}: {solver}: feasible at {proven} sites")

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
            # Not a proof of the least width, so thresh widths counts the cell as a miss and wants the row
            # plan:model:unproven:CELL.
            report["undecided_at"] = undecided
            report["proof"] = ("" if not proofs else report["proof"] + ", ") + (
                "undecided at " if searching else "unproven at ") + ", ".join(str(w) for w in undecided) + " sites"
        if from_start:
            report["proof"] += ", routed by the start"
        if any(loop.by == "witness" for loop in loops):
            report["proof"] += ", CP-SAT's solution checked"
            report["witness"] = "checked"
        report["certificates"] = certificates
        report["search"] = [{**loop.report(), "by": loop.by, **({"reason": loop.reason} if loop.reason else {})}
                            for loop in loops]
        report["loop_limits"] = limits
    else:
        report["width_given"] = width
        report["proof"] = "none, the width was given"
    for key in ("spent", "wall_seconds", "core_seconds"):
        report.pop(key, None)
    report.update(run.totals())
    return check_report(report)


def read_start(path, cell, solver, drops=()):
    """A start file that solve/start_file.py writes: width, values, the certificates of narrower widths and the
    widths left unproven, searched with the groups `drops` left out of the full models and no others."""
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
    if data.get("drops", []) != sorted(drops):
        raise SolveError(f"{path} was searched without the groups {data.get('drops', [])}, and this build drops "
                         f"{sorted(drops)}")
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
    unproven = {}
    for entry in data.get("unproven", []) if isinstance(data.get("unproven", []), list) else [None]:
        if (not isinstance(entry, dict) or not isinstance(entry.get("width"), int)
                or not isinstance(entry.get("reason"), str) or not entry["reason"]):
            raise SolveError(f"{path}: an unproven width needs its width and reason")
        try:
            check_models(entry, f"the unproven entry of {entry['width']} sites")
        except SolveError as error:
            raise SolveError(f"{path}: {error}")
        if entry["width"] >= width or entry["width"] in certificates or entry["width"] in unproven:
            raise SolveError(f"{path}: {entry['width']} sites listed unproven at or above the start's {width} "
                             f"sites, twice, or with a certificate")
        unproven[entry["width"]] = entry
    return Start(width, values, certificates, unproven)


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
    parser.add_argument("--search", action="store_true",
                        help="search each width by placement instead of holding a start (make starts, scaling study)")
    parser.add_argument("--past-undecided", action="store_true",
                        help="list a width that the search leaves undecided and go on to the next")
    parser.add_argument("--widest-first", type=non_negative, metavar="SITES",
                        help="search from SITES over the bound down while it routes, then the narrower widths up "
                             "from the bound (make starts for a cell without a start)")
    parser.add_argument("--limit", type=loop_limit, action="append", default=[],
                        help="KEY=VALUE, a limit of the search by placement (default search.LIMITS)")
    args = parser.parse_args(argv)
    if args.width is not None and args.width < 1:
        parser.error("--width must be at least 1 site")
    if (args.past_undecided or args.widest_first is not None) and not args.search:
        parser.error("--past-undecided and --widest-first need --search")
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
        start = None if args.start is None else read_start(args.start, args.cell, args.solver, args.drop)
        report = least_width(args.models, args.cell, args.solver, args.seed, args.rlimit, args.dettime,
                             args.draw_dettime, args.widths, args.width, trace=args.trace, thresh=args.thresh,
                             out=args.width_models or args.models.parent / "width" / args.solver,
                             library=args.library, drops=args.drop, length_dettime=args.length_dettime, start=start,
                             limits=dict(args.limit), witness=witness, past_undecided=args.past_undecided,
                             searching=args.search, wide=args.widest_first)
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
