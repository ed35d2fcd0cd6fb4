#!/usr/bin/env python3
"""Process compensation: a die beside a typical die at the same supply and temperature.

Each die is calibrated on transistors with pb_sar on Icarus, then its ring runs at the feed word of its own
code. The corner's die runs once more at the typical die's feed word, which is the uncompensated case.
With --drift the corner's die calibrates at the other end of the temperature range and keeps its code
while it runs at the corner's temperature, as a die that warms or cools after start-up does, and the
uncompensated run is left out. With --skew, at the typical corner, ss, ff, sf and fs dies calibrate in the
skew mode beside a typical die in the same mode. With --mismatch one die, the sample's, calibrates in the skew
mode and its ring runs at the feed word of each mode.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import calmeas
from rtl import feed_table
from measure import ringmeas
from measure import waves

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


def calibrate(name, header, netlist, folder, vdd, skew=False):
    text = body(ROOT / "benches/calibrate.sp", folder, [("skew", int(skew))]).replace("calibrate.dat", f"{name}.dat")
    simulate(name, header, netlist, text, folder)
    wanted = calmeas.WANTED_SKEW if skew else calmeas.WANTED
    values, _ = calmeas.calibration(waves.read(folder / f"{name}.dat", wanted), vdd, skew)
    return values


# Ring runs of this command by header and word. A die whose uncompensated word equals its own would otherwise run
# the same deck twice.
RINGS = {}


def ring(name, header, netlist, folder, word):
    key = (header, str(netlist), word)
    if key not in RINGS:
        RINGS[key] = ring_run(name, header, netlist, folder, word)
    return RINGS[key]


def ring_run(name, header, netlist, folder, word):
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


def die_header(header, process):
    """The typical corner's header made into a die of another process, with the passives of the locked corner of
    that process (wcs for ss, bcs for ff) and typical ones for the skewed dies."""
    text = typical_header(header)
    if process == "tt":
        return text
    passives = {"ss": "wcs", "ff": "bcs"}.get(process, "typ")
    text = re.sub(r"\bmos_tt\b", f"mos_{process}", text)
    for kind in ("res", "cap", "hbt"):
        text = re.sub(rf"\b{kind}_typ\b", f"{kind}_{passives}", text)
    return text


def error_pct(die, reference):
    return (die["frequency"] / reference["frequency"] - 1) * 100


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick the worst of")
    return max(values, key=abs)


def skew_word(values):
    """Feed word of the skew mode for a die's two codes, from the tables pb_sar holds."""
    n_words, p_steps = feed_table.check_skew_tables(feed_table.SKEW_N_WORDS, feed_table.SKEW_P_STEPS)
    return feed_table.skew_word(n_words, p_steps, values["code"], values["code_p"])


SKEWED = ("sf", "fs")
EXTREME = ("ss", "ff")
# The ss and ff dies run their rings at the supply and temperature of their locked corners only, where the skew
# mode's frequency rows judge them. Elsewhere their codes alone serve the P code's order.
EXTREME_POINTS = {"ss": (1.08, -40.0), "ff": (1.32, 125.0)}


