from pathlib import Path

import pytest

from records import startup_records

CASES = Path(__file__).resolve().parent / "cases"


def test_figures_of_every_run():
    found = startup_records.figures((CASES / "startup_sim.log").read_text(), ["restart ss_cold", "nqs_start ss_cold temp=125.0"])
    assert len(found) == 6
    assert found["restart ss_cold"]["code_unquantised"] == pytest.approx(2.385)
    assert found["first ff_hot"]["start_margin_cycles"] == 10
    assert found["nqs_start ss_cold temp=-40.0"]["nb_start_ns_nqs_startup"] == pytest.approx(457.3)
    assert found["nqs_start ss_cold temp=-40.0"]["nb_start_ns_qs"] == pytest.approx(81.2)


def test_missing_run_or_garbled_value_fails():
    text = (CASES / "startup_sim.log").read_text()
    with pytest.raises(ValueError):
        startup_records.figures(text, ["nqs_calibrate ss_cold"])
    with pytest.raises(ValueError):
        startup_records.figures((CASES / "startup_sim_garbled.log").read_text(), [])
