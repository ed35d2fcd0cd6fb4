import pytest

from records import datasheet_table
from records.datasheet_table import TableError

CASES = datasheet_table.ROOT / "tests" / "cases"
CONFIG = CASES / "datasheet_config.toml"


def entries(run="datasheet_run"):
    return {entry["name"]: entry for entry in datasheet_table.table_rows([CONFIG], [CASES / run])}


def test_rows_in_file_order_with_their_limits():
    found = entries()
    assert list(found) == ["feed", "step", "gain", "failures"]
    assert found["feed"]["limit"] == "50 to 150 uA"
    assert found["step"]["limit"] == "at most 0.5 LSB"
    assert found["gain"]["limit"] == "at least 60 dB"
    assert found["failures"]["limit"] == "at most 0"


def test_worst_of_each_corner():
    found = entries()
    # a maximum takes the largest, whichever temperature comes first
    assert (found["step"]["tt"], found["step"]["ss_cold"], found["step"]["ff_hot"]) == ("0.3", "0.4", "0.06")
    # a minimum takes the smallest, in both orders
    assert (found["gain"]["tt"], found["gain"]["ss_cold"], found["gain"]["ff_hot"]) == ("75.5", "73.7", "76.1")
    # a window gives both ends where they differ
    assert (found["feed"]["tt"], found["feed"]["ss_cold"]) == ("118.2 to 121.9", "136.4")


def test_sources_and_a_row_with_no_corner():
    found = entries()
    assert found["feed"]["source"] == found["gain"]["source"] == "extracted core"
    assert found["step"]["source"] == "schematic"
    assert (found["failures"]["tt"], found["failures"]["ss_cold"], found["failures"]["source"]) == ("0", "", "RTL")


def test_tables_hold_every_row():
    rows = list(entries().values())
    assert datasheet_table.rst_table(rows).count("\n") == 2 + 3 + len(rows) + 1
    markdown = datasheet_table.markdown_table(rows)
    assert "| step | at most 0.5 LSB | 0.3 | 0.4 | 0.06 | schematic | dac |" in markdown


def test_readme_markers():
    text = f"before\n{datasheet_table.BEGIN}\nold\n{datasheet_table.END}\nafter\n"
    assert datasheet_table.replace_between(text, "new") == f"before\n{datasheet_table.BEGIN}\nnew\n{datasheet_table.END}\nafter\n"
    with pytest.raises(TableError, match="markers"):
        datasheet_table.replace_between("no markers\n", "new")


@pytest.mark.parametrize("run, message", [
    ("datasheet_garbled", "holds the value '0.l'"),
    ("datasheet_short", "no value of row gain"),
    ("datasheet_absent", "does not exist"),
])
def test_bad_runs_fail(run, message):
    with pytest.raises(TableError, match=message):
        entries(run)


def test_mixed_netlists_fail():
    with pytest.raises(TableError, match="mix the extracted and the schematic"):
        entries("datasheet_mixed")


def test_both_drawn_blocks_named():
    found = entries("datasheet_both")
    assert found["feed"]["source"] == "extracted core and P detector"
    assert found["gain"]["source"] == "extracted core"
    assert found["step"]["source"] == "schematic"
