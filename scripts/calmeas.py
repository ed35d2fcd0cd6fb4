#!/usr/bin/env python3
"""Calibration figures from a run's waveforms: events, code, the unquantised code and the start-up margin."""

import argparse
import sys

import numpy as np

import waves

CLOCK_S = 100e-9
BITS = 5
TRIALS = 5
LSB_V = 15.5e-3  # one DAC unit through R_L at tt, from the static DAC sweep
SETTLE_V = 0.25 * LSB_V
# Self-biased nodes: how far from its final value each may sit at a decision, and the rail it rests on
# while off (1 for VDD). A node still within STARTED_V of that rail at the first trial has not started.
# A bias left in its zero-current state stays within a few millivolts of the rail, while a started one
# is further off, the comparator's NB least, at 0.11 V above VSS at ff and 125 C.
SELF_BIASED = {"vcasp": (0.010, 1), "vmid": (SETTLE_V, 0), "opamp_bias": (0.010, 1), "cmp_bias": (0.010, 0)}
STARTED_V = 0.05
NEAR_LSB = 4


def word(w, prefix, index, threshold):
    return sum(int(w[f"{prefix}{bit}"][index] > threshold) << bit for bit in range(BITS))


def events(w, vdd):
    """Times of power-good, EN_DET and DONE rising, and the falling clock edges of the five trials."""
    time, half = w["time"], vdd / 2
    found = {name: waves.crossings(time, w[name], half) for name in ("pg", "en_det", "done")}
    if missing := [name for name, edges in found.items() if not len(edges)]:
        raise ValueError(f"{', '.join(missing)} never rises")
    start, detector, finish = (found[name][0] for name in ("pg", "en_det", "done"))
    if not start < detector < finish:
        raise ValueError("EN_DET does not rise between power-good and DONE")

    # The first decision is the falling edge before the DAC word first leaves mid-scale.
    # The DAC bits follow EN_DET by a gate delay, so the reference word is read half a cycle later.
    inside = np.nonzero((time > detector + CLOCK_S / 2) & (time < finish))[0]
    words = np.array([word(w, "dac", i, half) for i in inside])
    moved = inside[np.nonzero(words != words[0])[0]]
    if not len(moved):
        raise ValueError("the DAC word never leaves its first trial")
    falling = waves.crossings(time, w["clk"], half, rising=False)
    first = np.nonzero(falling < time[moved[0]])[0]
    if not len(first) or first[-1] + TRIALS > len(falling):
        raise ValueError("too few falling clock edges around the search")
    trials = falling[first[-1]:first[-1] + TRIALS]
    if trials[-1] > finish:
        raise ValueError("DONE rises before the last trial")
    return {"pg": start, "en_det": detector, "done": finish, "trials": trials}


def unquantised(w, vdd, times, code):
    """The code before rounding: a line through the compare-node difference against the DAC word at the
    decisions of trials within NEAR_LSB of the final code, where the copy and the DAC are both linear."""
    time = w["time"]
    difference = w["cmp_p"] - w["vmid"]
    samples = [(word(w, "dac", np.searchsorted(time, t - 2e-9), vdd / 2), np.interp(t - 2e-9, time, difference)) for t in times]
    near = [(trial, value) for trial, value in samples if abs(trial - code) <= NEAR_LSB]
    if len({trial for trial, _ in near}) < 2:
        raise ValueError(f"fewer than two distinct trials near code {code}: {samples}")
    slope, intercept = np.polyfit(*zip(*near), 1)
    if slope >= 0:
        raise ValueError(f"the compare node rises with the DAC word: {samples}")
    return -intercept / slope, -slope


def start_margin(w, found, vdd):
    """Cycles between the first decision instant from which every self-biased node stays settled and the first
    trial, or -1 where a node never started. Nodes are sampled just before each falling clock edge, where the
    comparator decides, so the comparator's own kicks between decisions do not count."""
    time = w["time"]
    falling = waves.crossings(time, w["clk"], vdd / 2, rising=False)
    edges = falling[(falling > found["en_det"]) & (falling <= found["trials"][0] + 1e-12)]
    if len(edges) < 2:
        raise ValueError("no decision instants between EN_DET and the first trial")
    signals = {"difference": (w["cmp_p"] - w["vmid"], SETTLE_V)} | {name: (w[name], tolerance) for name, (tolerance, _) in SELF_BIASED.items()}

    # A bias that never left its off state looks settled, so it counts as settling after the first trial.
    for name, (_, rail) in SELF_BIASED.items():
        if abs(np.interp(edges[-1] - 2e-9, time, w[name]) - rail * vdd) < STARTED_V:
            return -1.0

    first = 0
    for signal, tolerance in signals.values():
        samples = np.interp(edges - 2e-9, time, signal)
        outside = np.nonzero(np.abs(samples - samples[-1]) > tolerance)[0]
        if len(outside):
            first = max(first, outside[-1] + 1)
    return (edges[-1] - edges[first]) / CLOCK_S


def calibration(w, vdd):
    found = events(w, vdd)
    index = np.searchsorted(w["time"], found["done"] + 5e-9)
    code = word(w, "code", index, vdd / 2)
    value, lsb = unquantised(w, vdd, found["trials"], code)
    return {
        "code": code,
        "code_unquantised": value,
        "lsb_mv": lsb * 1e3,
        "feed_word": word(w, "feed", index, vdd / 2),
        "cal_cycles": (found["done"] - found["pg"]) / CLOCK_S,
        "start_margin_cycles": start_margin(w, found, vdd),
    }, found


WANTED = ["pg", "clk", "en_det", "done", "cmp_p", "vmid", "vcasp", "opamp_bias", "cmp_bias"] + [f"{prefix}{bit}" for prefix in ("dac", "code", "feed") for bit in range(BITS)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of a calibration run")
    parser.add_argument("--vdd", type=float, required=True)
    arguments = parser.parse_args()
    values, _ = calibration(waves.read(arguments.data, WANTED), arguments.vdd)
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    sys.exit(main())
