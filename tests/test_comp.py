import pytest

from measure import comp

HEADER = """* run at ss_cold
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs
.lib /kit/cornerHBT.lib hbt_wcs
.lib /kit/cornerDIO.lib dio_ss
.temp -40
.param vdd=1.08
"""


def sections(text):
    return [line.split()[-1] for line in text.splitlines() if line.startswith(".lib")]


def test_typical_and_die_headers():
    assert sections(comp.typical_header(HEADER)) == ["mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"]
    assert sections(comp.die_header(HEADER, "ff")) == ["mos_ff", "mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_tt"]
    assert sections(comp.die_header(HEADER, "ss")) == ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_tt"]
    assert sections(comp.die_header(HEADER, "fs")) == ["mos_fs", "mos_fs", "res_typ", "cap_typ", "hbt_typ", "dio_tt"]
    assert sections(comp.die_header(HEADER, "tt")) == sections(comp.typical_header(HEADER))
    # supply and temperature stay those of the corner
    assert ".temp -40" in comp.die_header(HEADER, "sf") and ".param vdd=1.08" in comp.die_header(HEADER, "sf")


def test_header_without_mos_section_fails():
    with pytest.raises(ValueError):
        comp.typical_header(HEADER.replace("mos_ss", "nokit_ss"))


def test_worst_keeps_the_sign_in_both_orders():
    assert comp.worst([-7.5, 2.0]) == -7.5
    assert comp.worst([2.0, -7.5]) == -7.5
    assert comp.worst([3.0, -1.0]) == 3.0
    assert comp.worst([-1.0, 3.0]) == 3.0
    with pytest.raises(ValueError):
        comp.worst([])


def test_error_against_the_typical_ring():
    assert comp.error_pct({"frequency": 276e6}, {"frequency": 300e6}) == pytest.approx(-8.0)
    assert comp.error_pct({"frequency": 330e6}, {"frequency": 300e6}) == pytest.approx(10.0)


def test_equal_ring_decks_run_once(monkeypatch):
    calls = []
    monkeypatch.setattr(comp, "RINGS", {})
    monkeypatch.setattr(comp, "ring_run", lambda name, header, netlist, folder, word: calls.append(name) or {"frequency": word})
    assert comp.ring("a", HEADER, "cells", "run", 24)["frequency"] == 24
    assert comp.ring("b", HEADER, "cells", "run", 24)["frequency"] == 24
    assert comp.ring("c", HEADER, "cells", "run", 25)["frequency"] == 25
    assert comp.ring("d", comp.typical_header(HEADER), "cells", "run", 24)["frequency"] == 24
    assert calls == ["a", "c", "d"]
