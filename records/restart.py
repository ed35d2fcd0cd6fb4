#!/usr/bin/env python3
"""The calibration that follows a power-good drop, measured with calmeas on the waveforms cut before the second
power-good rise, beside the comparator's switched supply and the op-amp's Miller node around the drop."""

import argparse
import sys

import numpy as np

from measure import calmeas
from measure import waves

CLOCK_S = calmeas.CLOCK_S
WANTED = calmeas.WANTED + ["cmp_supply", "miller"]


def drop(w, vdd):
    """Times of the first power-good rise, the fall that follows it and the second rise."""
    time, half = w["time"], vdd / 2
    rises = waves.crossings(time, w["pg"], half)
    if len(rises) < 2:
        raise ValueError("power-good does not rise twice")
    falls = waves.crossings(time, w["pg"], half, rising=False)
    between = falls[(falls > rises[0]) & (falls < rises[1])]
    if not len(between):
        raise ValueError("power-good does not fall between its two rises")
    return rises[0], between[-1], rises[1]


def cut(w, start):
    """Every vector from the first sample at or after start."""
    index = np.searchsorted(w["time"], start)
    if len(w["time"]) - index < 2:
        raise ValueError(f"no samples after {start:g} s")
    return {name: values[index:] for name, values in w.items()}


def restart(w, vdd):
    first, fall, second = drop(w, vdd)
    # The cut sits midway in the low time, so calmeas sees power-good low and then one rise.
    later = cut(w, (fall + second) / 2)
    values, found = calmeas.calibration(later, vdd)
    if np.interp(second, w["time"], w["en_det"]) > vdd / 2:
        raise ValueError("EN_DET is still high when power-good rises again")
    time = w["time"]
    low = (time >= fall) & (time <= found["en_det"])
    enables = waves.crossings(time, w["en_det"], vdd / 2)
    return values | {
        "drop_cycle": (fall - first) / CLOCK_S,
        "drop_low_ns": (second - fall) * 1e9,
        "cmp_supply_at_restart_v": float(np.interp(second, time, w["cmp_supply"])),
        "cmp_supply_at_enable_v": float(np.interp(found["en_det"], time, w["cmp_supply"])),
        "miller_lowest_v": float(np.min(w["miller"][low])),
        "miller_at_first_enable_v": float(np.interp(enables[0], time, w["miller"])),
        "miller_at_enable_v": float(np.interp(found["en_det"], time, w["miller"])),
        "miller_lowest_after_done_v": float(np.min(w["miller"][time > found["done"]])),
    }, found


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("data", help="wrdata file of a restart run")
    parser.add_argument("--vdd", type=float, required=True)
    arguments = parser.parse_args()
    values, _ = restart(waves.read(arguments.data, WANTED), arguments.vdd)
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    sys.exit(main())
