import pytest

from char import liberty, sizing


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
