import numpy as np
import pytest

from measure import pdet_start

BAND = pdet_start.QUARTER_LSB_V


def waveform(tau=50e-9, step=0.3, edge=200e-9, ring=0.0, end=2.2e-6, rising=True):
    time = np.arange(0, end, 0.2e-9)
    en = np.where(time >= edge, 1.2, 0.0) if rising else np.where(time >= edge, 0.0, 1.2)
    after = np.clip(time - edge, 0, None)
    cmp_p = 0.45 - step * np.exp(-after / tau) * np.cos(2 * np.pi * ring * after)
    cmp_p[time < edge] = 0.45 - step
    return time, en, cmp_p


def write(path, time, en, cmp_p):
    with open(path, "w") as handle:
        handle.write(" time en cmp_p vmid\n")
        np.savetxt(handle, np.column_stack([time, en, cmp_p, np.full_like(time, 0.5)]))


def test_exponential_settles_at_its_known_time():
    time, en, cmp_p = waveform(tau=50e-9, step=0.3)
    seconds, final = pdet_start.settle(time, en, cmp_p)
    assert final == pytest.approx(0.45, abs=1e-6)
    # the edge sits at a sample, so EN's half-way point lies half a step before it
    assert seconds == pytest.approx(50e-9 * np.log(0.3 / BAND), abs=0.5e-9)


def test_twice_the_time_constant_doubles_the_time():
    short = pdet_start.settle(*waveform(tau=40e-9))[0]
    long = pdet_start.settle(*waveform(tau=80e-9))[0]
    assert long == pytest.approx(2 * short, rel=0.01)


def test_last_excursion_of_a_ringing_start_counts():
    # a ring at 5 MHz leaves the band last on a swing, later than the envelope's first entry
    time, en, cmp_p = waveform(tau=100e-9, step=0.3, ring=5e6)
    seconds = pdet_start.settle(time, en, cmp_p)[0]
    envelope = 100e-9 * np.log(0.3 / BAND)
    assert envelope - 100e-9 < seconds <= envelope + 1e-9
    outside = np.abs(cmp_p - 0.45) > BAND
    # EN's half-way point lies half a sample before 200 ns
    assert outside[np.argmin(np.abs(time - (199.9e-9 + seconds)))]


def test_a_falling_enable_fails():
    with pytest.raises(ValueError):
        pdet_start.settle(*waveform(rising=False))


def test_a_start_that_has_not_settled_fails():
    with pytest.raises(ValueError):
        pdet_start.settle(*waveform(tau=1e-6))


def test_main_prints_the_time(tmp_path, monkeypatch, capsys):
    write(tmp_path / "start.dat", *waveform(tau=50e-9, step=0.3))
    monkeypatch.setattr("sys.argv", ["pdet_start.py", str(tmp_path / "start.dat")])
    assert pdet_start.main() == 0
    printed = capsys.readouterr().out
    line = next(line for line in printed.splitlines() if line.startswith("settle_ns = "))
    assert float(line.split("=")[1]) == pytest.approx(50 * np.log(0.3 / BAND), abs=0.3)
    assert "final_cmp_v = 0.4500" in printed


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(OSError):
        pdet_start.read(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time en cmp_p vmid\n1 2 3 4\n5 6\n")
    with pytest.raises(ValueError):
        pdet_start.read(garbled)
    renamed = tmp_path / "renamed.dat"
    write(renamed, *waveform())
    renamed.write_text(renamed.read_text().replace("cmp_p", "vmid_x", 1))
    with pytest.raises(ValueError):
        pdet_start.read(renamed)
    short = tmp_path / "short.dat"
    short.write_text(" time en cmp_p vmid\n" + "\n".join(f"{k} 0 0 0" for k in range(20)))
    with pytest.raises(ValueError):
        pdet_start.read(short)
