import numpy as np
import pytest

from measure import loopgain


def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def runs(frequency, follower, opamp_minus, opamp_plus, source):
    """Closed-loop node voltages for GC = a*VREF_D + b*X and X = f*GC + s*VREF_G."""
    a, b, f = opamp_plus, opamp_minus, follower
    drain = {"gc": a / (1 - b * f)}
    drain["x"] = f * drain["gc"]
    gate = {"x": source / (1 - b * f)}
    gate["gc"] = b * gate["x"]
    return drain, gate


def test_known_loop_gain_and_margin():
    frequency = np.logspace(0, 9, 901)
    a_minus = -two_pole(frequency, 3000.0, 100.0, 1e9)
    follower = 0.8 * np.ones_like(frequency) / (1 + 1j * frequency / 4e6)
    drain, gate = runs(frequency, follower, a_minus, -a_minus * 1.02, 0.01)
    loop, opamp = loopgain.solve(drain, gate)
    assert np.allclose(loop, -a_minus * follower)
    assert abs(opamp[0]) == pytest.approx(3000 * 1.01, rel=1e-3)
    crossing, margin = loopgain.margins(frequency, loop)
    # unity near 100 Hz * 2400 with the follower pole at 4 MHz below it: margin set by that pole
    expected = 180 - 90 - np.degrees(np.arctan(crossing / 4e6))
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossing == pytest.approx(2.4e5 / np.sqrt(1 + (2.4e5 / 4e6) ** 2), rel=0.02)


def test_margin_falls_with_a_lower_second_pole():
    frequency = np.logspace(0, 9, 901)
    high = loopgain.margins(frequency, two_pole(frequency, 1e4, 100.0, 5e6))[1]
    low = loopgain.margins(frequency, two_pole(frequency, 1e4, 100.0, 5e5))[1]
    assert high > low + 20


def test_phase_lead_reads_as_negative_margin():
    # A right-half-plane pole at 1 kHz: the phase climbs from DC and the margin must not read above 180.
    frequency = np.logspace(0, 9, 901)
    s = 1j * frequency
    unstable = 1e4 / ((1 - s / 1e3) * (1 + s / 1e9))
    stable = 1e4 / ((1 + s / 1e3) * (1 + s / 1e9))
    lead = loopgain.margins(frequency, unstable)[1]
    lag = loopgain.margins(frequency, stable)[1]
    assert lead == pytest.approx(-90, abs=1)
    assert lag == pytest.approx(90, abs=1)


def test_gain_that_never_crosses_unity_fails():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(ValueError):
        loopgain.margins(frequency, two_pole(frequency, 1e4, 1.0, 1e9))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(OSError):
        loopgain.read(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("1 2 3\n4 5\n")
    with pytest.raises(ValueError):
        loopgain.read(garbled)
    short = tmp_path / "short.dat"
    short.write_text("\n".join("1 0 0 1 0 0" for _ in range(20)))
    with pytest.raises(ValueError):
        loopgain.read(short)


def test_latched_loop_prints_its_gains_and_no_margin(tmp_path, monkeypatch, capsys):
    # follower 0.01 and inverting gain 0.5 give |T| = 0.005 at every frequency
    frequency = np.logspace(0, 6, 61)
    ones = np.ones_like(frequency)
    zeros = np.zeros_like(frequency)
    drain = np.column_stack([frequency, ones, zeros, frequency, 0.01 * ones, zeros])
    gate = np.column_stack([frequency, 0.5 * ones, zeros, frequency, ones, zeros])
    np.savetxt(tmp_path / "drain.dat", drain)
    np.savetxt(tmp_path / "gate.dat", gate)
    with pytest.raises(loopgain.NoLoopGain):
        loopgain.margins(frequency, -0.005 * ones)
    monkeypatch.setattr("sys.argv", ["loopgain.py", str(tmp_path / "drain.dat"), str(tmp_path / "gate.dat")])
    assert loopgain.main() == 0
    printed = capsys.readouterr().out
    assert "opamp_gain_db = -12.13" in printed
    assert "loop_gain_db = -46.02" in printed
    assert "pm_deg" not in printed


def test_lag_beyond_a_full_turn_stays_negative():
    # five coincident poles at 1 MHz under a gain of 1000: the lag at the crossing passes 360 degrees
    loop = 1000.0 / (1 + 1j * np.logspace(0, 9, 181) / 1e6) ** 5
    crossing, degrees = loopgain.margins(np.logspace(0, 9, 181), loop)
    expected = 180 - 5 * np.degrees(np.arctan(crossing / 1e6))
    assert expected < -180
    assert degrees == pytest.approx(expected, abs=1)


def test_reader_takes_named_vectors(tmp_path):
    frequency = np.logspace(0, 3, 31)
    ones = np.ones_like(frequency)
    path = tmp_path / "two.dat"
    np.savetxt(path, np.column_stack([frequency, ones, -frequency, frequency, 2 * ones, 0 * ones]))
    found_frequency, found = loopgain.read(path, ("a", "b"))
    assert np.allclose(found_frequency, frequency)
    assert np.allclose(found["a"], 1 - 1j * frequency)
    assert np.allclose(found["b"], 2)
    with pytest.raises(ValueError):
        loopgain.read(path, ("a", "b", "c"))
    with pytest.raises(ValueError):
        loopgain.read(path, ("a",))


def test_not_a_number_in_the_data_fails(tmp_path):
    frequency = np.logspace(0, 3, 31)
    response = np.ones_like(frequency)
    response[7] = np.nan
    path = tmp_path / "nan.dat"
    np.savetxt(path, np.column_stack([frequency, response, 0 * response]))
    with pytest.raises(ValueError, match="not a number"):
        loopgain.read(path, ("a",))