def skew_mode(header, netlist, folder, vdd, n_mode=False):
    """Every die of the skew mode beside a typical die in that mode. With n_mode the skewed dies and the typical
    die also run at the N mode's feed word, for the record of what the skew mode mends."""
    if os.environ["SIGNOFF_PROCESS"] != "tt":
        raise ValueError("the skew bench runs its dies from the typical corner")
    if "_mismatch" in header:
        raise ValueError("the skew bench compares nominal dies")
    dies = {process: calibrate(f"skew_{process}", die_header(header, process), netlist, folder, vdd, skew=True)
            for process in ("tt",) + EXTREME + SKEWED}
    point = (round(vdd, 2), float(os.environ["SIGNOFF_TEMP"]))
    ringed = ["tt"] + [process for process in EXTREME if EXTREME_POINTS[process] == point] + list(SKEWED)
    rings = {process: ring(f"ring_skew_{process}", die_header(header, process), netlist, folder,
                           skew_word(dies[process])) for process in ringed}
    typical_word = skew_word(dies["tt"])
    uncompensated = {process: ring(f"ring_flat_{process}", die_header(header, process), netlist, folder, typical_word)
                     for process in SKEWED}

    for process, values in dies.items():
        print(f"code_{process} = {values['code']}")
        print(f"code_p_{process} = {values['code_p']}")
        print(f"code_p_unquantised_{process} = {values['code_p_unquantised']:.3f}")
    for process in ringed:
        print(f"ring_{process}_mhz = {rings[process]['frequency'] / 1e6:.2f}")
    errors = {process: error_pct(rings[process], rings["tt"]) for process in ringed if process != "tt"}
    flat = {process: error_pct(uncompensated[process], rings["tt"]) for process in SKEWED}
    for process, value in errors.items():
        print(f"error_{process}_pct = {value:.2f}")
    for process in SKEWED:
        print(f"uncompensated_{process}_pct = {flat[process]:.2f}")
    if n_mode:
        table = feed_table.check_table(feed_table.FEED_WORDS)
        n_rings = {process: ring(f"ring_n_{process}", die_header(header, process), netlist, folder, table[dies[process]["code"]])
                   for process in ("tt",) + SKEWED}
        for process in SKEWED:
            print(f"n_mode_error_{process}_pct = {error_pct(n_rings[process], n_rings['tt']):.2f}")

    gap = min(dies["tt"]["code_p"] - dies["ss"]["code_p"], dies["ff"]["code_p"] - dies["tt"]["code_p"])
    print(f"p_order_gap = {gap}")
    print(f"skew_error_pct = {abs(worst(errors[process] for process in SKEWED)):.2f}")
    print(f"skew_uncomp_pct = {abs(worst(flat.values())):.2f}")
    if corners := [errors[process] for process in EXTREME if process in errors]:
        print(f"corner_error_pct = {abs(worst(corners)):.2f}")
    print(f"cal_cycles = {max(values['cal_cycles'] for values in dies.values()):.2f}")
    print(f"start_margin_cycles = {min(values['start_margin_cycles'] for values in dies.values()):.2f}")
    print(f"start_margin_p_cycles = {min(values['start_margin_p_cycles'] for values in dies.values()):.2f}")


def mismatch(header, netlist, folder, vdd):
    """One sample's die in the skew mode, its N code, P code and the ring at the feed word of each mode. The ring
    runs leave out the detector, so their devices draw their own mismatch from the sample's seed."""
    values = calibrate("die", header, netlist, folder, vdd, skew=True)
    n_word = feed_table.check_table(feed_table.FEED_WORDS)[values["code"]]
    word = skew_word(values)
    n_ring = ring("ring_n", header, netlist, folder, n_word)
    skew_ring = ring("ring_skew", header, netlist, folder, word)
    for name in ("code", "code_unquantised", "code_p", "code_p_unquantised"):
        print(f"{name} = {values[name]:.4g}")
    print(f"feed_word = {n_word}")
    print(f"feed_word_skew = {word}")
    print(f"ring_mhz = {n_ring['frequency'] / 1e6:.3f}")
    print(f"ring_skew_mhz = {skew_ring['frequency'] / 1e6:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--drift", action="store_true", help="calibrate the die at the opposite end of -40 to 125 C")
    mode.add_argument("--skew", action="store_true", help="ss, ff, sf and fs dies in the skew mode beside a typical die")
    mode.add_argument("--mismatch", action="store_true", help="the sample's die in the skew mode, rings at both modes' words")
    parser.add_argument("--n-mode", action="store_true", help="with --skew, also the N mode's rings of the skewed dies")
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    process = os.environ["SIGNOFF_PROCESS"]
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if arguments.skew:
        return skew_mode(header, netlist, folder, vdd, arguments.n_mode)
    if arguments.mismatch:
        return mismatch(header, netlist, folder, vdd)
    if process not in ("ss", "ff"):
        raise ValueError(f"comp compares an ss or ff die with a typical one, not {process}")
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
