import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ["-m", "measure.ringmeas"]

from measure import ringmeas  # noqa: E402


def figures(name):
    return ringmeas.measure(ringmeas.read_wrdata(CASES / name))


def run(name):
    return subprocess.run([sys.executable, *SCRIPT, str(CASES / name)], capture_output=True, text=True)


def test_sine():
    result = figures("ring_sine_500mhz.dat")
    assert result.freq_mhz == pytest.approx(500, rel=1e-3)
    assert result.swing_v == pytest.approx(1.2, rel=1e-2)
    # ring node ramps from 0.5 to 0.7 V over 60 ns, so its mean over 10 to 60 ns is 0.6167 V
    assert result.ring_node_v == pytest.approx(0.6167, abs=1e-3)


def test_square_with_uneven_samples():
    result = figures("ring_square_350mhz.dat")
    assert result.freq_mhz == pytest.approx(350, rel=1e-3)
    assert result.swing_v == pytest.approx(0.9, rel=1e-2)
    assert result.ring_node_v == pytest.approx(0.62, abs=1e-6)


def test_swapped_sides_give_same_figures():
    straight = figures("ring_square_350mhz.dat")
    swapped = figures("ring_square_350mhz_swapped.dat")
    assert swapped.freq_mhz == pytest.approx(straight.freq_mhz, rel=1e-3)
    assert swapped.swing_v == pytest.approx(straight.swing_v, rel=1e-6)
    assert swapped.swing_v > 0


def test_stopped_ring_fails():
    with pytest.raises(ringmeas.RingMeasurementError, match="stops"):
        figures("ring_stops.dat")
    assert run("ring_stops.dat").returncode != 0


@pytest.mark.parametrize("name", ["ring_garbled.dat", "ring_header_only.dat", "no_such_file.dat"])
def test_bad_file_fails(name):
    completed = run(name)
    assert completed.returncode != 0
    assert "freq_mhz" not in completed.stdout


def test_command_prints_figures():
    completed = run("ring_sine_500mhz.dat")
    assert completed.returncode == 0
    lines = dict(line.split(" = ") for line in completed.stdout.splitlines())
    assert float(lines["freq_mhz"]) == pytest.approx(500, rel=1e-3)
    assert float(lines["swing_v"]) == pytest.approx(1.2, rel=1e-2)
