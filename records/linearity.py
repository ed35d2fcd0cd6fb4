#!/usr/bin/env python3
"""DNL and INL of pb_dac and pb_feed from DC sweeps on transistors at typical, written to doc/linearity.csv and
doc/linearity.rst.

The two benches run from a scratch configuration under build/linearity that includes signoff/pbias.toml. Given
--dac-data and --feed-data, the script reads saved data files instead of simulating.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from records import scratch_sim
from records.scratch_sim import FAILURE
from records.rst_text import paragraph, table as rst_table

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "linearity"
TABLE = ROOT / "rtl" / "pb_feed_table.svh"
WORDS = 32
BENCHES = {"dac": "linearity_dac", "feed": "linearity_feed"}
CONFIG = """include = "signoff/pbias.toml"

[[bench]]
name = "linearity_dac"
deck = "records/decks/linearity_dac.sp"

[[bench]]
name = "linearity_feed"
deck = "records/decks/linearity_feed.sp"
"""
# A flat step (DNL of -1) still never reverses, so it counts as monotonic within rounding.
MONOTONIC_TOLERANCE = 1e-6
TABLE_ENTRY = re.compile(r"^\s*5'd(\d+):\s*feed_word\s*=\s*5'd(\d+);")


class LinearityError(ValueError):
    pass


def read_sweep(text, source="sweep"):
    """Current in uA and output node voltage at each word 0 to 31 from the bench's data file.

    Each line holds the operating point's scale, the word, the current and the node voltage.
    """
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        try:
            _, word, current, node = (float(field) for field in line.split())
        except ValueError as error:
            raise LinearityError(f"{source}: cannot read '{line.strip()}'") from error
        if word != int(word):
            raise LinearityError(f"{source}: word {word} is not a whole number")
        if int(word) in found:
            raise LinearityError(f"{source}: word {int(word)} appears twice")
        found[int(word)] = (current, node)
    if sorted(found) != list(range(WORDS)):
        missing = sorted(set(range(WORDS)) - set(found))
        extra = sorted(set(found) - set(range(WORDS)))
        raise LinearityError(f"{source}: expected words 0 to {WORDS - 1}, missing {missing}, extra {extra}")
    values = np.array([found[word] for word in range(WORDS)])
    if not np.all(np.isfinite(values)):
        raise LinearityError(f"{source}: a value is not a finite number")
    return values[:, 0], values[:, 1]


def linearity(currents):
    """Endpoint LSB, DNL of the step into each word 1 to 31, endpoint and best-fit INL at each word, in LSB.

    The LSB keeps its sign, so a characteristic that falls with the word has a negative LSB and the same DNL as
    its rising mirror image.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (WORDS,):
        raise LinearityError(f"expected {WORDS} currents, got shape {currents.shape}")
    words = np.arange(WORDS)
    lsb = (currents[-1] - currents[0]) / (WORDS - 1)
    if not abs(lsb) > 1e-6 * np.max(np.abs(currents)):
        raise LinearityError("the current does not change from the first word to the last")
    slope, offset = np.polyfit(words, currents, 1)
    return {
        "lsb": lsb,
        "dnl": np.diff(currents) / lsb - 1,
        "inl": (currents - currents[0] - lsb * words) / lsb,
        "inl_best": (currents - offset - slope * words) / slope,
    }


