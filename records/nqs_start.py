#!/usr/bin/env python3
"""Comparator bias start-up with and without the kit's non-quasi-static MOS model on the bias devices.

The kit's sg13_lv_nmos and sg13_lv_pmos take an instance parameter rfmode. At 1 the subcircuit picks the
PSP model with the NQS module (swnqs = 5), which also adds gate and bulk resistances and moves the charge
model's length and width offsets. At 0, the default, the device is quasi-static. The variant rf_startup
keeps rfmode = 1 on XMSU1 with swnqs set to 0 in a copy of the kit's parameter file, which separates the
NQS module from the other changes. With --calibrate the whole calibration bench runs with rfmode = 1 on XMSU1.
"""

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from measure import calmeas
from measure import comp
from measure import waves

ROOT = Path(__file__).resolve().parent.parent
SETTLED_S = 2200e-9
SHARE = 0.95
CLOCK_S = 100e-9
# The first bit trial comes 12.5 cycles after EN_DET
FIRST_TRIAL_S = 1250e-9
START_UP = ["XMSU1"]
BIAS = ["XMB1", "XMB2", "XMB3", "XMB4", "XMSU1", "XMSU2", "XMSU3", "XMSU4", "XMDN", "XMDP"]
# name, devices with rfmode = 1, the kit's own models (else a copy with swnqs = 0)
VARIANTS = [("qs", [], True), ("nqs_startup", START_UP, True), ("rf_startup", START_UP, False), ("nqs_bias", BIAS, True)]
MOS_LIBRARY = "cornerMOSlv.lib"
PARAMETERS = "sg13g2_moslv_parm.lib"
SWNQS = re.compile(r"swnqs\s*=\s*'rfmode \* 5\.0'")


def settle_time(w, vdd):
    """Seconds from EN rising through half supply until NB last rises through 95% of its value at SETTLED_S."""
    time = w["time"]
    if time[-1] < SETTLED_S:
        raise ValueError(f"the run ends at {time[-1]:g} s, before {SETTLED_S:g} s")
    edges = waves.crossings(time, w["en"], vdd / 2)
    if not len(edges):
        raise ValueError("EN never rises")
    final = np.interp(SETTLED_S, time, w["nb"])
    if final < 0.05:
        raise ValueError(f"NB is {final:.3f} V at {SETTLED_S:g} s, so the bias never started")
    inside = (time >= edges[0]) & (time <= SETTLED_S)
    rising = waves.crossings(time[inside], w["nb"][inside], SHARE * final)
    if not len(rising):
        raise ValueError("NB never rises through 95% of its settled value after EN")
    return rising[-1] - edges[0], final


def with_rfmode(netlist, devices):
    """The netlist with rfmode=1 on the named pb_cmp devices, each found exactly once."""
    lines = netlist.splitlines()
    inside, found = False, {name: 0 for name in devices}
    for n, line in enumerate(lines):
        words = line.split()
        if [word.lower() for word in words[:2]] == [".subckt", "pb_cmp"]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0].upper() in found:
            if "rfmode" in line.lower():
                raise ValueError(f"{words[0]} already sets rfmode")
            lines[n] = line.split(";")[0].split("$")[0].rstrip() + " rfmode=1"
            found[words[0].upper()] += 1
    if wrong := [name for name, count in found.items() if count != 1]:
        raise ValueError(f"pb_cmp devices not found exactly once: {', '.join(wrong)}")
    return "\n".join(lines) + "\n"


def without_nqs(header, folder):
    """The header with the kit's models taken from a copy in which swnqs is 0."""
    match = re.search(rf"(?m)^\.lib\s+(\S+)/{re.escape(MOS_LIBRARY)}\s", header)
    if not match:
        raise ValueError(f"the header loads no {MOS_LIBRARY}")
    copy = folder / "models_without_nqs"
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(match[1], copy)
    text, count = SWNQS.subn("swnqs = 0.0", (copy / PARAMETERS).read_text())
    if count < 2:
        raise ValueError(f"{PARAMETERS} sets swnqs from rfmode in {count} models, not in the NMOS and PMOS")
    (copy / PARAMETERS).write_text(text)
    # Every kit path moves to the copy. With the lv library alone moved, ngspice still read the kit's own
    # parameter file through the include inside the lv subcircuits.
    return header.replace(f"{match[1]}/", f"{copy}/")


def simulate(name, header, netlist, folder):
    text = (ROOT / "records/decks/cmp_start.sp").read_text().split("\n", 1)[1].replace("cmp_start.dat", f"{name}.dat")
    (folder / f"{name}.cells.spice").write_text(netlist)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{header}\n.include {name}.cells.spice\n{text}")
    comp.run(deck)
    return waves.read(folder / f"{name}.dat", ["en", "nb"])


def calibrate(header, netlist, folder, vdd):
    """The calibration bench with rfmode = 1 on XMSU1, measured as the mismatch bench's post does."""
    cells = folder / "nqs_startup.cells.spice"
    cells.write_text(with_rfmode(netlist, START_UP))
    text = comp.body(ROOT / "benches/calibrate.sp", folder).replace("calibrate.dat", "nqs_calibrate.dat")
    comp.simulate("nqs_calibrate", header, cells, text, folder)
    values, _ = calmeas.calibration(waves.read(folder / "nqs_calibrate.dat", calmeas.WANTED), vdd)
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--calibrate", action="store_true", help="run the whole calibration with the NQS start-up device")
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    if arguments.calibrate:
        return calibrate(header, netlist, folder, vdd)
    for name, devices, kit_models in VARIANTS:
        models = header if kit_models else without_nqs(header, folder)
        delay, final = settle_time(simulate(name, models, with_rfmode(netlist, devices), folder), vdd)
        print(f"nb_start_ns_{name} = {delay * 1e9:.1f}")
        print(f"nb_start_cycles_{name} = {delay / CLOCK_S:.2f}")
        print(f"nb_margin_cycles_{name} = {(FIRST_TRIAL_S - delay) / CLOCK_S:.2f}")
        print(f"nb_final_v_{name} = {final:.4f}")


if __name__ == "__main__":
    sys.exit(main())
