"""Search by placement at one width: a master proposes placements, a routing solve decides each one under
its placement literals as assumptions, and a refused placement's core comes back to the master as a cut.

Every full-model solution survives every cut, because a core is a set of placement literals under which the
full model has no solution. So a master that runs dry with cuts only is a proof that the width is
infeasible. A routing solve at its limit is retried once at `retry` times the limit; a placement still
undecided is excluded by a nogood marked unproven, and when the master runs dry with such nogoods the whole
model is solved once with every proven cut. Only a limit there, or of the master, leaves the width undecided.

A proven width keeps a certificate: its cuts with their cores, the whole-model solve where there was one,
the digests of the full model and the master it was proven on and the solver's version. `make starts` re-checks
every core with one routing solve before it commits a certificate. The build compares the digests and version
and solves the master with every cut once, since a core proven on a byte-equal model holds again.
"""
import hashlib
import re
import time
from importlib import metadata
from pathlib import Path

from run_solver import DECLARE, SolveError, check_rlimit, check_settings, parse_quietly, unnamed

PLACEMENT = re.compile(r"^(slot_\d+_\d+|flip_.+|order_\d+_\d+)$")
DIGEST = re.compile(r"^sha256:[0-9a-f]{64}$")

# LOOP LIMITS
# Counts, never seconds. Every report holds them.
LIMITS = {
    "master_solves": 300,       # master solves at one width
    "master_dettime": 30.0,     # CP-SAT units of one master solve
    "master_rlimit": 1000000000,
    "routing_dettime": 30.0,    # CP-SAT units of one routing solve
    "routing_rlimit": 1000000000,
    "retry": 4,                 # a routing solve at its limit is tried once more at this many times its limit
    "core_dettime": 10.0,       # CP-SAT units of the check of one core, under its literals alone
    "whole_dettime": 240.0,     # the whole model with every proven cut, for the placements left undecided
    "whole_rlimit": 4000000000,
}


class Undecided(SolveError):
    """A width that the loop could not decide within its limits."""


class CertificateError(SolveError):
    pass


PACKAGES = {"cpsat": "ortools", "z3": "z3-solver"}


def digest(path):
    try:
        return "sha256:" + hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise SolveError(f"cannot read {path}: {error.strerror}")


def version(solver):
    """The installed version of the solver's package, as pip names it."""
    try:
        return f"{PACKAGES[solver]} {metadata.version(PACKAGES[solver])}"
    except metadata.PackageNotFoundError:
        raise SolveError(f"solver package {PACKAGES[solver]} is not installed")


def shares(placement, core):
    """Whether a placement holds every literal of a core, and so is removed by its cut."""
    return all(placement.get(name) == value for name, value in core.items())


# CP-SAT
class CpsatModel:
    """A CP-SAT model read once and solved many times with one pinned worker."""

    def __init__(self, path, seed, settings):
        from ortools.sat.python import cp_model
        self.cp_model, self.seed, self.settings = cp_model, seed, settings
        check_settings(settings)
        self.model = cp_model.CpModel()
        self.proto = self.model.Proto()
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise SolveError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")
        if not parse_quietly(self.proto, text):
            raise SolveError(f"{path.name}: garbled model file")
        self.names = [variable.name for variable in self.proto.variables]
        self.index = {name: i for i, name in enumerate(self.names)}
        if "width_sites" not in self.index:
            raise SolveError(f"{path.name}: model has no width_sites variable")
        self.placement = [name for name in self.names if PLACEMENT.match(name)]

    def pin_width(self, width):
        pinned = self.proto.constraints.add()
        pinned.name = "width"
        pinned.linear.vars.append(self.index["width_sites"])
        pinned.linear.coeffs.append(1)
        pinned.linear.domain.extend([width, width])

    def literal(self, name, value):
        i = self.index[name]
        return i if value else -i - 1

    def cut(self, group, core):
        """Refuses every solution that holds each literal of `core`."""
        clause = self.proto.constraints.add()
        clause.name = group
        clause.bool_or.literals.extend(self.literal(name, 1 - value) for name, value in sorted(core.items()))

    def solve(self, limit, assumptions=None):
        self.proto.assumptions.clear()
        if assumptions:
            self.proto.assumptions.extend(self.literal(name, value) for name, value in sorted(assumptions.items()))
        solver = self.cp_model.CpSolver()
        solver.parameters.num_workers = self.settings["workers"]
        solver.parameters.interleave_search = self.settings["workers"] > 1
        solver.parameters.interleave_batch_size = self.settings["interleave_batch_size"]
        solver.parameters.random_seed = self.seed
        solver.parameters.max_deterministic_time = limit
        status = solver.Solve(self.model)
        spent = solver.response_proto.deterministic_time
        cp = self.cp_model
        if status == cp.INFEASIBLE:
            core = {}
            if assumptions:
                for literal in solver.SufficientAssumptionsForInfeasibility():
                    name = self.names[literal if literal >= 0 else -literal - 1]
                    core[name] = int(literal >= 0)
            return "infeasible", core, spent
        if status == cp.MODEL_INVALID:
            raise SolveError("invalid model")
        if status in (cp.OPTIMAL, cp.FEASIBLE):
            solution = solver.response_proto.solution
            return "feasible", {name: int(solution[i]) for i, name in enumerate(self.names)}, spent
        return "limit", None, spent


