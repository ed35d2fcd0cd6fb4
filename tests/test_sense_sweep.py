from pathlib import Path

import pytest

import sense_sweep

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
