#!/usr/bin/env python3
"""Loop gain, phase margin and op-amp gain of the regulated-drain loop from two closed-loop AC runs.

The loop is left closed. Run 1 drives VREF_D (the op-amp's non-inverting input), run 2 drives VREF_G
(the sense gate, a current into X). With the op-amp's output GC = a*VREF_D + b*X and the drain
X = f*GC + s*VREF_G, run 1 gives f = X1/GC1 and run 2 gives b = GC2/X2, so the loop gain is T = -b*f
and the op-amp's differential gain is (a - b)/2 with a = GC1 - b*X1.
"""

import argparse
import sys

import numpy as np

# wrdata writes each vector as scale, real, imaginary: f re(gc) im(gc) f re(x) im(x)
VECTORS = ("gc", "x")


class NoLoopGain(ValueError):
    """The loop gain is below unity from DC on, as when the loop has latched to a rail."""


def read(path, vectors=VECTORS):
    """(frequency, {name: complex response}) of an AC wrdata file holding the named vectors in order."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * len(vectors) or data.shape[0] < 10:
        raise ValueError(f"{path}: expected {3 * len(vectors)} columns and at least 10 rows, got {data.shape}")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: the frequency column is not positive and rising")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: not a number in the data")
    return frequency, {name: data[:, 3 * n + 1] + 1j * data[:, 3 * n + 2] for n, name in enumerate(vectors)}


def solve(drain_run, gate_run, reference=1.0):
    """(loop gain T, op-amp differential gain) for each frequency, from the two runs' {gc, x}."""
    follower = drain_run["x"] / drain_run["gc"]
    inverting = gate_run["gc"] / gate_run["x"]
    noninverting = (drain_run["gc"] - inverting * drain_run["x"]) / reference
    return -inverting * follower, (noninverting - inverting) / 2


def margins(frequency, gain):
    """(unity-gain frequency, phase margin in degrees), the phase unwrapped from its DC value.

    The margin is folded into -180 to 180 degrees. A loop whose phase leads its DC value at the crossing
    (a right-half-plane pole, as from a Miller capacitor on the wrong node) then reads as a negative margin
    instead of one above 180 degrees. A lag of more than 360 degrees at the crossing, as in an uncompensated
    loop of many poles, stays a margin below -180 degrees rather than folding back near 180."""
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1:
        raise NoLoopGain("the loop gain is below unity at the lowest frequency")
    if not len(below):
        raise ValueError("the loop gain does not cross unity inside the sweep")
    k = below[0]
    phase = np.unwrap(np.angle(gain))
    y0, y1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    share = y0 / (y0 - y1)
    x0, x1 = np.log10(frequency[k - 1]), np.log10(frequency[k])
    crossing = 10 ** (x0 + share * (x1 - x0))
    margin = 180 + np.degrees(phase[k - 1] + share * (phase[k] - phase[k - 1]))
    return crossing, margin if margin < -180 else (margin + 180) % 360 - 180


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("drain_run", help="wrdata file of the run driven at VREF_D")
    parser.add_argument("gate_run", help="wrdata file of the run driven at VREF_G")
    arguments = parser.parse_args()
    frequency, drain_run = read(arguments.drain_run)
    frequency_gate, gate_run = read(arguments.gate_run)
    if not np.allclose(frequency, frequency_gate):
        raise ValueError("the two runs have different frequencies")
    loop, opamp = solve(drain_run, gate_run)
    print(f"loop_gain_db = {20 * np.log10(abs(loop[0])):.2f}")
    print(f"opamp_gain_db = {20 * np.log10(abs(opamp[0])):.2f}")

    # A loop with no gain (latched, or fed back with the wrong sign) has no phase margin. Its gains are
    # printed and pm_deg is left out, so the margin row reads as not measured and fails.
    try:
        crossing, margin = margins(frequency, loop)
    except NoLoopGain as error:
        print(f"note: {error}, no phase margin")
        return 0
    print(f"unity_mhz = {crossing / 1e6:.3f}")
    print(f"pm_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