class CpsatBackend:
    solver = "cpsat"
    unit = "dettime"
    exact_cores = False

    def __init__(self, seed, settings):
        self.seed, self.settings = seed, settings

    def master(self, path, width):
        model = CpsatModel(path, self.seed, self.settings)
        model.pin_width(width)
        return model

    def router(self, path, width):
        model = CpsatModel(path, self.seed, self.settings)
        model.pin_width(width)
        # A routing solve needs no objective, and CP-SAT returns every assumption as its core while one stands.
        model.proto.clear_objective()
        model.proto.clear_solution_hint()
        return model


# Z3
class Z3Model:
    """A z3 model read once into an incremental solver that tracks unsat cores over its assumptions. The file's
    assertion names are stripped, so that only assumptions enter a core. With an objective (the master), a
    solve finds the least objective by bounds asserted under assumption literals, because z3's optimiser took
    about a minute a master solve of TH22_X1 where these satisfiability checks take seconds."""

    def __init__(self, path, seed, objective):
        import z3
        self.z3 = z3
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise SolveError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")
        self.sorts = {name.strip("|"): sort for name, sort in DECLARE.findall(text)}
        if "width_sites" not in self.sorts:
            raise SolveError(f"{path.name}: model has no width_sites variable")
        self.placement = [name for name in self.sorts if PLACEMENT.match(name) and self.sorts[name] == "Bool"]
        self.ctx = z3.Context()
        z3.set_param("smt.random_seed", seed)
        self.solver = z3.Solver(ctx=self.ctx)
        self.solver.set("unsat_core", True)
        body = unnamed(text, objective=False)
        self.estimate, self.floor, self.bounds = None, 0, {}
        if objective:
            found = [line[len("(minimize "):-1] for line in text.splitlines() if line.startswith("(minimize ")]
            if len(found) != 1:
                raise SolveError(f"{path.name}: a master needs one objective, not {len(found)}")
            body += f"\n(declare-const search_estimate Int)\n(assert (= search_estimate {found[0]}))\n"
        try:
            self.solver.from_string(body)
        except z3.Z3Exception as error:
            detail = error.value.decode() if isinstance(error.value, bytes) else str(error.value)
            raise SolveError(f"{path.name}: garbled model file: " + " ".join(detail.split()))
        if objective:
            self.estimate = z3.Int("search_estimate", self.ctx)
        self.spent = 0

    def variable(self, name):
        z3 = self.z3
        return z3.Bool(name, self.ctx) if self.sorts[name] == "Bool" else z3.Int(name, self.ctx)

    def literal(self, name, value):
        variable = self.z3.Bool(name, self.ctx)
        return variable if value else self.z3.Not(variable)

    def pin_width(self, width):
        self.solver.add(self.z3.Int("width_sites", self.ctx) == width)

    def cut(self, group, core):
        self.solver.add(self.z3.Or([self.literal(name, 1 - value) for name, value in sorted(core.items())]))

    def at_most(self, bound):
        """The literal that holds the objective at `bound` or under."""
        if bound not in self.bounds:
            literal = self.z3.Bool(f"search_estimate_at_most_{bound}", self.ctx)
            self.solver.add(self.z3.Implies(literal, self.estimate <= bound))
            self.bounds[bound] = literal
        return self.bounds[bound]

    def check(self, limit, literals):
        check_rlimit(limit)
        self.solver.set("rlimit", limit)
        result = self.solver.check(*literals)
        statistics = self.solver.statistics()
        total = int(statistics.get_key_value("rlimit count")) if "rlimit count" in statistics.keys() else 0
        self.spent, spent = total, total - self.spent
        if result == self.z3.sat:
            return "feasible", spent
        if result == self.z3.unsat:
            return "infeasible", spent
        reason = self.solver.reason_unknown()
        if "resource" in reason or "canceled" in reason:
            return "limit", spent
        raise SolveError(f"unknown result ({reason})")

    def values(self):
        model = self.solver.model()
        values = {}
        for name, sort in self.sorts.items():
            value = model.eval(self.variable(name), model_completion=True)
            values[name] = int(self.z3.is_true(value)) if sort == "Bool" else value.as_long()
        return values

    def solve(self, limit, assumptions=None):
        assumed = [self.literal(name, value) for name, value in sorted((assumptions or {}).items())]
        status, spent = self.check(limit, assumed)
        if status == "limit":
            return "limit", None, spent
        if status == "infeasible":
            core = {}
            if assumptions:
                named = {literal.sexpr(): (name, value) for literal, (name, value)
                         in zip(assumed, sorted(assumptions.items()))}
                core = dict(named[literal.sexpr()] for literal in self.solver.unsat_core())
            return "infeasible", core, spent
        values = self.values()
        if self.estimate is None:
            return "feasible", values, spent

        # LEAST OBJECTIVE
        # Cuts only raise the least objective, so the last one found bounds the search from below.
        low, high = self.floor, self.solver.model().eval(self.estimate).as_long()
        while low < high:
            middle = (low + high) // 2
            status, more = self.check(limit, assumed + [self.at_most(middle)])
            spent += more
            if status == "feasible":
                values, high = self.values(), self.solver.model().eval(self.estimate).as_long()
            elif status == "infeasible":
                low = middle + 1
            else:
                return "limit", None, spent
        if not assumptions:
            self.floor = high
        return "feasible", values, spent


