#!/usr/bin/env python3
"""Fit the feed table of pb_sar to the ring's frequency and the sense current, both from schematic runs.

The table is a power law of the code, feed = reference * ((code + 0.5) / centre) ** -exponent, rounded to
feed words. The exponent and the reference current are chosen so that the worst frequency error of an ss or ff
die against a typical die at the same temperature is smallest.

With --skew the tables of the skew mode are fitted instead. The feed follows a product of two power laws,
feed = reference * ((code + 0.5) / centre) ** -exponent * ((code_p + 0.5) / centre_p) ** -exponent_p,
split into a sum of two tables that pb_sar adds, word = clip(n_words[code] + p_steps[code_p], 0, 31). The N
words round the first factor to feed words as above, and the P steps round reference * (second factor - 1) to
signed feed units. The four constants are chosen so that the worst frequency error of an ss, ff, sf or fs die
against a typical die in the skew mode at the same temperature is smallest, every 5 C from -40 to 125 C. Between
the characterised temperatures each sense current follows a parabola through its three values and the ring's
frequency is linear in temperature, so that a table does not just fit the codes of three temperatures. Ties go to
the smaller worst error with each code one LSB off, and then to the smaller RMS error.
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

# Skew mode. The P code is k_P * I_SP over the DAC unit, IREF/64, with pb_pdet's one copy unit beside its
# nine pass units.
DAC_UNIT_UA = 1.5625
K_P = 1 / 9
PROCESSES = ("ss", "tt", "ff", "sf", "fs")
STEP_LIMIT = 31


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


def sense_table(path, column="is_ua"):
    rows = read_rows(path)
    if column not in rows[0]:
        raise ValueError(f"{path}: no column {column}")
    return {(row["process"], int(float(row["temp_c"]))): float(row[column]) for row in rows}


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


def code_p(sense_p, key, k_p):
    return min(WORDS - 1, int(k_p * sense_p[key] / DAC_UNIT_UA))


def skew_tables(reference, exponent, exponent_p, centre_p):
    """N words and P steps of the skew mode from the law's four constants."""
    codes = np.arange(WORDS)
    n_words = words(reference, exponent)
    steps = reference * (((codes + 0.5) / centre_p) ** -exponent_p - 1) / UNIT_UA
    return n_words, np.clip(np.round(steps), -STEP_LIMIT, STEP_LIMIT).astype(int)


def widen(ring, sense, sense_p, step):
    """The ring table and both sense records on a grid of temperatures every step C, the characterised ones
    included. Each sense current follows a parabola through its three characterised temperatures, and the ring's
    frequency is linear in temperature between them."""
    wide = ({}, {}, {})
    for process in PROCESSES:
        levels = sorted(temperature for name, temperature in ring if name == process)
        if len(levels) != 3:
            raise ValueError(f"the ring table holds {len(levels)} temperatures of {process}, not three")
        currents = ring[(process, levels[0])][0]
        if any(not np.array_equal(ring[(process, level)][0], currents) for level in levels):
            raise ValueError(f"the ring table's feed currents of {process} differ between temperatures")
        grid = sorted(set(range(levels[0], levels[-1] + 1, step)) | set(levels))
        frequencies = np.array([ring[(process, level)][1] for level in levels])
        for temperature in grid:
            wide[0][(process, temperature)] = (currents, np.array([np.interp(temperature, levels, column) for column in frequencies.T]))
        for table, found in zip((sense, sense_p), wide[1:]):
            if missing := [level for level in levels if (process, level) not in table]:
                raise ValueError(f"no sense record for {process} at {missing} C")
            parabola = np.polyfit(levels, [table[(process, level)] for level in levels], 2)
            found.update({(process, temperature): float(np.polyval(parabola, temperature)) for temperature in grid})
    return wide


def skew_word(n_words, p_steps, code_n, code_p_value):
    return int(np.clip(n_words[code_n] + p_steps[code_p_value], 0, WORDS - 1))


