import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from records import cmp_noise

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ["-m", "records.cmp_noise"]

# The white case: 0.3 uV/rtHz from the preamplifier, R_L of 10 kohm at 27 C and 0.1 uV/rtHz from VREF_G's
# resistor at the output, a transfer of 50 kohm into a node of 10 kohm (gain 5), 20 mV a LSB and a window of
# 100 ps, so a noise bandwidth of 5 GHz.
GAIN = 5
BANDWIDTH = 5e9
LSB = 20e-3


def estimate(log="cmp_noise_white.log", raw="cmp_noise_white.noise", change=None):
    text = (CASES / log).read_text()
    if change:
        text = text.replace(*change)
    figures = cmp_noise.read_log(text)
    return cmp_noise.estimate(cmp_noise.read_raw(CASES / raw), figures, cmp_noise.read_latch(CASES / "cmp_noise_latch_flat.dat"))


def test_white_density_over_a_known_band():
    frequency = 10 ** (np.arange(61) / 10)
    density = np.full(frequency.size, 2e-9)
    assert cmp_noise.band_variance(frequency, density, 10, 1e6) == pytest.approx(4e-18 * (1e6 - 10), rel=1e-9)
    # band edges between points
    assert cmp_noise.band_variance(frequency, density, 15, 2.5e5) == pytest.approx(4e-18 * (2.5e5 - 15), rel=1e-9)


def test_flicker_density_integrates_to_a_logarithm():
    frequency = 10 ** (np.arange(61) / 10)
    density = np.sqrt(1e-12 / frequency)
    assert cmp_noise.band_variance(frequency, density, 1, 1e6) == pytest.approx(1e-12 * np.log(1e6), rel=1e-9)


def test_band_outside_the_run_fails():
    frequency = 10 ** (np.arange(61) / 10)
    with pytest.raises(cmp_noise.NoiseError):
        cmp_noise.band_variance(frequency, np.ones(61), 1, 1e7)


def test_bandwidth_is_half_the_inverse_window():
    assert cmp_noise.integration_bandwidth(100e-12) == pytest.approx(5e9)
    with pytest.raises(cmp_noise.NoiseError):
        cmp_noise.integration_bandwidth(0)


def test_flat_pair_over_its_window():
    latch = cmp_noise.read_latch(CASES / "cmp_noise_latch_flat.dat")
    arguments = [latch[name] for name in ("time", "gm_p", "gm_n", "sid_p", "sid_n")]
    # sid/(gm^2 T) for equal devices: 4e-24/(1e-8 * 1e-10)
    assert cmp_noise.latch_variance(*arguments, 20e-9, 20.1e-9) == pytest.approx(4e-6, rel=1e-6)
    assert cmp_noise.latch_variance(*arguments, 20e-9, 20.2e-9) == pytest.approx(2e-6, rel=1e-6)


def test_white_case_referred_to_the_compare_node():
    variance, checks = estimate()
    assert checks["gain"] == pytest.approx(GAIN)
    assert checks["bandwidth_hz"] == pytest.approx(BANDWIDTH, rel=1e-6)
    assert np.sqrt(variance["comparator"]) == pytest.approx(0.3e-6 * np.sqrt(BANDWIDTH - 1) / GAIN, rel=1e-6)
    assert np.sqrt(variance["bench"]) == pytest.approx(0.1e-6 * np.sqrt(BANDWIDTH - 1) / GAIN, rel=1e-6)
    assert np.sqrt(variance["latch"]) == pytest.approx(2e-3 / GAIN, rel=1e-6)
    assert variance["dac"] == 0
    assert checks["rl_ratio"] == pytest.approx(1, rel=1e-6)

    totals = cmp_noise.summary(variance, {"lsb_mv": LSB * 1e3})
    ip = np.sqrt(variance["comparator"] + variance["load"] + variance["latch"])
    assert totals["ip_mv"] == pytest.approx(1e3 * ip, rel=1e-9)
    assert totals["ip_lsb"] == pytest.approx(ip / LSB, rel=1e-9)


def test_twice_the_window_halves_the_variance():
    short, _ = estimate()
    long, checks = estimate(change=("inner_s             =  2.010000e-08", "inner_s             =  2.020000e-08"))
    assert checks["bandwidth_hz"] == pytest.approx(BANDWIDTH / 2, rel=1e-6)
    for group in ("comparator", "load", "latch"):
        assert long[group] == pytest.approx(short[group] / 2, rel=1e-6)


def test_groups_and_device_totals():
    names = ["onoise_n.xload.xrl.nr1", "onoise_n.xload.xrl.nr1_body thermal noise", "onoise_rrg", "onoise_rrg_thermal",
             "onoise_n.xload.xmpmid.nsg13_lv_pmos", "onoise_n.xdac.xu4_1.nsg13_lv_nmos", "onoise_n.xdac.xu4_10.nsg13_lv_nmos",
             "onoise_spectrum"]
    totals = cmp_noise.device_totals(names)
    assert totals == ["onoise_n.xload.xrl.nr1", "onoise_rrg", "onoise_n.xload.xmpmid.nsg13_lv_pmos",
                      "onoise_n.xdac.xu4_1.nsg13_lv_nmos", "onoise_n.xdac.xu4_10.nsg13_lv_nmos"]
    assert [cmp_noise.group_of(name) for name in totals] == ["load", "bench", "vmid", "dac", "dac"]


def test_silent_resistor_fails():
    with pytest.raises(cmp_noise.NoiseError, match="thermal noise"):
        estimate(raw="cmp_noise_silent_rl.noise")


def test_gain_disagreement_fails():
    with pytest.raises(cmp_noise.NoiseError, match="disagrees"):
        estimate(change=("preamp_gain_ohm = 50000", "preamp_gain_ohm = 100000"))


def run(tmp_path, raw="cmp_noise_white.noise", log="cmp_noise_white.log"):
    folder = tmp_path / "run"
    folder.mkdir()
    for source, name in ((raw, "cmp_noise.raw"), (log, "run.log"), ("cmp_noise_latch_flat.dat", "cmp_noise_latch.dat")):
        if (CASES / source).exists():
            shutil.copy(CASES / source, folder / name)
    record = tmp_path / "cmp_noise.rst"
    completed = subprocess.run([sys.executable, *SCRIPT, "--run", str(folder), "--record", str(record)],
                               capture_output=True, text=True)
    return completed, record


def test_command_writes_the_record(tmp_path):
    completed, record = run(tmp_path)
    assert completed.returncode == 0, completed.stderr
    figures = dict(line.split(" = ") for line in completed.stdout.splitlines())
    comparator = 0.3e-6 * np.sqrt(BANDWIDTH - 1) / GAIN
    assert float(figures["comparator_lsb"]) == pytest.approx(comparator / LSB, rel=1e-3)
    text = record.read_text()
    assert "make cmp-noise" in text and "estimate" in text


@pytest.mark.parametrize("raw, log", [("cmp_noise_garbled.noise", "cmp_noise_white.log"),
                                      ("cmp_noise_white.noise", "cmp_noise_no_window.log"),
                                      ("cmp_noise_white.noise", "no_such_file.log"),
                                      ("cmp_noise_white.log", "cmp_noise_white.log")])
def test_bad_input_fails(tmp_path, raw, log):
    completed, record = run(tmp_path, raw, log)
    assert completed.returncode != 0
    assert not record.exists()