class Z3BitModel(Z3Model):
    """The full model for z3's routing solves: integers turned into bits once by tactics, then decided by
    z3's SAT-based solver under the placement literals. On TH22_X1 at 8 sites z3's arithmetic solvers reached
    every rlimit tried, up to 6e9, on a placement that routes, and this form routed it at 1.6e9 and refused
    a placement with one flip changed at 1e7. The bits carry no integer values, so a routed result is
    completed on the model as written, with every Boolean value held."""

    def __init__(self, path, seed, width):
        super().__init__(path, seed, objective=False)
        z3 = self.z3
        self.written = self.solver
        Z3Model.pin_width(self, width)
        goal = z3.Goal(ctx=self.ctx)
        goal.add(self.written.assertions())
        to_bits = z3.Then(z3.Tactic("simplify", ctx=self.ctx), z3.Tactic("propagate-values", ctx=self.ctx),
                          z3.Tactic("normalize-bounds", ctx=self.ctx),
                          z3.With(z3.Tactic("lia2pb", ctx=self.ctx), lia2pb_total_bits=10000000,
                                  lia2pb_max_bits=16),
                          z3.Tactic("lia2card", ctx=self.ctx))
        try:
            reduced = to_bits(goal)
        except z3.Z3Exception as error:
            detail = error.value.decode() if isinstance(error.value, bytes) else str(error.value)
            raise SolveError(f"{path.name}: the model does not turn into bits: {' '.join(detail.split())}")
        if len(reduced) != 1:
            raise SolveError(f"{path.name}: the model turned into {len(reduced)} bit-level goals, not one")
        self.solver = z3.SolverFor("QF_FD", ctx=self.ctx)
        self.solver.add([reduced[0][i] for i in range(len(reduced[0]))])

    def pin_width(self, width):
        raise SolveError("the width of a bit-level model is pinned before its integers become bits")

    def values(self):
        z3 = self.z3
        model = self.solver.model()
        held = [self.variable(name) == model.eval(self.variable(name), model_completion=True)
                for name, sort in self.sorts.items() if sort == "Bool"]
        check_rlimit(self.completion)
        self.written.set("rlimit", self.completion)
        if self.written.check(*held) != z3.sat:
            raise SolveError("the bit-level solution does not complete on the model as written "
                             f"({self.written.reason_unknown() or 'unsat'})")
        model = self.written.model()
        values = {}
        for name, sort in self.sorts.items():
            value = model.eval(self.variable(name), model_completion=True)
            values[name] = int(z3.is_true(value)) if sort == "Bool" else value.as_long()
        return values