def dies(ring, sense, sense_p, k_p):
    """[(process, temperature, N code, P code)] of every die in the ring table, the five processes at each
    temperature. A die missing from the ring table or either sense record fails."""
    temperatures = sorted({temperature for _, temperature in ring})
    found = []
    for temperature, process in itertools.product(temperatures, PROCESSES):
        key = (process, temperature)
        for name, table in (("ring", ring), ("sense", sense), ("P sense", sense_p)):
            if key not in table:
                raise ValueError(f"no {name} record for {process} at {temperature} C")
        found.append((process, temperature, code(sense, key), code_p(sense_p, key, k_p)))
    return found


def die_errors(word_of, ring, die_list, offsets=(0, 0)):
    """Frequency error in % of each die against a typical die at the same temperature. word_of(N code, P code)
    gives the feed word, and offsets move each die's codes (not the typical die's) by whole LSBs."""
    typical = {temperature: (code_n, code_p_value) for process, temperature, code_n, code_p_value in die_list
               if process == "tt"}
    found = {}
    for process, temperature, code_n, code_p_value in die_list:
        shifted = [int(np.clip(value + offset, 0, WORDS - 1)) for value, offset in zip((code_n, code_p_value), offsets)]
        die = frequency(ring, (process, temperature), word_of(*shifted))
        target = frequency(ring, ("tt", temperature), word_of(*typical[temperature]))
        found[(process, temperature)] = 100 * (die / target - 1)
    return found


def worst(found):
    """The largest error by magnitude, sign kept."""
    return max(found.values(), key=abs)


def worst_by_process(found):
    """{process: error of largest magnitude over temperature}, sign kept."""
    result = {}
    for (process, _), value in found.items():
        if process not in result or abs(value) > abs(result[process]):
            result[process] = value
    return result


def one_lsb_errors(word_of, ring, die_list, skew=True):
    """Each die's error of largest magnitude with its N code, and in the skew mode its P code, one LSB off."""
    steps = (-1, 0, 1)
    combinations = itertools.product(steps, steps) if skew else ((offset, 0) for offset in steps)
    found = {}
    for offsets in combinations:
        for key, value in die_errors(word_of, ring, die_list, offsets).items():
            if key not in found or abs(value) > abs(found[key]):
                found[key] = value
    return found


def fit_skew(ring, die_list, references=np.arange(70.0, 140.1, 1.0), exponents=np.arange(0.0, 0.61, 0.01),
             exponents_p=np.arange(0.0, 0.61, 0.01), centres_p=np.arange(2.0, 20.01, 0.5)):
    """Grid search of the skew law. Returns (worst error, (reference, exponent, exponent_p, centre_p))."""
    codes_n = np.array([die[2] for die in die_list])
    codes_p = np.array([die[3] for die in die_list])
    table = np.array([frequency(ring, die[:2], np.arange(WORDS)) for die in die_list])
    typical = np.array([next(index for index, other in enumerate(die_list) if other[:2] == ("tt", die[1]))
                        for die in die_list])
    rows = np.arange(len(die_list))
    candidates = []
    for reference in references:
        n_words = np.array([words(reference, exponent) for exponent in exponents])[:, codes_n]
        laws_p = list(itertools.product(exponents_p, centres_p))
        p_steps = np.array([skew_tables(reference, 0.0, exponent_p, centre_p)[1] for exponent_p, centre_p in laws_p])
        feed = np.clip(n_words[:, None, :] + p_steps[None, :, codes_p], 0, WORDS - 1)
        found = table[rows, feed]
        error = np.abs(100 * (found / found[:, :, typical] - 1)).max(axis=2)
        least = error.min()
        for index_n, index_p in zip(*np.nonzero(error <= least + 1e-9)):
            candidates.append((least, (reference, exponents[index_n], *laws_p[index_p])))
    least = min(value for value, _ in candidates)

    # Many constants round to the same tables, so each pair of tables is ranked once.
    tied = {}
    for value, constants in candidates:
        if value <= least + 1e-9:
            tied.setdefault(b"".join(table.tobytes() for table in skew_tables(*constants)), constants)
    tied = list(tied.values())

    def rank(constants):
        n_words, p_steps = skew_tables(*constants)
        word_of = lambda code_n, code_p_value: skew_word(n_words, p_steps, code_n, code_p_value)  # noqa: E731
        exact = die_errors(word_of, ring, die_list)
        shifted = one_lsb_errors(word_of, ring, die_list)
        return (round(abs(worst(shifted)), 9), round(float(np.sqrt(np.mean(np.square(list(exact.values()))))), 9))

    return least, min(tied, key=rank)


