#!/usr/bin/env python3
"""Loop gain and phase margin of the P detector's two gain boosters, by Tian's probe at each folding cascode's gate.

Each booster holds its folding node F1 or F2 at VCX through the gate of its folding cascode, so its loop runs
from the booster's output CG1 (CG2) through the cascode's gate to the folding node and back into the booster.
The loop has no port, so the command breaks it in a copy of the cell netlist. The folding cascode, found as the
device whose gate is on CG1 and whose source or drain is on F1, gets its gate on a net of its own, a zero-volt
source joins the two sides and a current source feeds the cascode's side. Both P loops stay closed. One AC run
drives the voltage source and one the current source. With x the booster's side and y the cascode's side,
Tv = -v(x)/v(y) in the first run and Ti = i(x)/i(y) in the second, the currents flowing from the break into each
side, and the loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2), Middlebrook's double injection as Tian's method applies it.
The break needs the nets CG1, F1, CG2 and F2 by name, so the drawn detector labels them.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from measure.comp import body, run
from measure.loopgain import NoLoopGain, margins, read

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/pbooster.sp"
CELL = "pb_pdet"
# booster output and folding node of each loop
LOOPS = {1: ("CG1", "F1"), 2: ("CG2", "F2")}


def break_gates(netlist):
    """The cell netlist with each folding cascode's gate moved to a net CGn_BREAK and the probes added."""
    lines = netlist.splitlines()
    starts = [n for n, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{CELL}\b", line)]
    if len(starts) != 1:
        raise ValueError(f"the netlist holds {len(starts)} subcircuits {CELL}, not one")
    end = next((n for n in range(starts[0], len(lines)) if re.match(r"(?i)\.ends\b", lines[n])), None)
    if end is None:
        raise ValueError(f"the subcircuit {CELL} has no .ends")
    probes = []
    for loop, (output, node) in LOOPS.items():
        found = 0
        for n in range(starts[0] + 1, end):
            fields = lines[n].split()
            if len(fields) < 6 or fields[0][0].upper() not in "XM":
                continue
            drain, gate, source = (field.upper() for field in fields[1:4])
            if gate == output and node in (drain, source):
                fields[2] = f"{output}_BREAK"
                lines[n] = " ".join(fields)
                found += 1
        if not found:
            raise ValueError(f"no device of {CELL} has its gate on {output} and its source or drain on {node}")
        probes += [f"vbreak{loop} {output} {output}_BREAK dc 0 ac 0", f"ibreak{loop} 0 {output}_BREAK dc 0 ac 0"]
    return "\n".join(lines[:end] + probes + lines[end:]) + "\n"


def loop_gain(voltage_run, current_run):
    """Loop gain at each frequency, from the voltage run's {x, y} and the current run's {probe} current.

    The probe current is ngspice's, flowing through the zero-volt source from x to y, and the current run injects
    1 A into y. So i(x) = -probe and i(y) = 1 + probe."""
    if np.any(voltage_run["y"] == 0):
        raise ValueError("the voltage run leaves the cascode's gate still")
    return_voltage = -voltage_run["x"] / voltage_run["y"]
    into_x = -current_run["probe"]
    into_y = 1 + current_run["probe"]
    if np.any(into_y == 0):
        raise ValueError("the current run sends no current into the cascode's gate side")
    return_current = into_x / into_y
    return (return_voltage * return_current - 1) / (return_voltage + return_current + 2)


def report(folder):
    """Printed lines of both loops from the four wrdata files in folder."""
    printed = []
    for loop in LOOPS:
        frequency, voltage_run = read(folder / f"booster{loop}_voltage.dat", ("x", "y"))
        frequency_current, current_run = read(folder / f"booster{loop}_current.dat", ("probe",))
        if len(frequency) != len(frequency_current) or not np.allclose(frequency, frequency_current):
            raise ValueError(f"the two runs of booster {loop} have different frequencies")
        gain = loop_gain(voltage_run, current_run)
        printed.append(f"booster{loop}_loop_gain_db = {20 * np.log10(abs(gain[0])):.2f}")

        # A loop with no gain has no margin, and the margin row then reads as not measured and fails
        try:
            crossing, degrees = margins(frequency, gain)
        except NoLoopGain as error:
            printed.append(f"note: booster {loop}: {error}, no phase margin")
            continue
        printed.append(f"booster{loop}_unity_mhz = {crossing / 1e6:.3f}")
        printed.append(f"booster{loop}_pm_deg = {degrees:.2f}")
    return printed


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = folder / "cells_broken.spice"
    netlist.write_text(break_gates(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
    deck = folder / "pbooster.sp"
    deck.write_text(f"* pbooster\n{header}\n.include {netlist}\n{body(DECK, folder)}\n.end\n")
    run(deck)
    print("\n".join(report(folder)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
