import pytest

from char import function, liberty, sizing


def row(data, null, total=10000):
    return {"nmos_nm": 740, "pmos_nm": 1120, "total_nm": total, "data_ps": data, "null_ps": null}


@pytest.mark.parametrize("data, null", [(100.0, 110.0), (110.0, 100.0)])
def test_balance_at_the_limit_passes_in_both_orders(data, null):
    assert sizing.balanced(data, null) == pytest.approx(1.10)
    assert sizing.pick([row(data, null)]) is not None


@pytest.mark.parametrize("data, null", [(100.0, 110.02), (110.02, 100.0)])
def test_balance_just_past_the_limit_is_refused_in_both_orders(data, null):
    assert sizing.pick([row(data, null)]) is None


def test_least_total_width_wins_and_a_tie_keeps_the_first():
    rows = [row(100, 105, total=12000), row(100, 109, total=11000), row(100, 120, total=9000),
            row(100, 101, total=11000)]
    assert sizing.pick(rows) is rows[1]


def test_check_without_the_liberty_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        sizing.check(["TH22_X1"], tmp_path)


def test_library_with_changes_only_the_named_cell():
    text = sizing.library_with({"TH22_X1": (770, 1400)})
    th22 = text[text.index('name = "TH22_X1"'):text.index('name = "TH22N_X1"')]
    assert "nmos_width = 770" in th22 and "pmos_width = 1400" in th22
    inverter = text[text.index('name = "INV_X1"'):text.index('name = "TH22_X1"')]
    assert "nmos_width = 740" in inverter and "pmos_width = 1120" in inverter


# KEEPER MARGIN
@pytest.mark.parametrize("level, data, ok", [(0.84, True, True), (0.8401, True, False),
                                             (0.3601, False, True), (0.3599, False, False)])
def test_keeper_bound_just_past_the_limit(level, data, ok):
    assert sizing.keeper_ok(level, 1.2, data) is ok


@pytest.mark.parametrize("stage, level", [([1.2, 1.0, 0.2, 0.0], 0.5), ([0.0, 0.2, 1.0, 1.2], 0.5)])
def test_trip_of_a_falling_or_rising_stage(stage, level):
    assert sizing.trip([0.0, 0.4, 0.6, 1.2], stage, 1.2) == pytest.approx(level)


def test_trip_without_a_crossing_fails():
    with pytest.raises(sizing.SizingError, match="never crosses"):
        sizing.trip([0.0, 0.6, 1.2], [1.2, 1.1, 0.9], 1.2)


def test_keeper_netlist_regates_only_the_hold_devices():
    cells = function.load(["TH22N_X1"])
    text = sizing.netlists(sizing.ROOT / "build/sizing/test", {})
    regated = sizing.keeper_netlist(text, cells["TH22N_X1"])
    assert regated.count(" KEEP ") == 2
    assert "MN6 Y FB VSS" in regated


def test_keeper_netlist_without_hold_devices_fails():
    cells = function.load(["TH22_X1"])
    with pytest.raises(sizing.SizingError, match="no hold device"):
        sizing.keeper_netlist(".SUBCKT TH22_X1 A B Y VDD VSS\nXMN0 Z A VSS VSS sg13_lv_nmos w=1u l=1u\n.ENDS\n",
                              cells["TH22_X1"])