def fit_skew_tables(ring, sense, sense_p, k_p=K_P, step=5):
    """The skew fit on the temperature grid. Returns the four constants, the ring table and the dies it was
    judged on."""
    if step:
        ring, sense, sense_p = widen(ring, sense, sense_p, step)
    die_list = dies(ring, sense, sense_p, k_p)
    return fit_skew(ring, die_list)[1], ring, die_list


def report_skew(ring, sense, sense_p, k_p, step):
    characterised = sorted({temperature for _, temperature in ring})
    n_table = fit(ring, sense)[3]
    constants, ring, die_list = fit_skew_tables(ring, sense, sense_p, k_p, step)
    n_words, p_steps = skew_tables(*constants)
    skew_of = lambda code_n, code_p_value: skew_word(n_words, p_steps, code_n, code_p_value)  # noqa: E731
    n_of = lambda code_n, code_p_value: int(n_table[code_n])  # noqa: E731
    skew, n_only = die_errors(skew_of, ring, die_list), die_errors(n_of, ring, die_list)
    skew_shifted = one_lsb_errors(skew_of, ring, die_list)
    n_shifted = one_lsb_errors(n_of, ring, die_list, skew=False)
    reference, exponent, exponent_p, centre_p = constants
    print(f"k_p = {k_p:g}")
    print(f"reference_ua = {reference:.1f}")
    print(f"exponent = {exponent:.2f}")
    print(f"exponent_p = {exponent_p:.2f}")
    print(f"centre_p = {centre_p:.1f}")
    print(f"step_c = {step}")
    print("process  temp_c  code  code_p  word  skew_pct  n_only_pct")
    for process, temperature, code_n, code_p_value in (die for die in die_list if die[1] in characterised):
        print(f"{process:<7}  {temperature:>6}  {code_n:>4}  {code_p_value:>6}  {skew_of(code_n, code_p_value):>4}  "
              f"{skew[(process, temperature)]:>8.2f}  {n_only[(process, temperature)]:>10.2f}")
    for name, found in (("skew", skew), ("n_only", n_only), ("skew_one_lsb", skew_shifted), ("n_only_one_lsb", n_shifted)):
        for process, value in worst_by_process(found).items():
            print(f"{name}_worst_{process}_pct = {value:.2f}")
    print(f"skew_worst_pct = {abs(worst(skew)):.2f}")
    print(f"n_only_worst_pct = {abs(worst(n_only)):.2f}")
    print(f"skew_one_lsb_worst_pct = {abs(worst(skew_shifted)):.2f}")
    print(f"n_only_one_lsb_worst_pct = {abs(worst(n_shifted)):.2f}")
    print("n_words = " + ", ".join(map(str, n_words)))
    print("p_steps = " + ", ".join(map(str, p_steps)))
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--ring", default=ROOT / "doc/ring_frequency.csv")
    parser.add_argument("--sense", default=ROOT / "doc/sense_current.csv")
    parser.add_argument("--sense-p", default=ROOT / "doc/psense_current.csv")
    parser.add_argument("--skew", action="store_true", help="fit the N words and P steps of the skew mode")
    parser.add_argument("--kp", type=float, default=K_P, help="ratio of the P copy to MSP's current")
    parser.add_argument("--step", type=int, default=5, help="temperature step of the skew fit in C, 0 for the characterised ones alone")
    arguments = parser.parse_args()
    ring, sense = ring_table(arguments.ring), sense_table(arguments.sense)
    if arguments.skew:
        if not 0 < arguments.kp < 1:
            raise ValueError(f"k_P of {arguments.kp} is outside 0 to 1")
        return report_skew(ring, sense, sense_table(arguments.sense_p, "isp_ua"), arguments.kp, arguments.step)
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
