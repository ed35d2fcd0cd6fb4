#!/usr/bin/env python3
"""Figures of the whole-circuit top bench: calibration, supply currents, feed and ring."""

import argparse
import sys

import numpy as np

import calmeas
import ringmeas
import waves

WINDOW_S = 50e-9


def figures(w, vdd):
    values, found = calmeas.calibration(w, vdd)
    time = w["time"]
    end = time[-1]
    feed = waves.mean(time, w["iring"], end - WINDOW_S, end)
    ring = ringmeas.measure(np.column_stack([time, w["a1"], w["b1"], w["vr"]]), WINDOW_S)
    return values | {
        "feed_ua": feed * 1e6,
        "idd_cal_ua": waves.mean(time, w["idd"], found["en_det"], found["done"]) * 1e6,
        "idd_run_ua": (waves.mean(time, w["idd"], end - WINDOW_S, end) - feed) * 1e6,
        "ring_mhz": ring.freq_mhz,
        "ring_swing_mv": ring.swing_v * 1e3,
        "ring_node_v": ring.ring_node_v,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of the top bench")
    parser.add_argument("--vdd", type=float, required=True)
    arguments = parser.parse_args()
    wanted = calmeas.WANTED + ["idd", "iring", "a1", "b1", "vr"]
    for name, value in figures(waves.read(arguments.data, wanted), arguments.vdd).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    sys.exit(main())
