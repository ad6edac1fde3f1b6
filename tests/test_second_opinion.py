import pytest

from char import characterise, second_opinion, spice
from char.second_opinion import OpinionError, hold_deviations


def waveform(path, rows, names=("time", "v(out)")):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# HELD OUTPUT
def dip(path, low):
    return waveform(path, [(0.0, 1.0), (0.5e-6, low), (1e-6, 1.0), (1.2e-6, 1.0)])


def test_hold_within_a_tenth_passes(tmp_path):
    deviation, = hold_deviations(dip(tmp_path / "hold.txt", 0.9), "v(out)", [(0.0, 1e-6, 1)], 1.0)
    assert deviation == pytest.approx(0.1)
    assert deviation <= second_opinion.HOLD_SHARE


def test_hold_just_past_a_tenth_fails(tmp_path):
    deviation, = hold_deviations(dip(tmp_path / "hold.txt", 0.8999), "v(out)", [(0.0, 1e-6, 1)], 1.0)
    assert deviation > second_opinion.HOLD_SHARE


def test_hold_is_measured_from_the_held_rail(tmp_path):
    path = waveform(tmp_path / "hold.txt", [(0.0, 0.0), (0.4e-6, 0.05), (1e-6, 0.0)])
    assert hold_deviations(path, "v(out)", [(0.0, 1e-6, 0)], 1.2) == [pytest.approx(0.05 / 1.2)]
    assert hold_deviations(path, "v(out)", [(0.0, 1e-6, 1)], 1.2) == [pytest.approx(1.0)]


def test_hold_counts_only_the_window(tmp_path):
    path = waveform(tmp_path / "hold.txt", [(0.0, 0.0), (1e-9, 0.0), (2e-9, 1.0), (1.2e-6, 1.0)])
    assert hold_deviations(path, "v(out)", [(0.1e-6, 1.1e-6, 1)], 1.0) == [pytest.approx(0.0)]


def test_hold_without_the_column_fails(tmp_path):
    path = waveform(tmp_path / "hold.txt", [(0.0, 1.0), (1e-6, 1.0)], names=("time", "v(a)"))
    with pytest.raises(OpinionError, match=r"no column v\(out\)"):
        hold_deviations(path, "v(out)", [(0.0, 1e-6, 1)], 1.0)


def test_hold_from_an_empty_file_fails(tmp_path):
    path = tmp_path / "hold.txt"
    path.write_text("")
    with pytest.raises(spice.SpiceError, match="empty"):
        hold_deviations(path, "v(out)", [(0.0, 1e-6, 1)], 1.0)


def test_hold_from_a_missing_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no output"):
        hold_deviations(tmp_path / "hold.txt", "v(out)", [(0.0, 1e-6, 1)], 1.0)


def test_hold_shorter_than_the_window_fails(tmp_path):
    path = waveform(tmp_path / "hold.txt", [(0.0, 1.0), (0.5e-6, 1.0)])
    with pytest.raises(OpinionError, match="was not simulated"):
        hold_deviations(path, "v(out)", [(0.0, 1e-6, 1)], 1.0)


def test_hold_windows_cover_every_case_once():
    steps, windows, stop = second_opinion.hold_windows()
    assert [level for _, _, level in windows] == [held for held, _ in second_opinion.HOLD_CASES]
    for (start, end, _), (_, end_before, _) in zip(windows[1:], windows):
        assert start > end_before
    assert all(end - start == second_opinion.HOLD_NS for start, end, _ in windows)
    assert windows[-1][1] < stop
    for name, moves in steps.items():
        assert [moment for moment, _ in moves] == sorted(moment for moment, _ in moves)


# SOURCES
def test_pwl_ramps_from_each_level_to_the_next():
    assert second_opinion.pwl(0, [(1.0, 1), (4.0, 0)], 0.031) == "pwl(0 0 1n 0 1.031n {vdd} 4n {vdd} 4.031n 0)"


# ENERGY
def result(leakage):
    return {"cell": "TH22", "slews_ns": [0.02], "loads_pf": [0.3], "leakage": leakage}


RISE = {"pin": "A", "input_edge": "rise", "output_edge": "rise", "side": {"B": 1}, "supply_energy_pj": [[0.45]]}


def test_internal_energy_takes_off_the_load_and_the_leakage():
    leakage = [{"state": {"A": 1, "B": 1}, "output": 1, "power_pw": 1000.0},
               {"state": {"A": 1, "B": 1}, "output": 0, "power_pw": 5e6}]
    window = characterise.window_ns(0.02, 0.3)
    expected = 0.45 - 0.3 * 1.2 ** 2 - 1000.0 * window * 1e-9
    assert second_opinion.internal_rise_energy(result(leakage), RISE, 0, 0, 1.2) == pytest.approx(expected)


def test_internal_energy_without_the_final_state_fails():
    leakage = [{"state": {"A": 0, "B": 1}, "output": 0, "power_pw": 1000.0}]
    with pytest.raises(OpinionError, match="0 leakage entries"):
        second_opinion.internal_rise_energy(result(leakage), RISE, 0, 0, 1.2)
