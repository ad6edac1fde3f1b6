import importlib.util
from pathlib import Path

import pytest

CASE = Path(__file__).resolve().parent / "cases" / "template_rows"

spec = importlib.util.spec_from_file_location("template_rows_build", CASE / "build.py")
build = importlib.util.module_from_spec(spec)
spec.loader.exec_module(build)


# RESULTS DATABASE
def test_clean_report():
    counts, samples = build.read_results(CASE / "clean.lyrdb")
    assert counts == {"Gat.b": 0, "M1.b": 0, "LU.a": 0}
    assert samples == {}
    assert build.violations(counts) == {}
    assert build.summary(counts, samples) == "3 rules checked, 0 violated, 0 markers\n"


def test_violations_counted_per_rule():
    counts, samples = build.read_results(CASE / "violations.lyrdb")
    assert counts == {"Gat.b": 1, "M1.b": 2, "LU.a": 0}
    assert build.violations(counts) == {"Gat.b": 1, "M1.b": 2}
    assert samples["Gat.b"] == [("TEMPLATE_ROWS", "edge-pair: (7.16,3.45;7.03,3.45)|(7.03,3.29;7.16,3.29)")]

    text = build.summary(counts, samples)
    assert text.startswith("3 rules checked, 2 violated, 3 markers\n")
    assert "Gat.b                         1\n" in text
    assert "M1.b                          2\n" in text
    assert "LU.a" not in text

    rows = build.table(counts).splitlines()
    assert rows[1:] == ["Gat.b                         1", "LU.a                          0", "M1.b                          2"]


def test_garbled_report_fails():
    with pytest.raises(build.CheckError, match="cannot read"):
        build.read_results(CASE / "garbled.lyrdb")


def test_missing_report_fails():
    with pytest.raises(build.CheckError, match="no results database"):
        build.read_results(CASE / "missing.lyrdb")


def test_report_without_categories_fails():
    with pytest.raises(build.CheckError, match="no rule categories"):
        build.read_results(CASE / "no_categories.lyrdb")


def test_foreign_xml_fails(tmp_path):
    path = tmp_path / "other.lyrdb"
    path.write_text("<layout><categories/></layout>\n")
    with pytest.raises(build.CheckError, match="not a KLayout results database"):
        build.read_results(path)


def test_nested_category_names(tmp_path):
    path = tmp_path / "nested.lyrdb"
    path.write_text(
        "<report-database><categories><category><name>main</name><categories>"
        "<category><name>M1.a</name></category><category><name>plain</name></category>"
        "</categories></category></categories><items>"
        "<item><category>main.'M1.a'</category><cell>TOP</cell></item>"
        "<item><category>main.plain</category><cell>TOP</cell></item>"
        "<item><category>main.plain</category><cell>TOP</cell></item>"
        "</items></report-database>\n")
    counts, _ = build.read_results(path)
    assert counts == {"main": 0, "main.M1.a": 1, "main.plain": 2}


# RUN FOLDER AND DECK LOG
def test_results_file_must_be_unique(tmp_path):
    with pytest.raises(build.CheckError, match="found 0"):
        build.find_results(tmp_path)
    (tmp_path / "a_TOP_full.lyrdb").write_text("")
    assert build.find_results(tmp_path) == tmp_path / "a_TOP_full.lyrdb"
    (tmp_path / "b_TOP_full.lyrdb").write_text("")
    with pytest.raises(build.CheckError, match="found 2"):
        build.find_results(tmp_path)


def test_lost_tables_in_deck_log():
    log = ("22-Dec-2026 08:41:20 | ERROR   | Violated rules are : {'M1.b'}\n"
           "22-Dec-2026 08:41:13 | ERROR   | metal1 generated an exception: Command 'klayout' died\n"
           "22-Dec-2026 08:41:14 | ERROR   | Error parsing 'x_psd.lyrdb': no element found. Skipping.\n")
    failures = build.deck_failures(log)
    assert len(failures) == 2
    assert failures[0].endswith("metal1 generated an exception: Command 'klayout' died")
    assert build.deck_failures("Rule M1.b: 0 error(s)\n") == []