class Z3Backend:
    solver = "z3"
    unit = "rlimit"
    exact_cores = True  # an unsat core over assumptions is a subset of them that z3 has refused

    def __init__(self, seed, settings=None, completion=None):
        self.seed = seed
        self.completion = completion or LIMITS["whole_rlimit"]

    def master(self, path, width):
        model = Z3Model(path, self.seed, objective=True)
        model.pin_width(width)
        return model

    def router(self, path, width):
        model = Z3BitModel(path, self.seed, width)
        model.completion = self.completion
        return model


BACKENDS = {"cpsat": CpsatBackend, "z3": Z3Backend}


# THE LOOP
class Loop:
    """The search at one width. `run` records each solve; `master` and `full` are the model files."""

    def __init__(self, run, backend, master, full, width, limits=None):
        self.run, self.backend, self.width = run, backend, width
        self.limits = {**LIMITS, **(limits or {})}
        self.master_path, self.full_path = master, full
        self.unit = backend.unit
        if self.unit == "rlimit":
            for key in ("master_rlimit", "routing_rlimit", "whole_rlimit"):
                check_rlimit(self.limits[key])
            check_rlimit(self.limits["retry"] * self.limits["routing_rlimit"])
        self.counts = {"master": 0, "routing": 0, "retries": 0, "confirms": 0, "whole": 0}
        self.cuts, self.nogoods = [], []
        self.by, self.reason, self.models = None, None, None

    def limit(self, kind):
        return self.limits[f"{kind}_{'dettime' if self.unit == 'dettime' else 'rlimit'}"]

    def timed(self, step, model, limit, **options):
        wall, core = time.monotonic(), time.process_time()
        status, result, spent = model.solve(limit, **options)
        entry = {"step": step, "model": self.full_path.name if step != "master" else self.master_path.name,
                 "width": self.width}
        solve = {"limit": limit, "spent": round(spent, 3) if isinstance(spent, float) else spent}
        self.run.record(entry, status, wall, core, **solve)
        return status, result, {key: entry[key] for key in ("status", "limit", "spent", "wall_seconds", "core_seconds")
                                 if key in entry}

    def route(self, router, placement, step="route"):
        """One routing solve under the placement, retried once at its limit."""
        self.counts["routing"] += 1
        status, result, solve = self.timed(step, router, self.limit("routing"), assumptions=placement)
        if status == "limit":
            self.counts["retries"] += 1
            status, result, solve = self.timed("retry", router, self.limits["retry"] * self.limit("routing"),
                                               assumptions=placement)
        return status, result, solve

    def search(self):
        """("routed", values) or ("infeasible", certificate); raises Undecided."""
        master = self.backend.master(self.master_path, self.width)
        router = self.backend.router(self.full_path, self.width)
        missing = sorted(set(master.placement) - set(router.placement))
        if missing:
            raise SolveError(f"the master's placement literal {missing[0]} is not in the full model")
        while True:
            if self.counts["master"] == self.limits["master_solves"]:
                raise Undecided(f"at {self.width} sites: {self.limits['master_solves']} master solves reached "
                                f"with {len(self.cuts)} cuts and {len(self.nogoods)} placements undecided")
            self.counts["master"] += 1
            status, values, _ = self.timed("master", master, self.limit("master"))
            if status == "limit":
                raise Undecided(f"at {self.width} sites: the master reached its limit of {self.limit('master'):g} "
                                f"after {len(self.cuts)} cuts")
            if status == "infeasible":
                if not self.cuts and not self.nogoods:
                    # A master without a single solution refuses the width before any routing; the whole model
                    # must agree, in case the master holds a bound that the full model does not.
                    return self.settled([], "the master has no placement", "whole")
                break
            placement = {name: values[name] for name in master.placement}
            status, result, solve = self.route(router, placement)
            if status == "feasible":
                return "routed", result
            if status == "infeasible":
                if not result:
                    return self.empty_core(router, placement, solve)
                core, solve = self.confirmed(router, placement, result, solve)
                self.cuts.append({"core": core, "solve": solve})
                master.cut("core", core)
            else:
                self.nogoods.append({"placement": placement, "solve": solve})
                master.cut("nogood", placement)

        if self.nogoods:
            return self.settled(self.cuts, f"{len(self.nogoods)} placements undecided", "whole")
        return "infeasible", self.certificate()

    def confirmed(self, router, placement, core, solve):
        """The core with the placement's own values, once a routing solve under it alone is refused too. CP-SAT's
        presolve can name an assumption with the opposite sign, or leave out one that the refusal needs (the
        case loop of tests/cases/solver at 4 sites), so its cores are checked. Where the check does not refuse
        the core, the whole placement, which the routing solve did refuse, is the cut."""
        exact = all(placement.get(name) == value for name, value in core.items())
        core = {name: placement[name] for name in core if name in placement}
        if core == placement or (exact and self.backend.exact_cores):
            return core, solve
        self.counts["confirms"] += 1
        limit = self.limits["core_dettime"] if self.unit == "dettime" else self.limit("routing")
        status, _, confirm = self.timed("core", router, limit, assumptions=core)
        if status == "infeasible":
            return core, confirm
        return dict(placement), solve

    def empty_core(self, router, placement, solve):
        """A refusal that names no placement literal: the width counts as infeasible only after a solve without
        assumptions confirms it, unless the placement had no literals, so the solve had none."""
        if not placement:
            return "infeasible", self.certificate(empty=solve)
        return self.settled([], "an empty core", "empty")

    def settled(self, cuts, why, kind):
        """The width decided by the whole model with `cuts`, where the loop alone cannot decide it."""
        status, result, whole = self.whole(cuts)
        if status == "feasible":
            return "routed", result
        if status == "limit":
            raise Undecided(f"at {self.width} sites: {why}, and the whole model with {len(cuts)} cuts reached its "
                            f"limit of {self.limit('whole'):g}")
        return "infeasible", self.certificate(**{kind: whole})

    def whole(self, cuts):
        self.counts["whole"] += 1
        model = self.backend.router(self.full_path, self.width)
        for cut in cuts:
            model.cut("core", cut["core"])
        return self.timed("whole", model, self.limit("whole"))

    def certificate(self, whole=None, empty=None):
        certificate = {"width": self.width, "solver": self.backend.solver, "cuts": self.cuts,
                       "models": {"full": digest(self.full_path), "master": digest(self.master_path)},
                       "version": version(self.backend.solver)}
        if whole is not None:
            certificate["whole"] = whole
        if empty is not None:
            certificate["empty_core"] = empty
        return certificate

    def report(self):
        report = {"width": self.width, "counts": dict(self.counts), "cuts": len(self.cuts),
                  "unproven": len(self.nogoods)}
        if self.models:
            report.update(models=self.models, version=version(self.backend.solver))
        return report


