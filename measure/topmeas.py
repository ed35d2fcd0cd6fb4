#!/usr/bin/env python3
"""Figures of the whole-circuit top bench: calibration, supply currents, feed and ring.

With --run-skew the script runs the top bench itself in the skew mode, from $SIGNOFF_HEADER and $SIGNOFF_NETLIST
as a command bench, since the deck's mode is a parameter of its own.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure import calmeas
from measure import comp
from measure import ringmeas
from measure import waves

ROOT = Path(__file__).resolve().parent.parent
WINDOW_S = 50e-9


def figures(w, vdd, skew=False):
    values, found = calmeas.calibration(w, vdd, skew)
    time = w["time"]
    end = time[-1]
    feed = waves.mean(time, w["iring"], end - WINDOW_S, end)
    ring = ringmeas.measure(np.column_stack([time, w["a1"], w["b1"], w["vr"]]), WINDOW_S)
    values |= {
        "feed_ua": feed * 1e6,
        "idd_cal_ua": waves.mean(time, w["idd"], found["en_det"], found["done"]) * 1e6,
        "idd_run_ua": (waves.mean(time, w["idd"], end - WINDOW_S, end) - feed) * 1e6,
        "ring_mhz": ring.freq_mhz,
        "ring_swing_mv": ring.swing_v * 1e3,
        "ring_node_v": ring.ring_node_v,
    }
    if skew:
        # Each phase from its detector's enable to the next enable, the switching transients included
        values |= {
            "idd_n_ua": waves.mean(time, w["idd"], found["en_det"], found["en_pdet"]) * 1e6,
            "idd_p_ua": waves.mean(time, w["idd"], found["en_pdet"], found["done"]) * 1e6,
        }
    return values


WANTED = ["idd", "iring", "a1", "b1", "vr"]


def run_skew():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    text = comp.body(ROOT / "benches/top.sp", folder, [("skew", 1)])
    comp.simulate("top_skew", header, netlist, text.replace("top.dat", "top_skew.dat"), folder)
    return waves.read(folder / "top_skew.dat", calmeas.WANTED_SKEW + WANTED), float(os.environ["SIGNOFF_VDD"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("data", nargs="?", help="wrdata file of the top bench")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--run-skew", action="store_true", help="run the top bench in the skew mode, then measure it")
    arguments = parser.parse_args()
    if arguments.run_skew:
        w, vdd = run_skew()
    elif arguments.data and arguments.vdd:
        w, vdd = waves.read(arguments.data, calmeas.WANTED + WANTED), arguments.vdd
    else:
        parser.error("give a data file and --vdd, or --run-skew")
    for name, value in figures(w, vdd, arguments.run_skew).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    sys.exit(main())
