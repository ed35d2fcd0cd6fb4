#!/usr/bin/env python3
"""Ring frequency, differential swing and supply node from an ngspice wrdata file."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

# The deck writes the file with
#   set wr_singlescale
#   set wr_vecnames
#   wrdata ring.dat v(a1) v(b1) v(ring)
# so the first line holds four vector names and every further line holds
# time (s), A1 (V), B1 (V) and the ring supply node (V).
COLUMNS = 4

WINDOW_S = 50e-9

# A rising crossing counts only after the signal has been below minus this
# share of its half swing, so ripple near zero is not taken for an edge.
HYSTERESIS = 0.2

# Longest gap between rising crossings, and from the last one to the window
# end, in periods, before the ring counts as stopped.
LONGEST_GAP = 1.5

# Smallest cycle swing against the largest, below which the ring counts as
# still starting or dying.
SMALLEST_CYCLE = 0.5


class RingMeasurementError(ValueError):
    pass


@dataclass
class RingFigures:
    freq_mhz: float
    swing_v: float
    ring_node_v: float


def read_wrdata(path):
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) != COLUMNS:
            raise RingMeasurementError(f"{path}: header has {len(header)} names, expected {COLUMNS} (time, A1, B1, ring node)")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise RingMeasurementError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != COLUMNS:
        raise RingMeasurementError(f"{path}: expected rows of {COLUMNS} numbers, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise RingMeasurementError(f"{path}: holds a value that is not a finite number")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RingMeasurementError(f"{path}: time does not rise monotonically")
    return data


def rising_crossings(time, signal, threshold):
    """Interpolated times where the signal rises through zero, each after it fell below -threshold."""
    crossings = []
    armed = signal[0] < -threshold
    for k in range(1, len(signal)):
        if signal[k] < -threshold:
            armed = True
        elif armed and signal[k - 1] < 0 <= signal[k]:
            fraction = -signal[k - 1] / (signal[k] - signal[k - 1])
            crossings.append(time[k - 1] + fraction * (time[k] - time[k - 1]))
            armed = False
    return np.array(crossings)


def time_mean(time, values):
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def measure(data, window=WINDOW_S):
    time = data[:, 0]
    start = time[-1] - window
    if start < time[0]:
        raise RingMeasurementError(f"the run lasts {(time[-1] - time[0]) * 1e9:.1f} ns, shorter than the {window * 1e9:.1f} ns window")

    inside = time >= start
    time, diff, node = time[inside], data[inside, 1] - data[inside, 2], data[inside, 3]
    swing = float(diff.max() - diff.min())
    if swing <= 0:
        raise RingMeasurementError("the differential signal is constant over the window")

    crossings = rising_crossings(time, diff, HYSTERESIS * swing / 2)
    if len(crossings) < 3:
        raise RingMeasurementError(f"only {len(crossings)} rising crossings in the window")
    periods = np.diff(crossings)
    period = float(np.median(periods))
    if periods.max() > LONGEST_GAP * period:
        raise RingMeasurementError(f"a gap of {periods.max() * 1e9:.2f} ns between crossings, the period is {period * 1e9:.2f} ns")
    if time[-1] - crossings[-1] > LONGEST_GAP * period or crossings[0] - time[0] > LONGEST_GAP * period:
        raise RingMeasurementError(f"the ring stops, its last rising crossing is at {crossings[-1] * 1e9:.2f} ns")

    cycles = [np.ptp(diff[(time >= a) & (time <= b)]) for a, b in zip(crossings[:-1], crossings[1:])]
    if min(cycles) < SMALLEST_CYCLE * max(cycles):
        raise RingMeasurementError(f"cycle swing ranges from {min(cycles):.3f} to {max(cycles):.3f} V, the ring is not steady")

    frequency = (len(crossings) - 1) / (crossings[-1] - crossings[0])
    return RingFigures(frequency / 1e6, swing, time_mean(time, node))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file: time, A1, B1, ring node")
    parser.add_argument("--window-ns", type=float, default=WINDOW_S * 1e9, help="window at the end of the run")
    args = parser.parse_args(argv)
    try:
        figures = measure(read_wrdata(args.file), args.window_ns * 1e-9)
    except (OSError, RingMeasurementError) as error:
        print(f"ringmeas: {error}", file=sys.stderr)
        return 1
    print(f"freq_mhz = {figures.freq_mhz:.6g}")
    print(f"swing_v = {figures.swing_v:.6g}")
    print(f"ring_node_v = {figures.ring_node_v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