# CERTIFICATES
def check_certificate(certificate, width, solver):
    """Refuses a garbled certificate, or one of another width or solver, or one that proves nothing."""
    if not isinstance(certificate, dict):
        raise CertificateError(f"the certificate of {width} sites is not a table")
    if certificate.get("width") != width or certificate.get("solver") != solver:
        raise CertificateError(f"the certificate of {width} sites names width {certificate.get('width')!r} "
                               f"and solver {certificate.get('solver')!r}")
    cuts = certificate.get("cuts")
    if not isinstance(cuts, list):
        raise CertificateError(f"the certificate of {width} sites has no list of cuts")
    for number, cut in enumerate(cuts):
        core = cut.get("core") if isinstance(cut, dict) else None
        if (not isinstance(core, dict) or not core
                or not all(PLACEMENT.match(name) and value in (0, 1) for name, value in core.items())):
            raise CertificateError(f"cut {number} of the certificate of {width} sites has no core of placement "
                                   f"literals")
    if not cuts and "empty_core" not in certificate and "whole" not in certificate:
        raise CertificateError(f"the certificate of {width} sites is empty")
    check_models(certificate, f"the certificate of {width} sites")
    return certificate


def check_models(entry, what):
    """Refuses an entry of a start without the digests of its full model and master or its solver version."""
    models = entry.get("models")
    if (not isinstance(models, dict) or set(models) != {"full", "master"}
            or not all(isinstance(text, str) and DIGEST.match(text) for text in models.values())):
        raise CertificateError(f"{what} has no digests of its full model and master")
    if not isinstance(entry.get("version"), str):
        raise CertificateError(f"{what} names no solver version")