def worst(values, first_word=0):
    """The value of largest magnitude, with its sign, and its word; the first word wins a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise LinearityError("no finite values to take the worst of")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index + first_word


def read_table(text, source="feed table"):
    """Feed word of each process code 0 to 31 from the case statement of the feed table."""
    words = {}
    for line in text.splitlines():
        match = TABLE_ENTRY.match(line)
        if match:
            code, word = int(match[1]), int(match[2])
            if code in words:
                raise LinearityError(f"{source}: code {code} appears twice")
            words[code] = word
    if sorted(words) != list(range(WORDS)) or not all(0 <= word < WORDS for word in words.values()):
        raise LinearityError(f"{source}: expected feed words 0 to {WORDS - 1} for codes 0 to {WORDS - 1}")
    return np.array([words[code] for code in range(WORDS)])


def summary(currents):
    result = linearity(currents)
    dnl, dnl_word = worst(result["dnl"], first_word=1)
    inl, inl_word = worst(result["inl"])
    inl_best, inl_best_word = worst(result["inl_best"])
    return {**result, "worst_dnl": (dnl, dnl_word), "worst_inl": (inl, inl_word), "worst_inl_best": (inl_best, inl_best_word),
            "monotonic": bool(np.all(result["dnl"] >= -1 - MONOTONIC_TOLERANCE))}


def write_csv(path, sweeps, results, table, origin):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by records/linearity.py from {origin}\n")
        writer = csv.writer(handle)
        writer.writerow(["block", "code", "word", "current_ua", "dnl_lsb", "inl_lsb", "inl_best_lsb"])
        for block in ("dac", "feed"):
            currents, result = sweeps[block][0], results[block]
            for word in range(WORDS):
                dnl = f"{result['dnl'][word - 1]:.6f}" if word else ""
                writer.writerow([block, "", word, f"{currents[word]:.5f}", dnl, f"{result['inl'][word]:.6f}",
                                 f"{result['inl_best'][word]:.6f}"])
        for code, word in enumerate(table):
            writer.writerow(["feed_code", code, word, f"{sweeps['feed'][0][word]:.5f}", "", "", ""])


def record(sweeps, results, table, cpu, origin):
    dac, feed = results["dac"], results["feed"]
    dac_currents, dac_nodes = sweeps["dac"]
    feed_currents, feed_nodes = sweeps["feed"]
    by_code = feed_currents[table]
    falling = "never rises" if np.all(np.diff(by_code) <= 0) else "rises at some code"
    both = "are both monotonic" if dac["monotonic"] and feed["monotonic"] else "are not both monotonic"
    worst_step = max(abs(dac["worst_dnl"][0]), abs(feed["worst_dnl"][0]))
    worst_inl = max(abs(dac["worst_inl"][0]), abs(feed["worst_inl"][0]))

    results_table = rst_table(
        ["DAC", "LSB", "Worst DNL (LSB)", "Worst INL, endpoint (LSB)", "Worst INL, best fit (LSB)", "Monotonic"],
        [[label, f"{abs(result['lsb']):.4f} uA", "{:+.4f} (word {})".format(*result["worst_dnl"]),
          "{:+.4f} (word {})".format(*result["worst_inl"]), "{:+.4f} (word {})".format(*result["worst_inl_best"]),
          "yes" if result["monotonic"] else "no"]
         for label, result in (("pb_dac", dac), ("pb_feed", feed))])
    cpu_table = rst_table(["Bench", "Corner", "CPU seconds"],
                          [[BENCHES[block], "tt", f"{cpu[block]:.1f}" if block in cpu else "not run"] for block in ("dac", "feed")])
    datasheet_table = rst_table(
        ["Parameter", "pb_dac", "pb_feed", "Unit"],
        [["Resolution", "5", "5", "bit"],
         ["LSB", f"{abs(dac['lsb']):.3f}", f"{abs(feed['lsb']):.3f}", "uA"],
         ["Current at word 0", f"{dac_currents[0]:.3f}", f"{feed_currents[0]:.2f}", "uA"],
         ["Current at word 31", f"{dac_currents[-1]:.2f}", f"{feed_currents[-1]:.2f}", "uA"],
         ["DNL, worst", f"{dac['worst_dnl'][0]:+.4f}", f"{feed['worst_dnl'][0]:+.4f}", "LSB"],
         ["INL, worst (endpoint fit)", f"{dac['worst_inl'][0]:+.4f}", f"{feed['worst_inl'][0]:+.4f}", "LSB"],
         ["INL, worst (best fit)", f"{dac['worst_inl_best'][0]:+.4f}", f"{feed['worst_inl_best'][0]:+.4f}", "LSB"]])

    blocks = [
        ".. Generated by records/linearity.py (make linearity); edit the script, not this file",
        "Linearity of the DAC and the feed\n=================================",
        paragraph("""pb_dac and pb_feed are binary-weighted current DACs mirrored from the 100 uA reference through
            pb_bias. pb_dac sinks 31 unit currents of IREF/64 from the compare node, where the SAR search weighs them
            against the copy of the sense current. pb_feed sources a base of 18 units and five binary legs of 2.90 uA
            units into the ring. Its current rises with the feed word, and the feed table of pb_sar maps a rising
            process code onto falling feed words, so the ring's current falls as the code rises."""),
        paragraph(f"""Both were swept over all 32 words by DC operating points on transistors at tt (1.2 V, 27 C), with
            the blocks' schematics, the kit's standard cells of pb_top as the word's buffers and the real 100 uA
            reference of the benches. The die is the nominal one with no mismatch draw, so the figures hold the
            systematic errors alone (finite output resistance, drain and bias shifts). This copy was written from
            {origin}. It is made by"""),
        "::\n\n    make linearity",
        paragraph("""which writes the scratch configuration build/linearity/linearity.toml, runs ``signoff sim`` on
            records/decks/linearity_dac.sp and records/decks/linearity_feed.sp at tt, and writes doc/linearity.csv beside this
            file."""),
        "Bench conditions\n----------------",
        paragraph(f"""pb_dac's output is held at VMID, the voltage at which every trial of the search is decided. VMID
            comes from pb_load ({dac_nodes[0]:.4f} V with its own compare pin unloaded), and a source set to it holds
            the compare node through 100 ohm, so the node moves from {dac_nodes[0]:.4f} to {dac_nodes[-1]:.4f} V over
            the sweep. The feed is off, as while calibrating."""),
        paragraph(f"""pb_feed's output is held at 0.65 V through 100 ohm. That is the supply node of the running ring
            at tt and 27 C with 124 uA in the ring characterisation (doc/ring_frequency.csv, schematic), next to the
            {by_code[7]:.1f} uA that a typical die's code 7 selects here. The node moves from
            {feed_nodes[0]:.4f} to {feed_nodes[-1]:.4f} V over the sweep."""),
        "Method\n------",
        paragraph("""The LSB of each DAC is its endpoint step, the current at word 31 less that at word 0 over 31, in
            that DAC's own unit. DNL at word k is the step from word k-1 to word k in LSB, less one. Endpoint INL at
            word k is the distance from the line through the two end currents, and best-fit INL the distance from the
            least-squares line in LSB of that line's slope. A characteristic that falls with the word gets a negative
            LSB and is measured alike."""),
        "Results\n-------",
        results_table,
        paragraph(f"""Through the feed table, the feed falls from {by_code[0]:.2f} uA at code 0 to {by_code[-1]:.2f} uA
            at code 31 and {falling} with the code. Every current, DNL and INL is in doc/linearity.csv, whose rows
            feed_code give the feed at each process code."""),
        cpu_table,
        paragraph("""The CPU seconds are the user and system time of ``signoff sim`` and of the ngspice run that it
            started."""),
        "Datasheet\n---------",
        ".. datasheet summary begins",
        paragraph(f"""The process code's DAC and the ring's feed DAC {both} at typical. Their worst step error is
            {worst_step:.4f} LSB and their worst endpoint INL {worst_inl:.4f} LSB, on transistors (schematic, nominal
            die) at tt, 1.2 V and 27 C."""),
        datasheet_table,
    ]
    return "\n\n".join(blocks) + "\n"


