import pytest

from char import function, interpolation, liberty
from char.interpolation import InterpolationError, Row

INV = function.Cell("INV", ("A",), "Y", True, False, "A", frozenset({1}), frozenset({0}), "4 INV.A")
TH23 = function.Cell("TH23", ("A", "B", "C"), "Y", False, True, "((A&B)|(A&C)|(B&C))",
                     frozenset({3, 5, 6, 7}), frozenset({0}), "1 fF")


def inverter_library(fall_index="0.01, 1.0"):
    """Delay = base + 2 * load with cell_rise at base 0.01 and cell_fall at 0.02; transitions 0.1 and 0.2."""
    lines = ["library (l) {", "cell (INV) {", "pin (A) { capacitance : 0.004; }", "pin (Y) {",
             'timing () { related_pin : "A";']
    for kind, base, index in (("cell_rise", 0.01, "0.01, 1.0"), ("cell_fall", 0.02, fall_index),
                              ("rise_transition", 0.1, "0.01, 1.0"), ("fall_transition", 0.2, "0.01, 1.0")):
        rows = ", ".join('"' + ", ".join(f"{base + (2 * c if kind.startswith('cell') else 0):g}"
                                         for c in (0.001, 0.3)) + '"' for _ in (0, 1))
        lines.append(f'{kind} (t) {{ index_1 ("{index}"); index_2 ("0.001, 0.3"); values ({rows}); }}')
    lines += ["}", "}", "}", "}"]
    return liberty.parse("\n".join(lines))


def row(transistors, table):
    return Row("INV", "tt", "A", "rise", "fall", "c0_0", 0.1, 0.01, "delay_ns", transistors, table)


# LIMITS
@pytest.mark.parametrize("transistors, table, ok", [
    (0.1, 0.105, True), (0.1, 0.1051, False), (0.1, 0.095, True), (0.1, 0.0949, False),
    (0.02, 0.022, True), (0.02, 0.0221, False), (0.02, 0.018, True), (0.02, 0.0179, False),
])
def test_five_percent_or_two_ps(transistors, table, ok):
    assert interpolation.agrees(transistors, table) is ok
    assert row(transistors, table).agrees is ok


def test_centres_of_an_index():
    assert interpolation.centres([0.001, 0.039, 0.3]) == pytest.approx([0.02, 0.1695])


# WORST OF THE SIDE STATES
def th23_data_arcs():
    return [a for a in TH23.arcs() if a.pin == "A" and a.input_edge == "rise"]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_takes_the_greater_side_state_in_either_order(order):
    first, second = th23_data_arcs()[::-1] if order else th23_data_arcs()
    measured = {first: {"c0_0": {"delay_ns": 0.30, "transition_ns": 0.12}},
                second: {"c0_0": {"delay_ns": 0.31, "transition_ns": 0.11}}}
    assert interpolation.worst(measured, "delay_ns") == {"c0_0": 0.31}
    assert interpolation.worst(measured, "transition_ns") == {"c0_0": 0.12}


def test_worst_refuses_a_side_state_without_the_point():
    first, second = th23_data_arcs()
    measured = {first: {"c0_0": {"delay_ns": 0.3}}, second: {"c0_1": {"delay_ns": 0.3}}}
    with pytest.raises(InterpolationError, match="lacks point c0_0, c0_1"):
        interpolation.worst(measured, "delay_ns")


@pytest.mark.parametrize("measured, message", [({}, "no side state"),
                                               ({"arc": {"c0_0": {"delay_ns": None}}}, "has no delay_ns")])
def test_worst_refuses_missing_figures(measured, message, monkeypatch):
    monkeypatch.setattr(interpolation.characterise, "arc_name", str)
    with pytest.raises(InterpolationError, match=message):
        interpolation.worst(measured, "delay_ns")


@pytest.mark.parametrize("order", [0, 1])
def test_closest_reports_the_row_nearest_its_bound_in_either_order(order):
    near, far = row(0.1, 0.104), row(0.1, 0.102)
    rows = [far, near][::-1] if order else [far, near]
    assert interpolation.closest(rows) is near
    with pytest.raises(InterpolationError, match="no point"):
        interpolation.closest([])


# TABLES AND POINTS
def test_an_input_rise_of_an_inverter_is_judged_on_cell_fall():
    library = inverter_library()
    found = interpolation.tables(library, INV, "A", "fall")
    rows, stated = interpolation.points(found, (0.05, 0.016))
    assert rows == [[("c0_0", pytest.approx(0.505), pytest.approx(0.1505))]]
    assert stated == ("stated", 0.05, 0.016)
    arc = next(a for a in INV.arcs() if a.input_edge == "rise")
    measured = {arc: {"c0_0": {"delay_ns": 0.321, "transition_ns": 0.2},
                      "stated": {"delay_ns": 0.052, "transition_ns": 0.2}}}
    judged = interpolation.compare(("INV", "tt", "A", "rise", "fall"), found, measured,
                                   {"c0_0": (0.505, 0.1505), "stated": (0.05, 0.016)})
    delays = {r.point: r for r in judged if r.figure == "delay_ns"}
    # cell_rise would give 0.042 at the stated point, 19 % short
    assert delays["stated"].table == pytest.approx(0.052) and delays["stated"].agrees
    assert delays["c0_0"].table == pytest.approx(0.321) and delays["stated"].kind == "cell_fall"


def test_tables_of_one_arc_must_share_their_index():
    with pytest.raises(InterpolationError, match="do not share one index"):
        interpolation.tables(inverter_library(fall_index="0.01, 2.0"), INV, "A", "fall")


def test_a_stated_point_outside_the_table_fails():
    found = interpolation.tables(inverter_library(), INV, "A", "fall")
    _, stated = interpolation.points(found, (3.0, 0.016))
    arc = next(a for a in INV.arcs() if a.input_edge == "rise")
    measured = {arc: {"stated": {"delay_ns": 0.1, "transition_ns": 0.2}}}
    with pytest.raises(liberty.LibertyError, match="input slew 3 lies outside"):
        interpolation.compare(("INV", "tt", "A", "rise", "fall"), found, measured, {"stated": (3.0, 0.016)})


# REPORT
def test_report_counts_and_prints_every_miss(tmp_path, capsys):
    rows = [row(0.1, 0.104), row(0.1, 0.08), Row("INV", "tt", "A", "rise", "fall", "stated", 0.06, 0.012,
                                                  "delay_ns", 0.063, 0.0558)]
    assert interpolation.report(rows, tmp_path / "points.csv") == 2
    printed = capsys.readouterr().out
    assert printed.count("FAIL") == 2 and "Liberty 55.80 ps, -11.4%" in printed
    assert len((tmp_path / "points.csv").read_text().splitlines()) == 4


def test_missing_liberty_fails(tmp_path, capsys):
    code = interpolation.main(["INV_X1", "--lib", str(tmp_path), "--out", str(tmp_path / "out")])
    assert code == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_liberty_fails(tmp_path, capsys):
    for corner in interpolation.spice.load_corners():
        (tmp_path / f"{corner.library_name}.lib").write_text("library (x) { cell (INV_X1) { area : 1.0 }")
    code = interpolation.main(["INV_X1", "--lib", str(tmp_path), "--out", str(tmp_path / "out")])
    assert code == 1
    assert "interpolation:" in capsys.readouterr().err
