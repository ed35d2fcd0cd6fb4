#!/usr/bin/env python3
"""Figures of the whole-circuit top bench: calibration, supply currents, feed and ring.

With --run (and --skew for the skew mode) the script runs the top bench itself from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST as a command bench. At the typical corner pb_sar runs as the kit's cells, whose supply current
the rows there count. At the other corners it runs on Icarus through d_cosim, at about a sixth of the CPU.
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


CELLS = ROOT / "build/rtl/pb_sar_cells.spice"


def with_rtl(text, folder):
    """The top deck with pb_sar's kit cells swapped for its RTL on Icarus."""
    cells = f".include {CELLS}\n"
    if cells not in text or text.count(" pb_sar_cells\n") != 1:
        raise ValueError("the top deck does not hold pb_sar_cells once")
    cosim = comp.include(ROOT / "benches/pb_sar_cosim.spice", folder)
    return text.replace(cells, f".include {cosim}\n").replace(" pb_sar_cells\n", " pb_sar_cosim\n")


def run(skew):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    name = "top_skew" if skew else "top"
    text = comp.body(ROOT / "benches/top.sp", folder, [("skew", int(skew))]).replace("top.dat", f"{name}.dat")
    if os.environ["SIGNOFF_CORNER"] != "tt":
        text = with_rtl(text, folder)
    comp.simulate(name, header, netlist, text, folder)
    wanted = calmeas.WANTED_SKEW if skew else calmeas.WANTED
    return waves.read(folder / f"{name}.dat", wanted + WANTED), float(os.environ["SIGNOFF_VDD"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("data", nargs="?", help="wrdata file of the top bench")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--run", action="store_true", help="run the top bench, then measure it")
    parser.add_argument("--skew", action="store_true", help="the skew mode")
    arguments = parser.parse_args()
    if arguments.run:
        w, vdd = run(arguments.skew)
    elif arguments.data and arguments.vdd:
        w, vdd = waves.read(arguments.data, (calmeas.WANTED_SKEW if arguments.skew else calmeas.WANTED) + WANTED), arguments.vdd
    else:
        parser.error("give a data file and --vdd, or --run")
    for name, value in figures(w, vdd, arguments.skew).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    sys.exit(main())
