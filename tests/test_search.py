import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "solver"
DRIVER = ROOT / "solve" / "solve_cell.py"

sys.path.insert(0, str(ROOT / "solve"))
from run_solver import pinned  # noqa: E402
from search import (BACKENDS, LIMITS, CertificateError, Loop, Undecided, check_certificate, digest, held,  # noqa: E402
                    recheck, shares, version)
from solve_cell import Run  # noqa: E402

EXTENSIONS = {"cpsat": ".pbtxt", "z3": ".smt2"}
SOLVERS = sorted(EXTENSIONS)
UNIT = {"cpsat": "dettime", "z3": "rlimit"}
TINY = {"cpsat": 1e-9, "z3": 1}

# The case loop has two lines in two slots and one flip. Its routing refuses line 0 in slot 0 without the
# flip, and line 0 in slot 1 at 4 sites (its wire must be 0 there, and wire + width >= 6); nothing routes at 3.
# Its master puts the flip last and line 0 in slot 0 first, so at 4 sites it tries (slot 0, no flip) first
# and routes (slot 0, flip) last, after one or two cuts as the solver's cores go. loop_swapped has the same
# models and a master that puts line 0 in slot 1 first.
ROUTED = {"slot_0_0": 1, "slot_0_1": 0, "slot_1_0": 0, "slot_1_1": 1, "order_0_1": 1, "flip_A": 1}


def placement(slot, flip):
    return {"slot_0_0": int(slot == 0), "slot_0_1": int(slot == 1), "slot_1_0": int(slot == 1),
            "slot_1_1": int(slot == 0), "order_0_1": int(slot == 0), "flip_A": flip}


def loop(solver, width, cell="loop", **limits):
    run = Run(cell, solver, {}, lambda *_: None)
    backend = BACKENDS[solver](1, pinned() if solver == "cpsat" else None)
    ext = EXTENSIONS[solver]
    return Loop(run, backend, CASES / f"{cell}.master{ext}", CASES / f"{cell}{ext}", width, limits)


def steps(search):
    return [(entry["step"], entry["status"]) for entry in search.run.solves]


def signed(certificate, cell="loop"):
    """A hand-made certificate with the digests and solver version of the case's models."""
    ext = EXTENSIONS[certificate["solver"]]
    models = {"full": digest(CASES / f"{cell}{ext}"), "master": digest(CASES / f"{cell}.master{ext}")}
    return {**certificate, "models": models, "version": version(certificate["solver"])}


