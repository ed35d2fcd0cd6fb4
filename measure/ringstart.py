#!/usr/bin/env python3
"""Ring periods and differential swing at the end of a start from the equal-sides state."""

import argparse
import sys
from pathlib import Path

import numpy as np

from measure import ringmeas

WINDOW_S = 20e-9

# A period counts only when the difference A1 - B1 has crossed both -0.2 V and 0 V.
# A latched ring with its 1 mV seed then gives none, while a running ring of
# 1.1 to 1.6 V of differential swing gives every period.
THRESHOLD_V = 0.2


def measure(data, window=WINDOW_S):
    """(periods, differential swing in V) over the last window of the run."""
    time = data[:, 0]
    start = time[-1] - window
    if start < time[0]:
        raise ringmeas.RingMeasurementError(
            f"the run lasts {(time[-1] - time[0]) * 1e9:.1f} ns, shorter than the {window * 1e9:.1f} ns window")
    inside = time >= start
    diff = data[inside, 1] - data[inside, 2]
    crossings = ringmeas.rising_crossings(time[inside], diff, THRESHOLD_V)
    return len(crossings), float(diff.max() - diff.min())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+", help="wrdata files: time, A1, B1, ring node")
    parser.add_argument("--window-ns", type=float, default=WINDOW_S * 1e9, help="window at the end of the run")
    args = parser.parse_args(argv)
    try:
        results = [measure(ringmeas.read_wrdata(name), args.window_ns * 1e-9) for name in args.files]
    except (OSError, ringmeas.RingMeasurementError) as error:
        print(f"ringstart: {error}", file=sys.stderr)
        return 1
    for periods, swing in results:
        print(f"periods = {periods}")
        print(f"start_swing_v = {swing:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
