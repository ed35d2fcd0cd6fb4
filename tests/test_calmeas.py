import numpy as np
import pytest

from measure import calmeas
from measure import waves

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


def skew_waves(target=7.3, target_p=11.6, p_tau=100e-9, p_bias_start=None):
    """A model calibration of the skew mode: the N search as above, then the P detector from cycle 19 with its
    own 12 settle cycles, trials on cycles 31 to 35 and DONE at cycle 37."""
    time = np.arange(0, 5e-6, 0.5e-9)
    w = calibration_waves(target=target)
    w = {name: np.interp(time, w["time"], values) if name != "time" else time for name, values in w.items()}
    w["clk"] = np.where(((time - 1.05e-6) % CLOCK) < CLOCK / 2, VDD, 0.0) * (time > 0.6e-6)
    edges = 1.05e-6 + CLOCK * np.arange(45)
    enable, switch, done = edges[2], edges[19], edges[37]
    w["en_det"] = VDD * ((time > enable) & (time < switch))
    w["en_pdet"] = VDD * ((time > switch) & (time < done))
    w["done"] = VDD * (time > done)

    dac = np.zeros_like(time, dtype=int)
    code = 0
    value = 16
    dac[time > enable] = 16
    for trial, bit in enumerate((16, 8, 4, 2, 1)):
        keep = target > value
        code = value if keep else value - bit
        value = code + (bit >> 1) if bit > 1 else code
        dac[time > edges[14 + trial] + CLOCK] = value
    dac[time > switch] = 16
    value, code_p = 16, 0
    for trial, bit in enumerate((16, 8, 4, 2, 1)):
        keep = target_p > value
        code_p = value if keep else value - bit
        value = code_p + (bit >> 1) if bit > 1 else code_p
        dac[time > edges[31 + trial] + CLOCK] = value
    dac[time > done] = 0
    for bit in range(5):
        w[f"dac{bit}"] = VDD * ((dac >> bit) & 1)
        w[f"code{bit}"] = VDD * ((code >> bit) & 1) * (time > switch)
        w[f"codep{bit}"] = VDD * ((code_p >> bit) & 1) * (time > done)
        w[f"feed{bit}"] = VDD * (((31 - code - code_p // 4) >> bit) & 1) * (time > done)

    grow = 1 - np.exp(-np.clip(time - enable, 0, None) / 100e-9)
    grow_p = 1 - np.exp(-np.clip(time - switch, 0, None) / p_tau)
    detector = np.where(time < switch, target * grow, target + (target_p - target) * grow_p)
    w["vmid"] = 0.55 * grow
    w["cmp_p"] = w["vmid"] + 15.5e-3 * (detector - dac)
    start = enable if p_bias_start is None else p_bias_start
    w["pamp_bias"] = VDD - 0.5 * (time > start)
    return w, code, code_p


def test_skew_mode_codes_and_margins(monkeypatch):
    monkeypatch.setattr(calmeas, "SELF_BIASED_P", {"pamp_bias": (0.010, 1)})
    w, code, code_p = skew_waves()
    values, found = calmeas.calibration(w, VDD, skew=True)
    assert (values["code"], values["code_p"]) == (code, code_p) == (7, 11)
    assert values["code_p_unquantised"] == pytest.approx(11.6, abs=0.01)
    assert values["code_unquantised"] == pytest.approx(7.3, abs=0.02)
    assert values["cal_cycles"] == pytest.approx(37.3, abs=0.05)
    assert found["trials_p"][0] == pytest.approx(1.05e-6 + 31.5 * CLOCK, abs=1e-9)
    assert found["trials"][-1] < found["en_pdet"] < found["trials_p"][0]

    # The P step of 4.3 LSB (66.7 mV) comes within 3.875 mV of its value at the first P trial after 2.85 time
    # constants of one cycle, or 7.83 time constants of three cycles (1.0 mV is still left at that trial).
    fast = values["start_margin_p_cycles"]
    slow = calmeas.calibration(skew_waves(p_tau=300e-9)[0], VDD, skew=True)[0]["start_margin_p_cycles"]
    assert fast == pytest.approx(12.5 - 3.5, abs=0.01)
    assert slow == pytest.approx(12.5 - 8.5, abs=0.01)

    # A P bias that never started, and swapped codes
    dead = skew_waves(p_bias_start=1.0)[0]
    assert calmeas.calibration(dead, VDD, skew=True)[0]["start_margin_p_cycles"] == -1
    swapped = calmeas.calibration(skew_waves(target=11.6, target_p=7.3)[0], VDD, skew=True)[0]
    assert (swapped["code"], swapped["code_p"]) == (11, 7)


def test_skew_mode_sequence_errors(monkeypatch):
    monkeypatch.setattr(calmeas, "SELF_BIASED_P", {"pamp_bias": (0.010, 1)})
    w = skew_waves()[0]
    never = dict(w, en_pdet=np.zeros_like(w["time"]))
    with pytest.raises(ValueError):
        calmeas.calibration(never, VDD, skew=True)
    # A P detector enabled in the N mode is a sequence fault
    with pytest.raises(ValueError):
        calmeas.calibration(w | {"en_pdet": w["en_pdet"]}, VDD, skew=False)
