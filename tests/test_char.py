import json
import math
import os
import stat
import sys

import pytest

from char import characterise, function, liberty, second_opinion, spice, verilog
from char.measure import MeasureError, crossing, integrate, slowest, transition

TT = spice.Corner("tt", "tt", 1.2, 25.0)


# THRESHOLD CROSSING
def peak(top):
    return [0.0, 1.0, 2.0], [0.0, top, 0.0]


def test_crossing_at_the_level_counts():
    times, values = peak(0.6)
    assert crossing(times, values, 0.6, rising=True) == pytest.approx(1.0)


def test_crossing_just_past_the_level():
    times, values = peak(0.6001)
    assert crossing(times, values, 0.6, rising=True) == pytest.approx(0.6 / 0.6001)


def test_crossing_just_short_of_the_level_fails():
    times, values = peak(0.5999)
    with pytest.raises(MeasureError, match="no rising crossing of 0.6 V"):
        crossing(times, values, 0.6, rising=True)


def test_falling_crossing_after_start():
    times, values = [0.0, 1.0, 2.0, 3.0, 4.0], [1.2, 0.0, 1.2, 0.0, 0.0]
    assert crossing(times, values, 0.6, rising=False) == pytest.approx(0.5)
    assert crossing(times, values, 0.6, rising=False, start=1.0) == pytest.approx(2.5)


def test_transition_of_a_ramp():
    times, values = [0.0, 1.0, 2.0], [0.0, 0.0, 1.2]
    assert transition(times, values, 1.2, rising=True, start=0.0) == pytest.approx(0.6)


def test_integrate_a_triangle_with_cut_ends():
    times, values = [0.0, 1.0, 2.0], [0.0, 2.0, 0.0]
    assert integrate(times, values, 0.0, 2.0) == pytest.approx(2.0)
    assert integrate(times, values, 0.5, 1.0) == pytest.approx(0.75)


# WORST OF
@pytest.mark.parametrize("delays, worst", [
    ({"A1": 1.0, "A0": 2.0}, "A0"),
    ({"A0": 2.0, "A1": 1.0}, "A0"),
    ({"A1": 2.0, "A0": 2.0}, "A1"),
])
def test_slowest_side_state(delays, worst):
    assert slowest(delays) == worst


def test_slowest_refuses_empty_and_missing():
    with pytest.raises(MeasureError, match="no side state"):
        slowest({})
    with pytest.raises(MeasureError, match="has no delay"):
        slowest({"A0": 1.0, "A1": math.nan})


# FUNCTIONS AND ARC EDGES
def cells_json(*entries):
    found = []
    for entry in entries:
        cell = dict(zip(("name", "inputs", "output", "inverted", "hysteresis", "set", "set_true", "reset_true"),
                        entry))
        if "reset_true" not in cell:
            every = range(1 << len(cell["inputs"]))
            cell["reset_true"] = [0] if cell["hysteresis"] else [b for b in every if b not in cell["set_true"]]
        found.append(cell)
    return json.dumps({"cells": found})


CELLS = function.parse(cells_json(
    ("INV", ["A"], "Y", True, False, "A", [1]),
    ("AND2", ["A", "B"], "Y", False, False, "(A&B)", [3]),
    ("TH22", ["A", "B"], "Y", False, True, "(A&B)", [3]),
    ("TH22N", ["A", "B"], "Y", True, True, "(A&B)", [3]),
    # 2 of 3, and (A|B)&(C|D), each with hysteresis
    ("TH23", ["A", "B", "C"], "Y", False, True, "((A&B)|(A&C)|(B&C))", [3, 5, 6, 7]),
    ("TH24COMP", ["A", "B", "C", "D"], "Y", False, True, "((A|B)&(C|D))", [5, 6, 7, 9, 10, 11, 13, 14, 15]),
    # RESET_B is bit 2: set only with it high, reset with every input low or with it low
    ("TH22R", ["A", "B", "RESET_B"], "Y", False, True, "(A&B)", [7], [0, 1, 2, 3, 4]),
))


def test_inverter_arcs_and_sense():
    arcs = {(a.input_edge, a.output_edge) for a in CELLS["INV"].arcs()}
    assert arcs == {("rise", "fall"), ("fall", "rise")}
    assert CELLS["INV"].sense("A") == "negative_unate"
    assert CELLS["INV"].liberty_function() == "!A"


def test_and_side_state_holds_the_other_input_high():
    arcs = [a for a in CELLS["AND2"].arcs() if a.pin == "A"]
    assert {a.side for a in arcs} == {(("B", 1),)}
    assert CELLS["AND2"].sense("A") == "positive_unate"


