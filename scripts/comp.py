#!/usr/bin/env python3
"""Process compensation at one corner: the corner's die beside a typical die at the same supply and temperature.

Each die is calibrated on transistors with pb_sar on Icarus, then its ring runs at the feed word of its own
code. The corner's die runs once more at the typical die's feed word, which is the uncompensated case.
With --drift the corner's die calibrates at the other end of the temperature range and keeps its code
while it runs at the corner's temperature, as a die that warms or cools after start-up does, and the
uncompensated run is left out.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import calmeas
import feed_table
import ringmeas
import waves

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = [(r"\bmos_(ss|ff|sf|fs)\b", "mos_tt"), (r"\bres_(wcs|bcs)\b", "res_typ"), (r"\bcap_(wcs|bcs)\b", "cap_typ"),
           (r"\bhbt_(wcs|bcs)\b", "hbt_typ"), (r"\bdio_(ss|ff)\b", "dio_tt")]
FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector")
WINDOW_S = 50e-9
# The buffers of pb_top are kit cells, which the command's netlist of our own cells leaves out.
STDCELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def typical_header(text):
    """The corner's header with every model section set to typical; temperature and supply stay."""
    for pattern, typical in TYPICAL:
        text = re.sub(pattern, typical, text)
    if re.search(r"\bmos_(ss|ff|sf|fs)|_(wcs|bcs)\b", text) or "mos_tt" not in text:
        raise ValueError("the header still names a corner section, or names no MOS section")
    return text


def body(deck, folder, changes=()):
    """A bench deck less its title, with project paths made whole and the co-simulation file linked here."""
    lines = Path(deck).read_text().splitlines()[1:]
    text = "\n".join(lines)
    text = re.sub(r"(?im)^\.include\s+(\S+)", lambda match: f".include {include(Path(deck).parent / match[1], folder)}", text)
    for name, value in changes:
        text, count = re.subn(rf"(?m)^(\.param .*\b{name}=)\S+", rf"\g<1>{value}", text)
        if not count:
            raise ValueError(f"{deck} has no parameter {name}")
    return text


def include(path, folder):
    """The path to include. A file that loads the RTL is copied with its compiled file linked into the run folder,
    since ngspice lowers the case of sim_args."""
    path = path.resolve()
    text = path.read_text()
    if "sim_args" not in text:
        return path
    for target in re.findall(r'sim_args\s*=\s*\[\s*"\$ROOT/([^"]+)"', text):
        link = folder / Path(target).name.lower()
        link.unlink(missing_ok=True)
        link.symlink_to(ROOT / target)
        text = text.replace(f'"$ROOT/{target}"', f'"./{link.name}"')
    copy = folder / path.name
    copy.write_text(text)
    return copy


def simulate(name, header, netlist, text, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{header}\n.include {netlist}\n.include {STDCELLS}\n{text}\n.end\n")
    run(deck)


def run(deck):
    """Run a deck in its own folder, keep its log beside it and fail on any ngspice error."""
    folder, name = deck.parent, deck.stem
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=3600)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode or FAILURE.search(log):
        match = FAILURE.search(log)
        raise RuntimeError(f"ngspice failed on {deck}: {match[0] if match else 'exit ' + str(result.returncode)}")


def calibrate(name, header, netlist, folder, vdd):
    simulate(name, header, netlist, body(ROOT / "benches/calibrate.sp", folder).replace("calibrate.dat", f"{name}.dat"), folder)
    values, _ = calmeas.calibration(waves.read(folder / f"{name}.dat", calmeas.WANTED), vdd)
    return values


def ring(name, header, netlist, folder, word):
    bits = [(f"word{bit}", (word >> bit) & 1) for bit in range(5)]
    simulate(name, header, netlist, body(ROOT / "benches/ring_run.sp", folder, bits).replace("ring_run.dat", f"{name}.dat"), folder)
    w = waves.read(folder / f"{name}.dat", ["a1", "b1", "vr", "iring"])
    figures = ringmeas.measure(np.column_stack([w["time"], w["a1"], w["b1"], w["vr"]]), WINDOW_S)
    feed = waves.mean(w["time"], w["iring"], w["time"][-1] - WINDOW_S, w["time"][-1])
    return {"frequency": figures.freq_mhz * 1e6, "swing": figures.swing_v, "feed": feed}


def at_temperature(header, temperature):
    text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temperature:g}", header)
    if count != 1:
        raise ValueError("the header has no single .temp line")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--drift", action="store_true", help="calibrate the die at the opposite end of -40 to 125 C")
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    process = os.environ["SIGNOFF_PROCESS"]
    if process not in ("ss", "ff"):
        raise ValueError(f"comp compares an ss or ff die with a typical one, not {process}")
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    typical = typical_header(header)

    temperature = float(os.environ["SIGNOFF_TEMP"])
    start = (125.0 if temperature < 42.5 else -40.0) if arguments.drift else temperature
    die = calibrate("die", at_temperature(header, start), netlist, folder, vdd)
    reference = calibrate("typical", typical, netlist, folder, vdd)
    table = feed_table.check_table(feed_table.FEED_WORDS)
    compensated = ring("ring_die", header, netlist, folder, table[die["code"]])
    target = ring("ring_typical", typical, netlist, folder, table[reference["code"]])
    # The drift rows judge the compensated error only, so the uncompensated ring is not run there.
    uncompensated = None if arguments.drift else ring("ring_uncompensated", header, netlist, folder, table[reference["code"]])

    gap = reference["code"] - die["code"] if process == "ss" else die["code"] - reference["code"]
    error = abs(compensated["frequency"] / target["frequency"] - 1) * 100
    print(f"calibration_temp = {start:g}")
    print(f"code_die = {die['code']}")
    print(f"code_typical = {reference['code']}")
    print(f"code_die_unquantised = {die['code_unquantised']:.3f}")
    print(f"code_typical_unquantised = {reference['code_unquantised']:.3f}")
    print(f"order_gap = {gap}")
    print(f"feed_die_ua = {compensated['feed'] * 1e6:.2f}")
    print(f"feed_typical_ua = {target['feed'] * 1e6:.2f}")
    print(f"ring_die_mhz = {compensated['frequency'] / 1e6:.2f}")
    print(f"ring_typical_mhz = {target['frequency'] / 1e6:.2f}")
    print(f"ring_die_swing_mv = {compensated['swing'] * 1e3:.1f}")
    print(f"freq_error_pct = {error:.2f}")
    if uncompensated:
        spread = abs(uncompensated["frequency"] / target["frequency"] - 1) * 100
        print(f"ring_uncompensated_mhz = {uncompensated['frequency'] / 1e6:.2f}")
        print(f"uncomp_error_pct = {spread:.2f}")


if __name__ == "__main__":
    sys.exit(main())
