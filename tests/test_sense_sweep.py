from pathlib import Path

import pytest

from records import sense_sweep

CASE = Path(__file__).parent / "cases" / "sense_sweep.log"


def test_known_log():
    currents = sense_sweep.parse(CASE.read_text())
    assert currents[("tt", 27)] == pytest.approx(177.38)
    assert currents[("ss", -40)] == pytest.approx(48.684)
    assert currents[("ff", 125)] == pytest.approx(449.86)
    assert len(currents) == 9
    rows = sense_sweep.table(currents).splitlines()
    assert rows[3].split() == ["ss", "48.7", "84.6", "158.7"]
    assert rows[5].split() == ["ff", "237.4", "325.8", "449.9"]


def test_missing_point_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if "ff_hot temp=27" not in line)
    with pytest.raises(ValueError, match="ff"):
        sense_sweep.parse(text)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        sense_sweep.parse(CASE.read_text().replace("is_ua=177.38", "is_ua=17x7"))
    with pytest.raises(ValueError):
        sense_sweep.parse(CASE.read_text().replace("is_ua=177.38", "is_ua=-177.38"))


P_CASE = Path(__file__).parent / "cases" / "psense_sweep.log"
PROCESSES = ("ss", "tt", "ff", "sf", "fs")


def test_known_p_log_with_skewed_processes():
    currents = sense_sweep.parse(P_CASE.read_text(), "psense", PROCESSES)
    assert len(currents) == 15
    assert currents[("tt", 27)] == pytest.approx(125.45)
    assert currents[("ss", -40)] == pytest.approx(31.781)
    assert currents[("sf", -40)] == pytest.approx(130.427)
    assert currents[("fs", 125)] == pytest.approx(147.611)


def test_p_log_is_not_read_as_the_n_record():
    with pytest.raises(ValueError, match="no sense current"):
        sense_sweep.parse(P_CASE.read_text(), "sense")


def test_missing_skewed_point_fails():
    text = "\n".join(line for line in P_CASE.read_text().splitlines() if "fs temp=27" not in line)
    with pytest.raises(ValueError, match="fs"):
        sense_sweep.parse(text, "psense", PROCESSES)


def test_wrong_figure_fails():
    with pytest.raises(ValueError, match="isp_ua"):
        sense_sweep.parse(P_CASE.read_text().replace("isp_ua=125.45", "is_ua=125.45"), "psense", PROCESSES)