def run_benches():
    """Run both benches and return their data files and the CPU seconds of each."""
    sweeps, cpu = {}, {}
    for block, bench in BENCHES.items():
        folder, cpu[block] = scratch_sim.run(FOLDER / "linearity.toml", CONFIG, bench, FOLDER / bench)
        if match := FAILURE.search((folder / "run.log").read_text()):
            raise RuntimeError(f"{folder / 'run.log'}: {match[0].strip()}")
        data = folder / f"{bench}.dat"
        sweeps[block] = (data.read_text(), str(data.relative_to(ROOT)))
    return sweeps, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dac-data", help="linearity_dac.dat of a run to read instead of simulating")
    parser.add_argument("--feed-data", help="linearity_feed.dat of a run to read instead of simulating")
    parser.add_argument("--table", default=str(TABLE), help="feed table of pb_sar")
    parser.add_argument("--csv", default=str(ROOT / "doc" / "linearity.csv"))
    parser.add_argument("--record", default=str(ROOT / "doc" / "linearity.rst"))
    arguments = parser.parse_args(argv)
    try:
        if bool(arguments.dac_data) != bool(arguments.feed_data):
            raise LinearityError("give both --dac-data and --feed-data, or neither")
        if arguments.dac_data:
            data = {"dac": (Path(arguments.dac_data).read_text(), arguments.dac_data),
                    "feed": (Path(arguments.feed_data).read_text(), arguments.feed_data)}
            cpu, origin = {}, f"the saved data {arguments.dac_data} and {arguments.feed_data}"
        else:
            data, cpu = run_benches()
            origin = "the linearity_dac and linearity_feed benches (schematic, signoff sim at tt)"
        sweeps = {block: read_sweep(text, source) for block, (text, source) in data.items()}
        results = {block: summary(sweeps[block][0]) for block in sweeps}
        table = read_table(Path(arguments.table).read_text(), arguments.table)
    except (OSError, LinearityError, RuntimeError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    write_csv(arguments.csv, sweeps, results, table, origin)
    Path(arguments.record).write_text(record(sweeps, results, table, cpu, origin))
    for block, result in results.items():
        print(f"{block}_lsb_ua = {abs(result['lsb']):.5g}")
        print(f"{block}_worst_dnl_lsb = {result['worst_dnl'][0]:.4g}")
        print(f"{block}_worst_inl_lsb = {result['worst_inl'][0]:.4g}")
        print(f"{block}_worst_inl_best_lsb = {result['worst_inl_best'][0]:.4g}")
    for block, seconds in cpu.items():
        print(f"{BENCHES[block]}_cpu_seconds = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
