import numpy as np
import pytest

from records import restart
from measure import waves

VDD = 1.2
CLOCK = 100e-9
EDGE = 0.65e-6


def calibrate(w, time, rise, stop, target, tau):
    """One pb_sar start from a power-good rise, cut short at stop: search, settling and outputs."""
    inside = (time > rise) & (time < stop)
    edges = EDGE + CLOCK * (np.ceil((rise - EDGE) / CLOCK) + np.arange(40))
    enable, done = edges[2], edges[20]
    on = inside & (time > enable)
    w["en_det"][on & (time < done)] = VDD
    w["done"][on & (time > done)] = VDD
    dac = np.where(on, 16, 0)
    value, code = 16, 0
    for trial, bit in enumerate((16, 8, 4, 2, 1)):
        keep = target > value
        code = value if keep else value - bit
        value = code + (bit >> 1) if bit > 1 else code
        dac[on & (time > edges[14 + trial] + CLOCK)] = value
    dac[time > done] = 0
    finished = inside & (time > done)
    for bit in range(5):
        w[f"dac{bit}"][inside] = VDD * ((dac[inside] >> bit) & 1)
        w[f"code{bit}"][finished] = VDD * ((code >> bit) & 1)
        w[f"feed{bit}"][finished] = VDD * (((31 - code) >> bit) & 1)
    grow = np.where(on, 1 - np.exp(-np.clip(time - enable, 0, None) / tau), 0.0)
    w["vmid"][inside] = 0.55 * grow[inside]
    w["cmp_p"][inside] = w["vmid"][inside] + 15.5e-3 * (target - dac[inside]) * grow[inside]
    w["vcasp"][inside] = VDD - 0.45 * grow[inside]
    w["opamp_bias"][inside] = VDD - 0.6 * grow[inside]
    w["cmp_bias"][inside] = 0.5 * (time[inside] > enable)


def restart_waves(first=7.3, second=20.6, tau=100e-9, fall=2.62e-6, rise=2.72e-6):
    """Power-good at 1.02 us, a drop from fall to rise, and two model calibrations of different targets."""
    time = np.arange(0, 5e-6, 0.5e-9)
    w = {"time": time, "clk": np.where(((time - EDGE) % CLOCK) < CLOCK / 2, VDD, 0.0) * (time > 0.6e-6)}
    w["pg"] = VDD * (((time > 1.02e-6) & (time < fall)) | (time > rise))
    for name in restart.WANTED:
        w.setdefault(name, np.zeros_like(time))
    w["vcasp"][:] = VDD
    w["opamp_bias"][:] = VDD
    calibrate(w, time, 1.02e-6, fall, first, tau)
    calibrate(w, time, rise, time[-1] + 1, second, tau)

    # The floating rail and the Miller node drift linearly after the drop, so each reading has its own time.
    after = time > fall
    w["cmp_supply"] = np.where(after, 1.0 - (time - fall) / 1e-6, VDD)
    w["miller"] = np.where(after, -0.15 + 0.2 * (time - fall) / 1e-6, 0.3)
    w["miller"][(time > 4.76e-6) & (time < 4.78e-6)] = -0.12
    return w


def test_second_calibration():
    values, found = restart.restart(restart_waves(), VDD)
    assert values["code"] == 20
    assert values["feed_word"] == 11
    assert values["code_unquantised"] == pytest.approx(20.6, abs=0.01)
    assert values["cal_cycles"] == pytest.approx(20.3, abs=0.05)
    assert values["start_margin_cycles"] == pytest.approx(7, abs=0.01)
    assert values["drop_cycle"] == pytest.approx(16, abs=0.01)
    assert values["drop_low_ns"] == pytest.approx(100, abs=1)
    assert values["cmp_supply_at_restart_v"] == pytest.approx(0.9, abs=1e-3)
    assert values["cmp_supply_at_enable_v"] == pytest.approx(0.67, abs=1e-3)
    assert values["miller_lowest_v"] == pytest.approx(-0.15, abs=1e-3)
    assert values["miller_at_first_enable_v"] == pytest.approx(0.3)
    assert values["miller_at_enable_v"] == pytest.approx(-0.084, abs=1e-3)
    assert values["miller_lowest_after_done_v"] == pytest.approx(-0.12)
    assert found["pg"] == pytest.approx(2.72e-6, abs=1e-9)
    assert found["trials"][0] == pytest.approx(2.75e-6 + 14.5 * CLOCK, abs=1e-9)


def test_slow_settling_after_the_restart():
    values = restart.restart(restart_waves(tau=300e-9), VDD)[0]
    # VMID comes within 3.875 mV of its value at the first trial 11.4 cycles after EN_DET, so the decision
    # 11.5 cycles on is the first settled one.
    settle = -3 * np.log(3.875e-3 / 0.55 + np.exp(-12.5 / 3))
    assert settle == pytest.approx(11.38, abs=0.01)
    assert values["start_margin_cycles"] == pytest.approx(1, abs=0.01)


def test_one_rise_or_a_held_detector_fails():
    w = restart_waves()
    w["pg"] = VDD * (w["time"] > 1.02e-6)
    with pytest.raises(ValueError):
        restart.restart(w, VDD)
    held = restart_waves()
    held["en_det"][(held["time"] > 2.6e-6) & (held["time"] < 2.75e-6)] = VDD
    with pytest.raises(ValueError):
        restart.restart(held, VDD)


def test_missing_vector(tmp_path):
    w = restart_waves()
    path = tmp_path / "restart.dat"
    names = [name for name in w if name != "miller"]
    np.savetxt(path, np.column_stack([w[name] for name in names]), header=" ".join(names), comments="")
    with pytest.raises(ValueError):
        waves.read(path, restart.WANTED)
