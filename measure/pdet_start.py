#!/usr/bin/env python3
"""Settling time of the compare node after the PMOS detector's enable, from the pdet_start bench."""

import argparse
import sys

import numpy as np

# a quarter of one DAC unit (IREF/64) through R_L (11 kohm)
QUARTER_LSB_V = 0.25 * 1.5625e-6 * 11e3
# the final value is the mean of the last stretch of the run, which must itself lie inside the band
FINAL_S = 200e-9


def read(path):
    """(time, en, cmp_p) from a wrdata file with a header line, single scale."""
    with open(path) as handle:
        header = handle.readline().split()
    if header[:3] != ["time", "en", "cmp_p"]:
        raise ValueError(f"{path}: expected columns time, en, cmp_p, got {header[:3]}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] < 3:
        raise ValueError(f"{path}: too short, {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: not a number in the data")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not rise")
    return time, data[:, 1], data[:, 2]


def settle(time, en, cmp_p, band=QUARTER_LSB_V):
    """(seconds from EN's rise to the last sample of CMP_P outside the band around its final value, final)."""
    high = en.max()
    if high - en.min() < 0.5:
        raise ValueError("EN does not switch")
    rising = np.nonzero((en[:-1] < high / 2) & (en[1:] >= high / 2))[0]
    if len(rising) != 1:
        raise ValueError(f"expected one rising EN edge, found {len(rising)}")
    k = rising[0]
    edge = time[k] + (high / 2 - en[k]) / (en[k + 1] - en[k]) * (time[k + 1] - time[k])
    tail = time >= time[-1] - FINAL_S
    if time[-1] - FINAL_S <= edge:
        raise ValueError("the run ends too soon after EN")
    final = cmp_p[tail].mean()
    if np.ptp(cmp_p[tail]) > band:
        raise ValueError(f"CMP_P still moves by {np.ptp(cmp_p[tail]) * 1e3:.2f} mV at the end of the run")
    after = time >= edge
    outside = np.nonzero(after & (np.abs(cmp_p - final) > band))[0]
    if not len(outside):
        return 0.0, final
    last = outside[-1]
    return time[last] - edge, final


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of the pdet_start bench")
    arguments = parser.parse_args()
    time, en, cmp_p = read(arguments.data)
    seconds, final = settle(time, en, cmp_p)
    print(f"final_cmp_v = {final:.4f}")
    print(f"settle_ns = {seconds * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
