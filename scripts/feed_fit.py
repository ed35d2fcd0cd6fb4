#!/usr/bin/env python3
"""Fit the feed table of pb_sar to the ring's frequency and the sense current, both from schematic runs.

The table is a power law of the code, feed = reference * ((code + 0.5) / centre) ** -exponent, rounded to
feed words. The exponent and the reference current are chosen so that the worst frequency error of an ss or ff
die against a typical die at the same temperature is smallest.
"""

import argparse
import csv
import itertools
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BASE_UA, UNIT_UA, WORDS = 52.3, 2.9, 32
# Sense current of one code step, from the top bench at tt (code 7.235 unquantised at 177.4 uA)
SENSE_PER_CODE_UA = 177.4 / 7.235
CENTRE = 7.7


def read_rows(path):
    with open(path) as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))]
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def ring_table(path):
    """{(process, temperature): (feed currents, frequencies)}"""
    found = {}
    for row in read_rows(path):
        key = (row["process"], int(float(row["temp_c"])))
        found.setdefault(key, []).append((float(row["feed_ua"]), float(row["freq_mhz"])))
    return {key: tuple(np.array(values).T) for key, values in ((key, sorted(values)) for key, values in found.items())}


def sense_table(path):
    return {(row["process"], int(float(row["temp_c"]))): float(row["is_ua"]) for row in read_rows(path)}


def words(reference, exponent):
    codes = np.arange(WORDS)
    feed = reference * ((codes + 0.5) / CENTRE) ** -exponent
    return np.clip(np.round((feed - BASE_UA) / UNIT_UA), 0, WORDS - 1).astype(int)


def frequency(ring, key, word):
    currents, frequencies = ring[key]
    return np.interp(BASE_UA + UNIT_UA * word, currents, frequencies)


def code(sense, key):
    return min(WORDS - 1, int(sense[key] / SENSE_PER_CODE_UA))


def errors(table, ring, sense, start=None):
    """Frequency error in % of each extreme die against a typical die at each temperature. With start, each die
    calibrates at that temperature and then runs at the other, as when the die warms or cools after calibration."""
    found = {}
    temperatures = sorted({temperature for _, temperature in ring})
    for process, temperature in itertools.product(("ss", "ff"), temperatures):
        calibrated = temperature if start is None else start
        die = frequency(ring, (process, temperature), table[code(sense, (process, calibrated))])
        typical = frequency(ring, ("tt", temperature), table[code(sense, ("tt", temperature))])
        found[(process, calibrated, temperature)] = 100 * (die / typical - 1)
    return found


def fit(ring, sense):
    best = None
    for exponent in np.arange(0.0, 0.61, 0.01):
        for reference in np.arange(70.0, 140.1, 1.0):
            table = words(reference, exponent)
            worst = max(abs(value) for value in errors(table, ring, sense).values())
            if best is None or worst < best[0] - 1e-9:
                best = (worst, reference, exponent, table)
    return best


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--ring", default=ROOT / "doc/ring_frequency.csv")
    parser.add_argument("--sense", default=ROOT / "doc/sense_current.csv")
    arguments = parser.parse_args()
    ring, sense = ring_table(arguments.ring), sense_table(arguments.sense)
    worst, reference, exponent, table = fit(ring, sense)
    flat = errors(np.full(WORDS, words(reference, exponent)[code(sense, ("tt", 27))]), ring, sense)
    print(f"reference_ua = {reference:.1f}")
    print(f"exponent = {exponent:.2f}")
    print(f"worst_error_pct = {worst:.2f}")
    print(f"uncompensated_worst_pct = {max(abs(value) for value in flat.values()):.2f}")
    for start, name in ((-40, "cold"), (125, "hot")):
        drift = errors(table, ring, sense, start)
        print(f"drift_{name}_start_worst_pct = {max(abs(value) for value in drift.values()):.2f}")
    print("words = " + ", ".join(map(str, table)))


if __name__ == "__main__":
    sys.exit(main())
