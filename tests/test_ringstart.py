import subprocess
import sys
from pathlib import Path

import pytest

from measure import ringmeas
from measure import ringstart

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ["-m", "measure.ringstart"]


def figures(name, window=ringstart.WINDOW_S):
    return ringstart.measure(ringmeas.read_wrdata(CASES / name), window)


def run(*names):
    return subprocess.run([sys.executable, *SCRIPT] + [str(CASES / name) for name in names],
                          capture_output=True, text=True)


def printed(completed, name):
    return [float(line.split(" = ")[1]) for line in completed.stdout.splitlines() if line.startswith(name + " = ")]


def test_sine_counts_every_period():
    periods, swing = figures("ring_sine_500mhz.dat")
    assert periods == 10
    assert swing == pytest.approx(1.2, rel=1e-2)


def test_square_and_swapped_sides():
    assert figures("ring_square_350mhz.dat") == (7, pytest.approx(0.9, rel=1e-6))
    assert figures("ring_square_350mhz_swapped.dat") == (7, pytest.approx(0.9, rel=1e-6))


def test_latched_ring_gives_no_period():
    periods, swing = figures("ring_stops.dat")
    assert periods == 0
    assert swing == pytest.approx(0, abs=1e-9)


def test_late_start_counts_only_inside_the_window():
    # 1 mV offset until 50 ns, then rising crossings at 52, 54, 56 and 58 ns up to 59.5 ns
    assert figures("ring_late_start.dat")[0] == 4
    assert figures("ring_late_start.dat", 5e-9)[0] == 2
    assert figures("ring_late_start.dat", 59.5e-9)[0] == 4


def test_window_longer_than_run_fails():
    with pytest.raises(ringmeas.RingMeasurementError, match="shorter"):
        figures("ring_late_start.dat", 100e-9)


def test_files_printed_in_given_order():
    forward = run("ring_sine_500mhz.dat", "ring_stops.dat")
    backward = run("ring_stops.dat", "ring_sine_500mhz.dat")
    assert forward.returncode == 0 and backward.returncode == 0
    assert printed(forward, "periods") == [10, 0]
    assert printed(backward, "periods") == [0, 10]
    assert printed(backward, "start_swing_v")[1] == pytest.approx(1.2, rel=1e-2)


@pytest.mark.parametrize("name", ["ring_garbled.dat", "ring_header_only.dat", "no_such_file.dat"])
def test_bad_file_fails(name):
    completed = run("ring_sine_500mhz.dat", name)
    assert completed.returncode != 0
    assert "periods" not in completed.stdout