def test_inverted_c_element_data_arc_is_a_fall():
    data = [a for a in CELLS["TH22N"].arcs() if a.input_edge == "rise"]
    assert data and all(a.output_edge == "fall" and a.held == 1 for a in data)
    null = [a for a in CELLS["TH22N"].arcs() if a.input_edge == "fall"]
    assert null and all(a.output_edge == "rise" for a in null)


def test_c_element_statetable_holds_when_the_inputs_disagree():
    assert CELLS["TH22"].statetable() == [(["L", "L"], "L"), (["H", "L"], "N"), (["L", "H"], "N"), (["H", "H"], "H")]
    assert CELLS["TH22N"].statetable()[0] == (["L", "L"], "H")
    assert CELLS["TH22N"].statetable()[3] == (["H", "H"], "L")
    assert CELLS["TH22"].liberty_function() == "IQ"


def test_reset_pin_rows():
    rows = dict((" ".join(levels), level) for levels, level in CELLS["TH22R"].statetable())
    assert rows["H H H"] == "H" and rows["H H L"] == "L" and rows["H L H"] == "N" and rows["L L H"] == "L"


def test_statetable_refuses_overlapping_set_and_reset():
    cell = function.parse(cells_json(("BAD", ["A", "B"], "Y", False, True, "(A&B)", [3], [0, 3])))["BAD"]
    with pytest.raises(function.FunctionError, match="vector 3 both sets and resets"):
        cell.statetable()
    with pytest.raises(liberty.LibertyError, match="both sets and resets"):
        liberty.statetable(cell)


def test_leakage_states_hold_both_stored_values():
    states = CELLS["TH22"].states()
    assert len(states) == 6
    assert ({"A": 1, "B": 0}, 0) in states and ({"A": 1, "B": 0}, 1) in states


@pytest.mark.parametrize("name", ["TH22", "TH22N", "TH23", "TH24COMP", "TH22R"])
def test_preset_walk_keeps_the_stored_value(name):
    """Every input moves at once from the preset to the start state; no vector in between may change the output."""
    cell = CELLS[name]
    for arc in cell.arcs():
        before = 1 if arc.output_edge == "fall" else 0
        preset, start = cell.preset(before), characterise.start_state(arc)
        assert cell.output_after(preset, 1 - before) == before
        moving = [pin for pin in cell.inputs if preset[pin] != start[pin]]
        for mask in range(1 << len(moving)):
            between = dict(preset, **{pin: start[pin] for k, pin in enumerate(moving) if mask >> k & 1})
            assert cell.output_after(between, before) == before, (arc, between)


def test_threshold_gate_side_states():
    data = {a.side for a in CELLS["TH23"].arcs() if a.pin == "A" and a.input_edge == "rise"}
    assert data == {(("B", 1), ("C", 0)), (("B", 0), ("C", 1))}
    null = {a.side for a in CELLS["TH23"].arcs() if a.pin == "A" and a.input_edge == "fall"}
    assert null == {(("B", 0), ("C", 0))}


def test_garbled_function_json_fails():
    with pytest.raises(function.FunctionError, match="garbled"):
        function.parse('{"cells": [{"name": "INV"}]}')


