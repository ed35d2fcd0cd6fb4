import numpy as np
import pytest

import calmeas
import waves

VDD = 1.2
CLOCK = 100e-9


def calibration_waves(target=7.3, tau=100e-9, sign=1.0, bias_start=None):
    """A model calibration: power-good at 1 us, search as pb_sar does it, settling with time constant tau."""
    time = np.arange(0, 4e-6, 0.5e-9)
    clock_edges = 1.05e-6 + CLOCK * np.arange(40)
    w = {"time": time, "clk": np.where(((time - 1.05e-6) % CLOCK) < CLOCK / 2, VDD, 0.0) * (time > 0.6e-6)}
    w["pg"] = VDD * (time > 1.02e-6)
    enable, done = clock_edges[2], clock_edges[20]
    w["en_det"] = VDD * ((time > enable) & (time < done))
    w["done"] = VDD * (time > done)
    dac = np.zeros_like(time, dtype=int)
    value, code = 16, 0
    dac[(time > enable)] = 16
    for trial, bit in enumerate((16, 8, 4, 2, 1)):
        decide = clock_edges[14 + trial] + CLOCK / 2
        keep = target > value
        code = value if keep else value - bit
        value = code + (bit >> 1) if bit > 1 else code
        dac[time > decide + CLOCK / 2] = value
    dac[time > done] = 0
    for bit in range(5):
        w[f"dac{bit}"] = VDD * ((dac >> bit) & 1)
        w[f"code{bit}"] = VDD * ((code >> bit) & 1) * (time > done)
        w[f"feed{bit}"] = VDD * (((31 - code) >> bit) & 1) * (time > done)
    grow = 1 - np.exp(-np.clip(time - enable, 0, None) / tau)
    w["vmid"] = 0.55 * grow
    w["cmp_p"] = w["vmid"] + sign * 15.5e-3 * (target - dac) * grow
    w["vcasp"] = VDD - 0.45 * grow
    w["opamp_bias"] = VDD - 0.6 * grow
    start = enable if bias_start is None else bias_start
    w["cmp_bias"] = 0.5 * (time > start)
    return w


def test_known_calibration():
    values, found = calmeas.calibration(calibration_waves(), VDD)
    assert values["code"] == 7
    assert values["feed_word"] == 24
    assert values["code_unquantised"] == pytest.approx(7.3, abs=0.01)
    assert values["lsb_mv"] == pytest.approx(15.5, rel=0.01)
    assert values["cal_cycles"] == pytest.approx(20.3, abs=0.05)
    assert found["trials"][0] == pytest.approx(1.05e-6 + 14.5 * CLOCK, abs=1e-9)


def test_start_margin_follows_the_settling():
    fast = calmeas.calibration(calibration_waves(tau=100e-9), VDD)[0]["start_margin_cycles"]
    slow = calmeas.calibration(calibration_waves(tau=300e-9), VDD)[0]["start_margin_cycles"]
    # The 0.55 V VMID step comes within 3.875 mV of its value at the first trial (12.5 cycles on) last,
    # and the margin counts from the next decision instant (half a cycle past a whole cycle).
    for tau_cycles, margin in ((1, fast), (3, slow)):
        settle = -tau_cycles * np.log(3.875e-3 / 0.55 + np.exp(-12.5 / tau_cycles))
        assert margin == pytest.approx(12.5 - (np.ceil(settle - 0.5) + 0.5), abs=0.01)
    assert fast == pytest.approx(7, abs=0.01)


def test_late_and_dead_bias():
    # The comparator's bias starts 7.2 cycles after EN_DET, so the decision 7.5 cycles after it is the first
    # settled one, and 5 cycles remain before the first trial.
    late = calibration_waves(tau=10e-9, bias_start=1.05e-6 + 9.2 * CLOCK)
    assert calmeas.calibration(late, VDD)[0]["start_margin_cycles"] == pytest.approx(5, abs=0.01)
    early = calibration_waves(tau=10e-9, bias_start=1.05e-6 + 4.2 * CLOCK)
    assert calmeas.calibration(early, VDD)[0]["start_margin_cycles"] == pytest.approx(10, abs=0.01)
    dead = calibration_waves(bias_start=1.0)
    assert calmeas.calibration(dead, VDD)[0]["start_margin_cycles"] == -1
    stuck = calibration_waves()
    stuck["opamp_bias"] = np.full_like(stuck["time"], VDD - 0.02)
    assert calmeas.calibration(stuck, VDD)[0]["start_margin_cycles"] == -1
    low = calibration_waves()
    low["cmp_bias"] = 0.08 * (low["time"] > 1.3e-6)
    assert calmeas.calibration(low, VDD)[0]["start_margin_cycles"] > 5
    stuck = calibration_waves()
    stuck["cmp_bias"] = np.full_like(stuck["time"], 0.02)
    assert calmeas.calibration(stuck, VDD)[0]["start_margin_cycles"] == -1


def test_other_codes_and_reversed_sign():
    assert calmeas.calibration(calibration_waves(target=20.6), VDD)[0]["code"] == 20
    assert calmeas.calibration(calibration_waves(target=1.2), VDD)[0]["code_unquantised"] == pytest.approx(1.2, abs=0.01)
    with pytest.raises(ValueError):
        calmeas.calibration(calibration_waves(sign=-1.0), VDD)


def test_missing_vector_and_file(tmp_path):
    w = calibration_waves()
    path = tmp_path / "run.dat"
    names = [name for name in w if name != "vcasp"]
    np.savetxt(path, np.column_stack([w[name] for name in names]), header=" ".join(names), comments="")
    with pytest.raises(ValueError):
        waves.read(path, calmeas.WANTED)
    with pytest.raises(OSError):
        waves.read(tmp_path / "absent.dat")
    path.write_text("time pg\n0 0\n1e-9 garbled\n")
    with pytest.raises(ValueError):
        waves.read(path)


def test_mean_and_crossings():
    time = np.linspace(0, 1, 1001)
    assert waves.mean(time, 2 * time, 0.2, 0.6) == pytest.approx(0.8)
    with pytest.raises(ValueError):
        waves.mean(time, time, 0.5, 1.5)
    square = np.sin(2 * np.pi * 5 * time - 0.3)
    assert len(waves.crossings(time, square, 0.0)) == 5
    assert waves.crossings(time, square, 0.0, rising=False)[0] == pytest.approx(0.1 + 0.3 / (10 * np.pi), abs=1e-3)
