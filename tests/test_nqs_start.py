import numpy as np
import pytest

from records import nqs_start

VDD = 1.08
NETLIST = """.subckt pb_load VDD VSS EN INP VMID
XMSU1 A B VDD VDD sg13_lv_pmos w=1u l=1u
.ends pb_load
.subckt pb_cmp VDD VSS EN INP INN CLKC Q
XMB1 NB NB VSS VSS sg13_lv_nmos w=10u l=1u ng=2
XMSU1 SU ENB VDDA VDD sg13_lv_pmos w=0.15u l=40u ng=1
XMSU2 SU NB VSS VSS sg13_lv_nmos w=4u l=1u ng=2
.ends pb_cmp
"""


def bias_waves(delay=450e-9, final=0.3, kick=0.12, enable=200e-9):
    """EN rising at enable, NB kicked up at once and then rising to its final value after delay."""
    time = np.arange(0, 2.4e-6, 0.1e-9)
    ramp = np.clip((time - (enable + delay - 50e-9)) / 50e-9, 0, 1)
    nb = np.where(time > enable, kick + (final - kick) * ramp, 0.0)
    return {"time": time, "en": VDD * np.clip((time - enable) / 0.2e-9 + 0.5, 0, 1), "nb": nb}


def test_known_settling():
    # NB ramps from 0.12 to 0.3 V over the last 50 ns, so it passes 95% 4.2 ns before it arrives.
    delay, final = nqs_start.settle_time(bias_waves(delay=450e-9), VDD)
    assert delay == pytest.approx(450e-9 - 4.2e-9, abs=0.5e-9)
    assert final == pytest.approx(0.3)
    fast = nqs_start.settle_time(bias_waves(delay=80e-9), VDD)[0]
    assert fast == pytest.approx(80e-9 - 4.2e-9, abs=0.5e-9)


def test_measured_from_enable():
    shifted = nqs_start.settle_time(bias_waves(delay=450e-9, enable=400e-9), VDD)[0]
    assert shifted == pytest.approx(nqs_start.settle_time(bias_waves(delay=450e-9), VDD)[0], abs=0.2e-9)


def test_dead_bias_and_missing_edge_fail():
    with pytest.raises(ValueError):
        nqs_start.settle_time(bias_waves(final=0.02, kick=0.01), VDD)
    silent = bias_waves()
    silent["en"][:] = 0
    with pytest.raises(ValueError):
        nqs_start.settle_time(silent, VDD)
    short = {name: values[:10000] for name, values in bias_waves().items()}
    with pytest.raises(ValueError):
        nqs_start.settle_time(short, VDD)


def test_rfmode_only_on_the_named_comparator_devices():
    text = nqs_start.with_rfmode(NETLIST, ["XMSU1"])
    lines = text.splitlines()
    assert lines[1].endswith("l=1u")
    assert lines[5].endswith("ng=1 rfmode=1")
    assert sum("rfmode" in line for line in lines) == 1
    with pytest.raises(ValueError):
        nqs_start.with_rfmode(NETLIST, ["XMSU9"])
    with pytest.raises(ValueError):
        nqs_start.with_rfmode(text, ["XMSU1"])


def test_models_without_nqs(tmp_path):
    models = tmp_path / "kit"
    models.mkdir()
    (models / "cornerMOSlv.lib").write_text(".lib mos_ss\n.endl\n")
    (models / "sg13g2_moslv_parm.lib").write_text("+ swnqs         =  'rfmode * 5.0'    cfrw = 1\n" * 2)
    run = tmp_path / "run"
    run.mkdir()
    header = f".lib {models}/cornerMOSlv.lib mos_ss\n.lib {models}/cornerRES.lib res_wcs\n.temp -40\n"
    text = nqs_start.without_nqs(header, run)
    assert f"{run}/models_without_nqs/cornerMOSlv.lib mos_ss" in text
    assert f"{run}/models_without_nqs/cornerRES.lib res_wcs" in text
    assert str(models) + "/" not in text
    assert (run / "models_without_nqs" / "sg13g2_moslv_parm.lib").read_text().count("swnqs = 0.0") == 2
    (models / "sg13g2_moslv_parm.lib").write_text("+ swnqs = 0\n")
    with pytest.raises(ValueError):
        nqs_start.without_nqs(header, run)
    with pytest.raises(ValueError):
        nqs_start.without_nqs(".temp -40\n", run)