# RUN FAILURES
FAKE = """\
import os, re, sys
deck = open(sys.argv[-1]).read()
mode = os.environ["FAKE_MODE"]
if mode == "error":
    print("Error: unknown subckt inv_x1")
    sys.exit(1)
stored = re.search(r"\\.nodeset v\\(y\\)=(\\S+)", deck)
for name in re.findall(r"wrdata (\\S+)", deck):
    if mode == "none":
        continue
    with open(name, "w") as out:
        if name.startswith("s"):
            out.write(f" i(vvdd) v(y) i(va)\\n -3e-11 {stored.group(1)} 1e-11\\n")
            continue
        out.write(" time v(a) v(y) i(vvdd) i(va)\\n")
        if mode == "garbled":
            out.write(" 0.0 0.0 1.2 -1e-11 nan?\\n")
            continue
        for k in range(2001):
            t = k * 1e-11
            out.write(f" {t:e} 0.0 1.2 -1e-11 0.0\\n")
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text(f"#!{sys.executable}\n" + FAKE)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    kit.mkdir(parents=True)
    (kit / "psp103.osdi").write_text("")
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    netlist = tmp_path / "INV.spice"
    netlist.write_text(".subckt INV A Y VDD VSS\n.ends INV\n")
    return netlist


@pytest.mark.parametrize("mode, message", [
    ("none", "ngspice wrote no output"),
    ("garbled", "p0_0.txt:2: garbled result line"),
    ("flat", "the output does not switch on the input rise"),
    ("error", "ngspice failed: Error: unknown subckt"),
])
def test_grid_job_fails_clearly(fake_ngspice, tmp_path, monkeypatch, mode, message):
    monkeypatch.setenv("FAKE_MODE", mode)
    rise = next(a for a in CELLS["INV"].arcs() if a.input_edge == "rise")
    points = characterise.grid_points([(0, 0)])
    job = characterise.Job(CELLS["INV"], TT, fake_ngspice, tmp_path / "run", rise, points)
    with pytest.raises((spice.SpiceError, characterise.CharError, MeasureError), match=message):
        job()


def test_run_fails_on_a_failed_measure(fake_ngspice, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_MODE", "flat")
    (tmp_path / "INV_X1.spice").write_text(".subckt INV_X1 A Y VDD VSS\n.ends INV_X1\n")
    code = characterise.main(["INV_X1", "--corner", "tt", "--extracted", str(tmp_path),
                              "--out", str(tmp_path / "out"), "--workers", "2"])
    assert code == 1
    assert "the output does not switch" in capsys.readouterr().err
    assert not (tmp_path / "out" / "INV_X1" / "tt.json").exists()


def write_waveform(path, vin, vout):
    rows = [" time v(a) v(y) i(vvdd) i(va)"]
    for k in range(2301):
        t = k * 1e-12
        rows.append(f" {t:e} {vin(t)} {vout(t)} -1e-11 -1e-6")
    path.write_text("\n".join(rows) + "\n")
    return path


INV_RISE = next(a for a in CELLS["INV"].arcs() if a.input_edge == "rise")


def test_failed_measure_when_the_input_never_crosses(tmp_path):
    path = write_waveform(tmp_path / "p00.txt", lambda t: 0.0, lambda t: 0.0 if 0.5e-9 < t < 1.6e-9 else 1.2)
    with pytest.raises(MeasureError, match="no rising crossing of 0.6 V"):
        characterise.measure_point(path, CELLS["INV"], TT, INV_RISE, 0.0186, 0.001)


def test_output_stuck_between_rails_fails(tmp_path):
    def vin(t):
        return 1.2 if 0.2e-9 < t < 1.2e-9 else 0.0
    path = write_waveform(tmp_path / "p00.txt", vin, lambda t: 1.2 - 0.4 * (vin(t) > 0))
    with pytest.raises(characterise.CharError, match="not within 1% of a rail"):
        characterise.measure_point(path, CELLS["INV"], TT, INV_RISE, 0.0186, 0.001)


# LIBERTY WRITER
def inverter_result(hole=None):
    grid = [[0.01 * (i + j + 1) for j in range(len(characterise.LOADS_PF))] for i in range(len(characterise.SLEWS_NS))]
    arcs = []
    for input_edge, output_edge in (("rise", "fall"), ("fall", "rise")):
        tables = {key: [row[:] for row in grid] for key in
                  ("delay_ns", "transition_ns", "energy_pj", "supply_energy_pj", "capacitance_pf")}
        arcs.append({"pin": "A", "input_edge": input_edge, "output_edge": output_edge, "side": {}, **tables})
    if hole:
        edge, key, i, j = hole
        next(a for a in arcs if a["output_edge"] == edge)[key][i][j] = None
    return {"slews_ns": characterise.SLEWS_NS, "loads_pf": characterise.LOADS_PF, "arcs": arcs,
            "leakage": [{"state": {"A": 0}, "output": 1, "power_pw": 30.0},
                        {"state": {"A": 1}, "output": 0, "power_pw": 40.0}]}


def write_inverter(result):
    return liberty.write_library(TT, {"INV": CELLS["INV"]}, {"INV": result}, {"INV": "logic", "FILL": "fill"},
                                 {"INV": 4.8384, "FILL": 1.6128}, "a test")


def test_liberty_round_trip():
    library = liberty.parse(write_inverter(inverter_result()))
    assert library.args == ["ember_thresh_tt_1p20V_25C"]
    mean = 0.01 * ((len(characterise.SLEWS_NS) - 1) / 2 + (len(characterise.LOADS_PF) - 1) / 2 + 1)
    assert liberty.pin_capacitance(library, "INV", "A") == pytest.approx(mean)
    found = liberty.lookup(library, "INV", "Y", "A", "cell_rise")
    assert liberty.interpolate(found, 0.0186, 0.001) == pytest.approx(0.01)
    slews, loads = characterise.SLEWS_NS, characterise.LOADS_PF
    assert liberty.interpolate(found, (slews[0] + slews[1]) / 2, loads[1]) == pytest.approx(0.025)
    assert library.one("cell", "FILL").attributes["is_filler_cell"] == "true"


@pytest.mark.parametrize("hole", [("rise", "delay_ns", 4, 4), ("fall", "energy_pj", 0, 3)])
def test_liberty_writer_refuses_a_missing_point(hole):
    with pytest.raises(liberty.LibertyError, match=r"no value at point"):
        write_inverter(inverter_result(hole))


def test_liberty_writer_refuses_a_short_table():
    result = inverter_result()
    result["arcs"][0]["transition_ns"].pop()
    with pytest.raises(liberty.LibertyError, match=f"not {len(characterise.SLEWS_NS)} x {len(characterise.LOADS_PF)}"):
        write_inverter(result)


def test_interpolation_outside_the_table_fails():
    library = liberty.parse(write_inverter(inverter_result()))
    with pytest.raises(liberty.LibertyError, match="input slew 3 lies outside"):
        liberty.interpolate(liberty.lookup(library, "INV", "Y", "A", "cell_fall"), 3.0, 0.1)


def test_garbled_liberty_fails():
    with pytest.raises(liberty.LibertyError):
        liberty.parse("library (x) { cell (INV) { area : 1.0 }")


def linear_inverter(name="I"):
    # transition fixed at 0.1 ns and delay = 0.01 + 2 * load, so FO4 delay = 0.01 + 8 * capacitance
    lines = ["library (l) {", f"cell ({name}) {{", "pin (A) { capacitance : 0.004; }", "pin (Y) {",
             'timing () { related_pin : "A";']
    for kind, values in (("cell_rise", lambda s, c: 0.01 + 2 * c), ("cell_fall", lambda s, c: 0.01 + 2 * c),
                         ("rise_transition", lambda s, c: 0.1), ("fall_transition", lambda s, c: 0.1)):
        rows = ", ".join('"' + ", ".join(f"{values(s, c):g}" for c in (0.001, 0.3)) + '"' for s in (0.01, 1.0))
        lines.append(f'{kind} (t) {{ index_1 ("0.01, 1.0"); index_2 ("0.001, 0.3"); values ({rows}); }}')
    lines += ["}", "}", "}", "}"]
    return liberty.parse("\n".join(lines))


def test_fo4_of_a_linear_inverter():
    point = liberty.fo4(linear_inverter(), "I", "A", "Y")
    assert point["load"] == pytest.approx(0.016)
    assert point["rise"] == pytest.approx(0.042)
    assert point["fall_slew"] == pytest.approx(0.1)


# SECOND OPINIONS
@pytest.mark.parametrize("value, ok", [(0.95, True), (1.05, True), (0.9499, False), (1.0501, False)])
def test_within_bounds(value, ok, capsys):
    assert second_opinion.within("x", value, 1.0, (0.95, 1.05)) is ok


def test_within_refuses_a_zero_reference():
    with pytest.raises(second_opinion.OpinionError, match="not positive"):
        second_opinion.within("x", 1.0, 0.0, (0.95, 1.05))


# SPECIFY BLOCK
MODEL = "module INV (A, Y);\n  input A;\n  output Y;\n\n  not (Y, A);\nendmodule\n"
BLOCK = "  // Specify block generated by char/verilog.py from x.lib; do not edit.\n  specify\n    (A => Y) = (1, 2);\n  endspecify\n"


def test_specify_goes_before_endmodule_and_is_replaced():
    first = verilog.insert(MODEL, BLOCK, "INV.v")
    assert first.index("specify") < first.index("endmodule")
    second = verilog.insert(first, BLOCK.replace("(1, 2)", "(3, 4)"), "INV.v")
    assert "(3, 4)" in second and "(1, 2)" not in second
    assert second.count("endspecify") == 1


def test_specify_delays_of_an_inverter_at_four_of_its_own_inputs_are_fo4():
    entry = json.loads(cells_json(("INV_X1", ["A"], "Y", True, False, "A", [1])))
    entry["cells"][0]["load"] = "4 INV_X1.A"
    cell = function.parse(json.dumps(entry))["INV_X1"]
    block = verilog.specify(cell, linear_inverter("INV_X1"), "l.lib")
    assert "(A => Y) = (0.042, 0.042);" in block


@pytest.mark.parametrize("text, capacitance", [("4 INV_X1.A", 0.016), ("8 INV_X1.A + 10 fF", 0.042),
                                               ("2.5 fF", 0.0025)])
def test_stated_loads(text, capacitance):
    assert liberty.load_pf(linear_inverter("INV_X1"), text) == pytest.approx(capacitance)


@pytest.mark.parametrize("text, message", [(None, "no stated load"), ("4 INV_X1", "neither"),
                                           ("4 INV_X1.A +", "neither"), ("4 NAND9.A", "0 groups cell NAND9")])
def test_garbled_or_missing_load_fails(text, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.load_pf(linear_inverter("INV_X1"), text)


def test_specify_refuses_a_hand_written_block():
    hand = MODEL.replace("endmodule", "  specify\n    (A => Y) = 1;\n  endspecify\nendmodule")
    with pytest.raises(liberty.LibertyError, match="did not write"):
        verilog.insert(hand, BLOCK, "INV.v")


def test_thresh_gives_the_inverter_function():
    cells = function.load(["INV_X1"])
    assert cells["INV_X1"].liberty_function() == "!A"
    assert cells["INV_X1"].set_true == frozenset({1})


# SIDE-STATE SEARCH
def th23_data_arcs():
    return [a for a in CELLS["TH23"].arcs() if a.pin == "A" and a.input_edge == "rise"]


@pytest.mark.parametrize("order", [0, 1])
def test_search_picks_the_slowest_side_state_in_either_order(order):
    arcs = th23_data_arcs()
    if order:
        arcs = arcs[::-1]
    delays = {arcs[0]: 0.31, arcs[1]: 0.29}
    chosen = characterise.choose({("A", "rise"): arcs}, delays)
    assert chosen[("A", "rise")] == arcs[0]
    delays = {arcs[0]: 0.29, arcs[1]: 0.31}
    assert characterise.choose({("A", "rise"): arcs}, delays)[("A", "rise")] == arcs[1]


def test_a_side_state_missing_from_the_search_fails():
    arcs = th23_data_arcs()
    with pytest.raises(characterise.CharError, match=r"side state A_rise_B\dC\d was not measured"):
        characterise.choose({("A", "rise"): arcs}, {arcs[0]: 0.3})


def test_an_arc_missing_from_the_grid_fails():
    arc = next(a for a in CELLS["TH22"].arcs() if a.pin == "A" and a.input_edge == "rise")
    leakage = [{"state": values, "output": output, "power_pw": 1.0} for values, output in CELLS["TH22"].states()]
    with pytest.raises(characterise.CharError, match="arc A_rise_B1 was not measured"):
        characterise.assemble(CELLS["TH22"], TT, {("tt", "A", "rise"): arc}, {}, leakage)


def test_leakage_nodeset_names_the_hold_loop(tmp_path):
    netlist = tmp_path / "TH22N.spice"
    netlist.write_text(".subckt TH22N A B Y VDD VSS\nX0 fb z VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
                       "X1 Y fb VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    line = characterise.nodeset(CELLS["TH22N"], TT, netlist, 0)
    assert line == ".nodeset v(y)=0 v(xdut.z)=0 v(xdut.fb)=1.2"
    netlist.write_text(".subckt TH22N A B Y VDD VSS\nX1 Y q VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(characterise.CharError, match="no net z in the hold loop"):
        characterise.nodeset(CELLS["TH22N"], TT, netlist, 0)


def test_held_state_at_the_wrong_level_fails(tmp_path):
    (tmp_path / "s0.txt").write_text(" i(vvdd) v(y) i(va) i(vb)\n -1e-10 1.19 0 0\n")
    with pytest.raises(characterise.CharError, match="not within 1% of VSS"):
        characterise.measure_leakage(tmp_path, CELLS["TH22"], TT, [({"A": 1, "B": 0}, 0)])


# STATETABLES OF THE PLAN'S OTHER GATES
def test_statetables_of_the_scaling_networks():
    cells = function.load(library=function.ROOT / "tests/cases/scaling/library.toml")
    holding = {name: cell for name, cell in cells.items() if cell.hysteresis}
    assert {"TH22R", "TH24COMP", "TH23", "TH33", "TH33NR"} <= set(holding)
    for cell in holding.values():
        text = "\n".join(liberty.statetable(cell))
        assert text.count(" : - : ") == 2 ** len(cell.inputs)
    rows = dict((" ".join(levels), level) for levels, level in holding["TH33NR"].statetable())
    assert holding["TH33NR"].inputs == ("A", "B", "C", "RESET_B")
    assert (rows["H H H H"], rows["H H H L"], rows["L L L H"], rows["H L L H"]) == ("L", "H", "H", "N")