def same_models(loop, certificate):
    """Refuses a certificate, or an unproven entry, whose models or solver version are not the ones it was
    proven or searched on."""
    width, again = loop.width, "; run make starts"
    changed = [part for part, path in (("full model", loop.full_path), ("master", loop.master_path))
               if certificate["models"][part.split()[0]] != digest(path)]
    if changed:
        raise CertificateError(f"at {width} sites the {' and the '.join(changed)} differ from those of the start"
                               + again)
    installed = version(loop.backend.solver)
    if certificate["version"] != installed:
        raise CertificateError(f"at {width} sites the start was searched with {certificate['version']}, and "
                               f"{installed} is installed" + again)


def recheck(loop, certificate):
    """Re-checks a width's certificate in full, as make starts does before it commits one: the digests, every
    core refused by one routing solve under its literals, then the master with every cut, or the whole model
    where the width needed it. Raises CertificateError."""
    check_certificate(certificate, loop.width, loop.backend.solver)
    same_models(loop, certificate)
    width = loop.width
    again = "; run make starts"
    router = loop.backend.router(loop.full_path, width)
    for number, cut in enumerate(certificate["cuts"]):
        known(router, number, cut, width)
        status, _, _ = loop.route(router, cut["core"], step="check")
        if status != "infeasible":
            raise CertificateError(f"at {width} sites the core of cut {number} no longer holds ({status})" + again)
        loop.cuts.append(cut)
    closed(loop, certificate)


def held(loop, certificate):
    """The build's check of a certificate: the models byte for byte and the solver version as certified, then the
    master with every cut, or the whole model where the width needed it. No core is routed again. Raises
    CertificateError."""
    check_certificate(certificate, loop.width, loop.backend.solver)
    same_models(loop, certificate)
    master = loop.backend.master(loop.master_path, loop.width)
    for number, cut in enumerate(certificate["cuts"]):
        known(master, number, cut, loop.width)
        loop.cuts.append(cut)
    closed(loop, certificate, master)


def known(model, number, cut, width):
    unknown = sorted(set(cut["core"]) - set(model.placement))
    if unknown:
        raise CertificateError(f"at {width} sites the core of cut {number} names {unknown[0]}, which is no "
                               f"placement literal of the model; run make starts")


def closed(loop, certificate, master=None):
    """The width refused with every cut: by the whole model where the certificate names one, else by the
    master."""
    width, again = loop.width, "; run make starts"
    if "empty_core" in certificate or "whole" in certificate:
        status, _, _ = loop.whole(certificate["cuts"])
        if status != "infeasible":
            raise CertificateError(f"at {width} sites the whole model with every cut is {status}" + again)
        return
    master = master or loop.backend.master(loop.master_path, width)
    for cut in certificate["cuts"]:
        master.cut("core", cut["core"])
    loop.counts["master"] += 1
    status, _, _ = loop.timed("master", master, loop.limit("master"))
    if status != "infeasible":
        raise CertificateError(f"at {width} sites the master with every cut is {status}" + again)


def load_certificates(data, solver):
    """Certificates of a start file, by width."""
    found = data.get("certificates", [])
    if not isinstance(found, list):
        raise CertificateError("the start's certificates are not a list")
    certificates = {}
    for certificate in found:
        if not isinstance(certificate, dict) or not isinstance(certificate.get("width"), int):
            raise CertificateError("a certificate names no width")
        certificates[certificate["width"]] = check_certificate(certificate, certificate["width"], solver)
    return certificates
