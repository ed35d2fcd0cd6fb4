#!/usr/bin/env python3
"""Calibration figures from a run's waveforms: events, code, the unquantised code and the start-up margin."""

import argparse
import sys

import numpy as np

from measure import waves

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
# The P detector's own bias nodes, started with the N search, and their rails while off
SELF_BIASED_P = {"pdet_bias": (0.010, 1), "pdet_cascode": (0.010, 0)}
STARTED_V = 0.05
NEAR_LSB = 4


def word(w, prefix, index, threshold):
    return sum(int(w[f"{prefix}{bit}"][index] > threshold) << bit for bit in range(BITS))


def trials(w, vdd, start, stop):
    """The falling clock edges of the five trials of a search between start and stop. The first decision is the
    falling edge before the DAC word first leaves its mid-scale trial. The DAC bits follow the enable by a gate
    delay, so the reference word is read half a cycle later."""
    time, half = w["time"], vdd / 2
    inside = np.nonzero((time > start + CLOCK_S / 2) & (time < stop))[0]
    words = np.array([word(w, "dac", i, half) for i in inside])
    moved = inside[np.nonzero(words != words[0])[0]]
    if not len(moved):
        raise ValueError("the DAC word never leaves its first trial")
    falling = waves.crossings(time, w["clk"], half, rising=False)
    first = np.nonzero(falling < time[moved[0]])[0]
    if not len(first) or first[-1] + TRIALS > len(falling):
        raise ValueError("too few falling clock edges around the search")
    found = falling[first[-1]:first[-1] + TRIALS]
    if found[0] < start or found[-1] > stop:
        raise ValueError("a trial falls outside its search")
    return found


def events(w, vdd, skew=False):
    """Times of power-good, the detector enables and DONE rising, and the trials of each search."""
    time, half = w["time"], vdd / 2
    names = ("pg", "en_det", "en_pdet", "done") if skew else ("pg", "en_det", "done")
    found = {name: waves.crossings(time, w[name], half) for name in names}
    if missing := [name for name, edges in found.items() if not len(edges)]:
        raise ValueError(f"{', '.join(missing)} never rises")
    found = {name: edges[0] for name, edges in found.items()}
    if list(found.values()) != sorted(found.values()):
        raise ValueError(f"the enables and DONE rise out of order: {' '.join(names)}")
    if not skew and "en_pdet" in w and np.any(w["en_pdet"] > half):
        raise ValueError("the P detector is enabled in the N mode")
    found["trials"] = trials(w, vdd, found["en_det"], found["en_pdet"] if skew else found["done"])
    if skew:
        found["trials_p"] = trials(w, vdd, found["en_pdet"], found["done"])
    return found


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


def start_margin(w, vdd, enable, first_trial, nodes):
    """Cycles between the first decision instant from which every self-biased node stays settled and the first
    trial, or -1 where a node never started. Nodes are sampled just before each falling clock edge, where the
    comparator decides, so the comparator's own kicks between decisions do not count."""
    time = w["time"]
    falling = waves.crossings(time, w["clk"], vdd / 2, rising=False)
    edges = falling[(falling > enable) & (falling <= first_trial + 1e-12)]
    if len(edges) < 2:
        raise ValueError("no decision instants between the enable and the first trial")
    signals = {"difference": (w["cmp_p"] - w["vmid"], SETTLE_V)} | {name: (w[name], tolerance) for name, (tolerance, _) in nodes.items()}

    # A bias that never left its off state looks settled, so it counts as settling after the first trial.
    for name, (_, rail) in nodes.items():
        if abs(np.interp(edges[-1] - 2e-9, time, w[name]) - rail * vdd) < STARTED_V:
            return -1.0

    first = 0
    for signal, tolerance in signals.values():
        samples = np.interp(edges - 2e-9, time, signal)
        outside = np.nonzero(np.abs(samples - samples[-1]) > tolerance)[0]
        if len(outside):
            first = max(first, outside[-1] + 1)
    return (edges[-1] - edges[first]) / CLOCK_S


def calibration(w, vdd, skew=False):
    found = events(w, vdd, skew)
    index = np.searchsorted(w["time"], found["done"] + 5e-9)
    code = word(w, "code", index, vdd / 2)
    value, lsb = unquantised(w, vdd, found["trials"], code)
    values = {
        "code": code,
        "code_unquantised": value,
        "lsb_mv": lsb * 1e3,
        "feed_word": word(w, "feed", index, vdd / 2),
        "cal_cycles": (found["done"] - found["pg"]) / CLOCK_S,
        "start_margin_cycles": start_margin(w, vdd, found["en_det"], found["trials"][0], SELF_BIASED),
    }
    if skew:
        code_p = word(w, "codep", index, vdd / 2)
        value_p, lsb_p = unquantised(w, vdd, found["trials_p"], code_p)
        values |= {
            "code_p": code_p,
            "code_p_unquantised": value_p,
            "lsb_p_mv": lsb_p * 1e3,
            "start_margin_p_cycles": start_margin(w, vdd, found["en_pdet"], found["trials_p"][0], SELF_BIASED_P),
        }
    return values, found


WANTED = ["pg", "clk", "en_det", "done", "cmp_p", "vmid", "vcasp", "opamp_bias", "cmp_bias"] + [f"{prefix}{bit}" for prefix in ("dac", "code", "feed") for bit in range(BITS)]
WANTED_SKEW = WANTED + ["en_pdet"] + list(SELF_BIASED_P) + [f"codep{bit}" for bit in range(BITS)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of a calibration run")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--skew", action="store_true", help="a calibration in the skew mode, with both searches")
    arguments = parser.parse_args()
    wanted = WANTED_SKEW if arguments.skew else WANTED
    values, _ = calibration(waves.read(arguments.data, wanted), arguments.vdd, arguments.skew)
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    sys.exit(main())
