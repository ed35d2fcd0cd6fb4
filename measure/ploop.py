#!/usr/bin/env python3
"""Op-amp gain and phase margin of both loops of the PMOS detector, each with the other loop closed.

Both loops stay closed. Run 1 drives VREF_G and run 2 drives VREF_D, and each run reads S_P, the pass gate
PG, D_P and the sink gate SG. Each amplifier's output is g = a*ref + b*in, so the run in which its own
reference is still gives b, and the other run then gives a. Their DC values give the op-amp's
differential gain (b - a)/2.

The loop gain is not taken at the amplifier's output. In the drain loop the Miller capacitor joins SG to
D_P, so SG depends on D_P through the amplifier and through the capacitor, and a split at SG counts the
capacitor in both halves. The loop is broken at the amplifier's input instead, a gate. The reference drives
the same input pair as the fed-back node with the gain ratio r = -b/a (1 for an ideal pair), so the closed-loop
response H of a run at its own reference (S_P/VREF_G, D_P/VREF_D) is H = r^-1 T/(1 + T), everything else
closed, and T = r*H/(1 - r*H). r is taken at DC, where the split is exact.
"""

import argparse
import sys

import numpy as np

from measure import loopgain
from measure.loopgain import NoLoopGain, margins

# wrdata writes each vector as scale, real, imaginary
VECTORS = ("sp", "pg", "dp", "sg")


def read(path):
    return loopgain.read(path, VECTORS)


def amplifiers(gate_run, drain_run):
    """{loop: (a, b)} at each frequency, for the source amplifier (PG) and the drain amplifier (SG).

    The split needs the other loop's run to move this loop's input, which the shared current of MSP does."""
    if drain_run["sp"][0] == 0 or gate_run["dp"][0] == 0:
        raise ValueError("one run leaves the other loop's input still, so its amplifier cannot be split")
    b_source = drain_run["pg"] / drain_run["sp"]
    a_source = gate_run["pg"] - b_source * gate_run["sp"]
    b_drain = gate_run["sg"] / gate_run["dp"]
    a_drain = drain_run["sg"] - b_drain * drain_run["dp"]
    return {"source": (a_source, b_source), "drain": (a_drain, b_drain)}


def solve(gate_run, drain_run):
    """{loop: (loop gain at each frequency, op-amp differential gain at DC)} for "source" and "drain"."""
    closed = {"source": gate_run["sp"], "drain": drain_run["dp"]}
    found = {}
    for name, (a, b) in amplifiers(gate_run, drain_run).items():
        if a[0] == 0:
            raise ValueError(f"the {name} amplifier has no gain from its reference")
        ratio = -b[0] / a[0]
        if not 0.5 < ratio.real < 2:
            raise ValueError(f"the {name} amplifier's inputs differ by a ratio of {ratio.real:.3g}, not a pair")
        response = ratio * closed[name]
        found[name] = (response / (1 - response), (b[0] - a[0]) / 2)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("gate_run", help="wrdata file of the run driven at VREF_G")
    parser.add_argument("drain_run", help="wrdata file of the run driven at VREF_D")
    arguments = parser.parse_args()
    frequency, gate_run = read(arguments.gate_run)
    frequency_drain, drain_run = read(arguments.drain_run)
    if not np.allclose(frequency, frequency_drain):
        raise ValueError("the two runs have different frequencies")

    # A loop with no gain at DC has no margin. Its gains are printed and its margin left out, so the
    # margin reads as not measured and fails.
    for name, (loop, opamp) in solve(gate_run, drain_run).items():
        print(f"{name}_gain_db = {20 * np.log10(abs(opamp)):.2f}")
        print(f"{name}_loop_gain_db = {20 * np.log10(abs(loop[0])):.2f}")
        try:
            crossing, degrees = margins(frequency, loop)
        except NoLoopGain as error:
            print(f"note: {name} loop: {error}, no phase margin")
            continue
        print(f"{name}_unity_mhz = {crossing / 1e6:.3f}")
        print(f"{name}_pm_deg = {degrees:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