def solve(tmp_path, cell, solver, *options):
    command = [sys.executable, str(DRIVER), str(CASES), cell, solver, "--out", str(tmp_path), *map(str, options)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


# CUTS
def test_a_placement_shares_a_core_only_with_every_literal():
    core = {"slot_0_0": 1, "flip_A": 0}
    assert shares(placement(0, 0), core)
    assert not shares(placement(0, 1), core)
    assert not shares(placement(1, 0), core)


@pytest.mark.parametrize("solver", SOLVERS)
def test_a_cut_removes_a_placement_that_shares_its_core_and_keeps_one_a_literal_away(solver):
    search = loop(solver, 4)
    master = search.backend.master(search.master_path, 4)
    master.cut("core", {"slot_0_0": 1, "flip_A": 0})
    assert master.solve(LIMITS[f"master_{UNIT[solver]}"], assumptions=placement(0, 0))[0] == "infeasible"
    assert master.solve(LIMITS[f"master_{UNIT[solver]}"], assumptions=placement(0, 1))[0] == "feasible"


# THE LOOP
@pytest.mark.parametrize("solver", SOLVERS)
def test_the_loop_routes_the_case_after_two_cuts(solver):
    search = loop(solver, 4)
    outcome, values = search.search()
    assert outcome == "routed"
    assert {name: values[name] for name in ROUTED} == ROUTED
    assert search.counts["master"] == search.counts["routing"] == len(search.cuts) + 1
    assert 1 <= len(search.cuts) <= 2 and not search.nogoods
    for cut in search.cuts:
        assert cut["core"] and not shares(ROUTED, cut["core"])


@pytest.mark.parametrize("solver", SOLVERS)
def test_a_refusal_with_an_empty_core_is_confirmed_without_assumptions(solver):
    search = loop(solver, 3)
    outcome, certificate = search.search()
    assert outcome == "infeasible"
    assert steps(search) == [("master", "feasible"), ("route", "infeasible"), ("whole", "infeasible")]
    assert certificate["cuts"] == [] and certificate["empty_core"]["status"] == "infeasible"


@pytest.mark.parametrize("solver", SOLVERS)
@pytest.mark.parametrize("cell, slot", [("loop", 0), ("loop_swapped", 1)])
def test_the_lower_estimate_comes_first(solver, cell, slot):
    search = loop(solver, 4, cell)
    master = search.backend.master(search.master_path, 4)
    status, values, _ = master.solve(LIMITS[f"master_{UNIT[solver]}"])
    assert status == "feasible"
    assert {name: values[name] for name in ROUTED} == placement(slot, 0)


@pytest.mark.parametrize("solver", SOLVERS)
def test_placements_at_the_routing_limit_go_to_the_whole_model(solver):
    search = loop(solver, 4, **{f"routing_{UNIT[solver]}": TINY[solver]})
    outcome, values = search.search()
    assert outcome == "routed" and values["flip_A"] == 1
    assert search.counts["retries"] == search.counts["routing"] == 4 and len(search.nogoods) == 4
    assert steps(search)[-2:] == [("master", "infeasible"), ("whole", "feasible")]


@pytest.mark.parametrize("solver", SOLVERS)
def test_a_master_dry_with_an_unproven_placement_and_the_whole_model_at_its_limit_is_undecided(solver):
    tiny = TINY[solver]
    search = loop(solver, 4, **{f"routing_{UNIT[solver]}": tiny, f"whole_{UNIT[solver]}": tiny})
    with pytest.raises(Undecided, match="placements undecided, and the whole model"):
        search.search()


@pytest.mark.parametrize("solver", SOLVERS)
def test_master_solves_at_the_limit_and_one_past_it(solver):
    free = loop(solver, 4)
    free.search()
    needed = free.counts["master"]
    assert needed >= 2
    assert loop(solver, 4, master_solves=needed).search()[0] == "routed"
    with pytest.raises(Undecided, match=f"{needed - 1} master solves reached"):
        loop(solver, 4, master_solves=needed - 1).search()


@pytest.mark.parametrize("solver", SOLVERS)
def test_a_refused_placement_gives_a_core(solver):
    search = loop(solver, 4)
    router = search.backend.router(search.full_path, 4)
    status, core, _ = router.solve(LIMITS[f"routing_{UNIT[solver]}"], assumptions=placement(1, 0))
    assert status == "infeasible" and core


# CERTIFICATES
def proven(solver):
    search = loop(solver, 4, cell="loop")
    search.search()
    return signed({"width": 4, "solver": solver, "cuts": search.cuts})


@pytest.mark.parametrize("solver", SOLVERS)
def test_a_certificate_whose_cores_hold_is_rechecked(solver):
    # At 4 sites the case routes, so a master with only the two cuts still has a placement: the master check
    # fails although each core holds.
    certificate = proven(solver)
    search = loop(solver, 4)
    with pytest.raises(CertificateError, match="the master with every cut is feasible; run make starts"):
        recheck(search, certificate)
    assert [step for step, _ in steps(search)] == ["check"] * len(certificate["cuts"]) + ["master"]


@pytest.mark.parametrize("solver", SOLVERS)
def test_a_certificate_of_a_width_without_routing_holds(solver):
    search = loop(solver, 3)
    _, certificate = search.search()
    recheck(loop(solver, 3), json.loads(json.dumps(certificate)))


# THE BUILD'S CHECK
# The build solves the master with every cut once and routes no core, so a core that no longer holds on a
# byte-equal model cannot arise; any change to either model or the solver sends the width back to make starts.
@pytest.mark.parametrize("solver", SOLVERS)
def test_the_build_holds_a_certificate_with_one_master_solve(solver):
    _, certificate = loop(solver, 3).search()
    certificate = dict(certificate, cuts=[{"core": {"flip_A": 0}}, {"core": {"flip_A": 1}}])
    del certificate["empty_core"]
    search = loop(solver, 3)
    held(search, json.loads(json.dumps(certificate)))
    assert steps(search) == [("master", "infeasible")]


@pytest.mark.parametrize("solver", SOLVERS)
@pytest.mark.parametrize("part", ["full", "master"])
def test_the_build_refuses_a_certificate_of_a_changed_model(tmp_path, solver, part):
    _, certificate = loop(solver, 3).search()
    ext = EXTENSIONS[solver]
    for name in (f"loop{ext}", f"loop.master{ext}"):
        text = (CASES / name).read_text()
        changed = name == (f"loop{ext}" if part == "full" else f"loop.master{ext}")
        (tmp_path / name).write_text(text + ("\n" if changed else ""))
    run = Run("loop", solver, {}, lambda *_: None)
    search = Loop(run, BACKENDS[solver](1, pinned() if solver == "cpsat" else None), tmp_path / f"loop.master{ext}",
                  tmp_path / f"loop{ext}", 3)
    what = "full model" if part == "full" else "master"
    with pytest.raises(CertificateError, match=f"at 3 sites the {what} differ from those of the start; run make"):
        held(search, certificate)
    assert search.run.solves == []


@pytest.mark.parametrize("solver", SOLVERS)
def test_the_build_refuses_a_certificate_of_another_solver_version(solver):
    _, certificate = loop(solver, 3).search()
    certificate["version"] = version(solver) + ".1"
    search = loop(solver, 3)
    with pytest.raises(CertificateError, match="searched with .*\\.1, and .* is installed; run make starts"):
        held(search, certificate)
    assert search.run.solves == []


@pytest.mark.parametrize("solver", SOLVERS)
def test_a_core_that_no_longer_holds_is_refused(solver):
    certificate = proven(solver)
    certificate["cuts"][0]["core"] = dict(ROUTED)
    with pytest.raises(CertificateError, match="the core of cut 0 no longer holds .* run make starts"):
        recheck(loop(solver, 4), certificate)


@pytest.mark.parametrize("certificate, message", [
    ([], "not a table"),
    ({"width": 3, "solver": "cpsat"}, "no list of cuts"),
    ({"width": 3, "solver": "cpsat", "cuts": []}, "is empty"),
    ({"width": 3, "solver": "cpsat", "cuts": [{"core": {}}]}, "no core of placement literals"),
    ({"width": 3, "solver": "cpsat", "cuts": [{"core": {"wire": 1}}]}, "no core of placement literals"),
    ({"width": 3, "solver": "cpsat", "cuts": [{"core": {"flip_A": 2}}]}, "no core of placement literals"),
    ({"width": 4, "solver": "cpsat", "cuts": [{"core": {"flip_A": 1}}]}, "names width 4"),
    ({"width": 3, "solver": "z3", "cuts": [{"core": {"flip_A": 1}}]}, "solver 'z3'"),
    ({"width": 3, "solver": "cpsat", "cuts": [{"core": {"flip_A": 1}}]}, "no digests"),
    ({"width": 3, "solver": "cpsat", "cuts": [{"core": {"flip_A": 1}}], "models": {"full": "sha256:0"}}, "no digests"),
    ({"width": 3, "solver": "cpsat", "cuts": [{"core": {"flip_A": 1}}],
      "models": {"full": "sha256:" + "0" * 64, "master": "md5:" + "0" * 32}}, "no digests"),
    ({"width": 3, "solver": "cpsat", "cuts": [{"core": {"flip_A": 1}}],
      "models": {"full": "sha256:" + "0" * 64, "master": "sha256:" + "0" * 64}}, "names no solver version"),
])
def test_a_garbled_or_empty_certificate_is_refused(certificate, message):
    with pytest.raises(CertificateError, match=message):
        check_certificate(certificate, 3, "cpsat")


# STARTS AND REPORTS
def start(tmp_path, solver, width=4, certificates=None, **fields):
    data = {"cell": "loop", "solver": fields.pop("as_solver", solver), "width_sites": width,
            "values": {"slot_0_0": 1, "slot_1_1": 1, "order_0_1": 1, "flip_A": 1, "wire": 2, "width_sites": width},
            "certificates": certificates if certificates is not None else [], **fields}
    path = tmp_path / "start.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("solver", SOLVERS)
def test_a_start_with_its_certificate_rebuilds_without_a_search(tmp_path, solver):
    assert solve(tmp_path / "first", "loop", solver, "--search").returncode == 0
    report = json.loads((tmp_path / "first" / f"loop.{solver}.json").read_text())
    result = solve(tmp_path, "loop", solver, "--start", start(tmp_path, solver, certificates=report["certificates"]))
    assert result.returncode == 0, result.stderr
    assert "infeasible at 3 sites, 0 cuts (certificate held)" in result.stdout
    again = json.loads((tmp_path / f"loop.{solver}.json").read_text())
    assert again["proof"] == "infeasible at 3 sites, routed by the start"
    assert [entry["step"] for entry in again["solves"] if entry["step"] != "bound"] == ["whole", "start"]


@pytest.mark.parametrize("solver", SOLVERS)
def test_a_start_whose_certificate_proves_nothing_fails(tmp_path, solver):
    # Every core holds at 3 sites, but one cut leaves the master placements to propose.
    certificate = signed({"width": 3, "solver": solver, "cuts": [{"core": {"flip_A": 1}}]})
    result = solve(tmp_path, "loop", solver, "--start", start(tmp_path, solver, certificates=[certificate]))
    assert result.returncode == 1
    assert "at 3 sites the master with every cut is feasible; run make starts" in result.stderr


@pytest.mark.parametrize("fields, message", [
    ({"as_solver": "z3"}, "a start of 'z3', not of cpsat"),
    ({"certificates": {"3": []}}, "certificates are not a list"),
    ({"certificates": [{"cuts": []}]}, "a certificate names no width"),
    ({"certificates": [signed({"width": 4, "solver": "cpsat", "cuts": [{"core": {"flip_A": 1}}]})]},
     "a certificate at or above the start's 4 sites"),
])
def test_a_wrong_start_file_fails(tmp_path, fields, message):
    result = solve(tmp_path, "loop", "cpsat", "--start", start(tmp_path, "cpsat", **fields))
    assert result.returncode == 1
    assert message in result.stderr


@pytest.mark.parametrize("option, message", [("master_solves=0", "must be positive"), ("ants=3", "no limit"),
                                             ("master_solves=x", "not a number")])
def test_a_wrong_loop_limit_is_refused(tmp_path, option, message):
    result = solve(tmp_path, "loop", "cpsat", "--limit", option)
    assert result.returncode == 2
    assert message in result.stderr


def test_a_report_without_its_cuts_gives_no_start(tmp_path):
    import start_file
    from run_solver import SolveError
    assert solve(tmp_path, "loop", "z3", "--search").returncode == 0
    report = json.loads((tmp_path / "loop.z3.json").read_text())
    written = start_file.start_of(report, tmp_path / "loop.z3.json", "loop", "z3")
    assert [c["width"] for c in written["certificates"]] == [3] and written["width_sites"] == 4
    assert written["unproven"] == []
    del report["certificates"]
    with pytest.raises(SolveError, match="has no certificates of its narrower widths"):
        start_file.start_of(report, tmp_path / "loop.z3.json", "loop", "z3")


def test_an_undecided_width_enters_the_start_with_its_reason(tmp_path):
    import solve_cell
    import start_file
    report = solve_cell.least_width(CASES, "loop", "cpsat", log=lambda *_: None, limits={"master_solves": 2},
                                    past_undecided=True, searching=True)
    written = start_file.start_of(report, tmp_path / "loop.cpsat.json", "loop", "cpsat")
    assert [entry["width"] for entry in written["unproven"]] == [4, 5]
    assert all("2 master solves reached" in entry["reason"] for entry in written["unproven"])


# TH22_X1 AT 8 SITES
@pytest.fixture(scope="module")
def th22(tmp_path_factory):
    out = tmp_path_factory.mktemp("th22")
    thresh = ROOT / "target" / "release" / "thresh"
    for options in ([], ["--sites", "8"]):
        made = subprocess.run([str(thresh), "model", "--out", str(out), *options, "TH22_X1"], cwd=ROOT,
                              capture_output=True, text=True, timeout=120)
        assert made.returncode == 0, made.stderr
    values = json.loads((ROOT / "cells" / "starts" / "TH22_X1.cpsat.json").read_text())["values"]
    return out / "model", values


@pytest.mark.parametrize("solver", SOLVERS)
def test_th22_x1_routed_placement_survives_every_cut(th22, solver):
    # Placements one flip or one line swap away from the committed layout's are refused, each with a core
    # that the routed placement does not share.
    models, values = th22
    ext = EXTENSIONS[solver]
    run = Run("TH22_X1", solver, {}, lambda *_: None)
    search = Loop(run, BACKENDS[solver](1, pinned() if solver == "cpsat" else None), models / f"TH22_X1.master{ext}",
                  models / f"TH22_X1.8{ext}", 8)
    router = search.backend.router(search.full_path, 8)
    routed = {name: values.get(name, 0) for name in router.placement}
    swapped = dict(routed, slot_0_2=0, slot_0_1=1, slot_2_1=0, slot_2_2=1, order_0_2=1)
    refused = [dict(routed, flip_MN0=1 - routed["flip_MN0"]), dict(routed, flip_MP3=1 - routed["flip_MP3"]), swapped]
    cuts = 0
    for placement in refused:
        status, core, solve = search.route(router, placement)
        assert status == "infeasible", status
        assert core, "an empty core"
        core, _ = search.confirmed(router, placement, core, solve)
        assert not shares(routed, core)
        cuts += 1
    assert cuts == 3


# FAULTS FROM THE REVIEW OF THE LOOP
@pytest.mark.parametrize("limit, refused", [(2 ** 32 - 1, False), (2 ** 32, True), (0, True)])
def test_z3_limits_stay_below_the_wrap_of_its_counter(limit, refused):
    from run_solver import SolveError, check_rlimit
    if refused:
        with pytest.raises(SolveError):
            check_rlimit(limit)
    else:
        check_rlimit(limit)


def test_a_retry_past_the_wrap_is_refused_before_the_search():
    from run_solver import SolveError
    with pytest.raises(SolveError, match="not below 2\\^32"):
        loop("z3", 4, routing_rlimit=2 ** 30, retry=4)
    loop("z3", 4, routing_rlimit=2 ** 30 - 1, retry=4)


@pytest.mark.parametrize("solver", SOLVERS)
def test_a_master_without_a_placement_is_confirmed_by_the_whole_model(tmp_path, solver):
    # The master's own width bound stops at 3 sites, and the full model routes at 4.
    ext = EXTENSIONS[solver]
    master = (CASES / f"loop.master{ext}").read_text()
    master = master.replace("(<= width_sites 20)", "(<= width_sites 3)").replace(
        'name: "width_sites" domain: [1, 20]', 'name: "width_sites" domain: [1, 3]')
    (tmp_path / f"loop.master{ext}").write_text(master)
    run = Run("loop", solver, {}, lambda *_: None)
    search = Loop(run, BACKENDS[solver](1, pinned() if solver == "cpsat" else None), tmp_path / f"loop.master{ext}",
                  CASES / f"loop{ext}", 4)
    outcome, values = search.search()
    assert outcome == "routed" and values["width_sites"] == 4
    assert steps(search) == [("master", "infeasible"), ("whole", "feasible")]


@pytest.mark.parametrize("solver", SOLVERS)
def test_a_core_of_an_unknown_literal_is_refused(solver):
    certificate = signed({"width": 3, "solver": solver, "cuts": [{"core": {"flip_Q": 1}}]})
    with pytest.raises(CertificateError, match="names flip_Q, which is no placement literal"):
        recheck(loop(solver, 3), certificate)


def test_an_undecided_width_keeps_its_bound():
    import solve_cell
    with pytest.raises(solve_cell.Undecided) as raised:
        solve_cell.least_width(CASES, "loop", "cpsat", log=lambda *_: None, limits={"master_solves": 1},
                               searching=True)
    assert (raised.value.bound, raised.value.width, raised.value.proofs) == (3, 4, [3])


# At 4 sites CP-SAT's first two placements of the case loop are refused, so two master solves leave 4 and 5
# undecided, and 6 routes.
def test_a_width_left_undecided_is_listed_and_the_search_goes_on():
    import solve_cell
    report = solve_cell.least_width(CASES, "loop", "cpsat", log=lambda *_: None, limits={"master_solves": 2},
                                    past_undecided=True, searching=True)
    assert (report["bound"], report["width_sites"], report["infeasible_at"]) == (3, 6, [3])
    assert report["undecided_at"] == [4, 5]
    assert report["proof"] == "infeasible at 3 sites, undecided at 4, 5 sites"
    assert [(entry["width"], entry["by"]) for entry in report["search"]] == [
        (3, "search"), (4, "undecided"), (5, "undecided"), (6, "search")]
    assert [certificate["width"] for certificate in report["certificates"]] == [3]


def test_without_the_option_an_undecided_width_stops_the_search():
    import solve_cell
    with pytest.raises(solve_cell.Undecided, match="at 4 sites: 2 master solves reached"):
        solve_cell.least_width(CASES, "loop", "cpsat", log=lambda *_: None, limits={"master_solves": 2},
                               searching=True)


def test_every_width_undecided_fails_with_the_list():
    import solve_cell
    with pytest.raises(solve_cell.SolveError, match="no width from 3 to 6 sites routes, undecided at 4, 5, 6"):
        solve_cell.least_width(CASES, "loop", "cpsat", log=lambda *_: None, limits={"master_solves": 1},
                               past_undecided=True, widths=4, searching=True)


def test_a_group_of_the_master_is_not_dropped(tmp_path):
    thresh = ROOT / "target" / "release" / "thresh"
    made = subprocess.run([str(thresh), "model", "--out", str(tmp_path), "INV_X1"], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)
    assert made.returncode == 0, made.stderr
    command = [sys.executable, str(DRIVER), str(tmp_path / "model"), "INV_X1", "cpsat", "--out", str(tmp_path / "s"),
               "--thresh", str(thresh), "--drop", "Gat.b", "--search"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "INV_X1.place.pbtxt holds the group Gat.b" in result.stderr
