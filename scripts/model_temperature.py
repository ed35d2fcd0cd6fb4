#!/usr/bin/env python3
"""Code, feed and ring frequency error from -40 to 125 C at every process, from the detector model.

The blocks run on transistors at -40, 27 and 125 C for each process, at the supply of the ring characterisation. The sense law is fitted to all
three temperatures at once, each other parameter gets a quadratic law through its three values, and the model
then runs pb_sar's search every 5 C.
"""

import argparse
import csv
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import feed_fit
import feed_table
import model_bench
import model_records
import ring_characterise

ROOT = Path(__file__).resolve().parent.parent
PROCESSES = ["ss", "tt", "ff", "sf", "fs"]
BLOCK_TEMPERATURES = [-40, 27, 125]
TEMPERATURES = list(range(-40, 126, 5))
TNOM = 27.0
COLUMNS = ["process", "temp_c", "code", "feed_word", "feed_ua", "freq_error_pct", "code_unquantised"]


def quadratic(temperatures, values, tnom=TNOM):
    """Value at tnom and the first and second temperature coefficients of a parabola through the points."""
    second, first, value = np.polyfit(np.asarray(temperatures, dtype=float) - tnom, values, 2)
    return float(value), float(first), float(second)


def relative(temperatures, values, tnom=TNOM):
    """As quadratic, with coefficients relative to the value at tnom."""
    value, first, second = quadratic(temperatures, values, tnom)
    return value, first / value, second / value


def temperature_model(records):
    """The model's parameters of one process at TNOM with their temperature laws, from the block runs at three
    temperatures. Returns the parameters and the sense law's largest error over those runs."""
    records = sorted(records, key=lambda record: record["temp_c"])
    temperatures = [record["temp_c"] for record in records]
    if sorted(temperatures) != BLOCK_TEMPERATURES or len({record["process"] for record in records}) != 1:
        raise ValueError(f"expected one process at {BLOCK_TEMPERATURES} C, got {temperatures}")
    at_nominal = records[temperatures.index(TNOM)]["parameters"]

    # sense law over all three temperatures
    rows, row_temperatures = [], []
    for record in records:
        found = model_bench.points((Path(record["folder"]) / "model_sense.log").read_text(), "sense_point", 3)
        rows.append(found)
        row_temperatures += [record["temp_c"]] * len(found)
    sense, fit_error = model_bench.fit_sense(np.vstack(rows), row_temperatures, tnom=TNOM)
    law = {"tnom": TNOM} | sense

    # copy ratio against that law, at the drain that the op-amp held
    ratios = [record["operating"]["copy"] / float(model_bench.sense_law(model_bench.VREF_G, record["operating"]["core_nodes"]["x"],
                                                                        record["temp_c"], law)) for record in records]
    units = [record["parameters"]["iref"] / 64 * (1 + record["parameters"]["unit_error"]) for record in records]
    vmids = [record["parameters"]["vmid_ratio"] * record["vdd"] for record in records]
    ratio, ratio_tc1, ratio_tc2 = relative(temperatures, ratios)
    unit, unit_tc1, unit_tc2 = relative(temperatures, units)
    r_load, r_load_tc1, r_load_tc2 = relative(temperatures, [record["parameters"]["r_load"] for record in records])
    vmid, vmid_tc1, vmid_tc2 = quadratic(temperatures, vmids)
    offset, offset_tc1, offset_tc2 = quadratic(temperatures, [record["parameters"]["offset"] for record in records])

    parameters = law | {
        "opamp_offset": at_nominal["opamp_offset"],
        "ratio": ratio, "ratio_tc1": ratio_tc1, "ratio_tc2": ratio_tc2,
        "iref": at_nominal["iref"], "unit_error": unit / (at_nominal["iref"] / 64) - 1, "unit_tc1": unit_tc1, "unit_tc2": unit_tc2,
        "r_load": r_load, "r_load_tc1": r_load_tc1, "r_load_tc2": r_load_tc2,
        "vmid_ratio": vmid / records[0]["vdd"], "vmid_tc1": vmid_tc1, "vmid_tc2": vmid_tc2, "r_mid": at_nominal["r_mid"],
        "offset": offset, "offset_tc1": offset_tc1, "offset_tc2": offset_tc2,
    } | {f"bit_error{bit}": at_nominal[f"bit_error{bit}"] for bit in range(model_bench.BITS)}
    return parameters, fit_error


def feed_words(path):
    """The feed word of each code, read from pb_sar's table."""
    found = {int(code): int(word) for code, word in re.findall(r"5'd(\d+):\s*feed_word\s*=\s*5'd(\d+);", Path(path).read_text())}
    if sorted(found) != list(range(model_bench.WORDS)):
        raise ValueError(f"{path} does not give a feed word for each code 0 to 31")
    return [found[code] for code in range(model_bench.WORDS)]


def ring_frequency(ring, process, temperature, current):
    """Ring frequency at a feed current, linear in the current between the characterised feeds and linear in
    temperature between the characterised temperatures. None where the characterisation has no such process
    or does not reach the temperature."""
    levels = sorted(level for name, level in ring if name == process)
    if not levels or not levels[0] <= temperature <= levels[-1]:
        return None
    at = [np.interp(current, *ring[(process, level)]) for level in levels]
    return float(np.interp(temperature, levels, at))


def frequency_errors(rows, ring):
    """Frequency error in % of each row against the typical die's row at the same temperature, signed."""
    typical = {row["temp_c"]: row for row in rows if row["process"] == "tt"}
    for row in rows:
        die = ring_frequency(ring, row["process"], row["temp_c"], row["feed_ua"])
        reference = typical.get(row["temp_c"])
        target = reference and ring_frequency(ring, "tt", row["temp_c"], reference["feed_ua"])
        row["freq_error_pct"] = None if die is None or target is None else 100 * (die / target - 1)
    return rows


def sweep(work, models, vdd, jobs):
    """Code and unquantised code of the model at each process and temperature."""
    points = [(process, temperature) for process in models for temperature in TEMPERATURES]

    def one(point):
        process, temperature = point
        folder = work / "search" / f"{process}_{temperature}"
        folder.mkdir(parents=True, exist_ok=True)
        code, trials = model_bench.run_search(folder, "model_search", models[process], vdd, temperature)[0]
        return code, model_bench.unquantised(trials, code)

    with ThreadPoolExecutor(jobs) as pool:
        return dict(zip(points, pool.map(one, points)))


def table(rows, fit_errors):
    lines = [
        "=======  ==============  ==============  ==============  ===================  ==============",
        "Process  Code at -40 C   Code at 25 C    Code at 125 C   Worst error (%)      Sense law (%)",
        "=======  ==============  ==============  ==============  ===================  ==============",
    ]
    for process in PROCESSES:
        mine = {row["temp_c"]: row for row in rows if row["process"] == process}
        errors = [abs(row["freq_error_pct"]) for row in mine.values() if row["freq_error_pct"] is not None]
        worst = f"{max(errors):.2f}" if errors else "not characterised"
        cells = [f"{mine[temperature]['code']} ({mine[temperature]['code_unquantised']:.2f})" for temperature in (-40, 25, 125)]
        lines.append(f"{process:<7}  " + "  ".join(f"{cell:<14}" for cell in cells) + f"  {worst:<19}  {fit_errors[process] * 100:.2f}")
    lines.append(lines[0])
    return "\n".join(lines)


def order_faults(rows):
    """Temperatures at which the codes of ss, tt and ff are not distinct and in that order."""
    codes = {(row["process"], row["temp_c"]): row["code"] for row in rows}
    return [temperature for temperature in TEMPERATURES
            if not codes[("ss", temperature)] < codes[("tt", temperature)] < codes[("ff", temperature)]]


def section(rows, fit_errors, vdd, command):
    worst = max((abs(row["freq_error_pct"]), row["process"], row["temp_c"]) for row in rows if row["freq_error_pct"] is not None)
    faults = order_faults(rows)
    codes = [row["code"] for row in rows]
    uncharacterised = sorted({row["process"] for row in rows if row["freq_error_pct"] is None}, key=PROCESSES.index)
    missing = (f" The characterisation holds no ring at {' and '.join(uncharacterised)}, so those rows of"
               " doc/model_temperature.csv have no frequency error." if uncharacterised else "")
    order = ("The codes of ss, tt and ff are distinct and in that order at every temperature."
             if not faults else f"The codes of ss, tt and ff are not distinct and in order at {', '.join(map(str, faults))} C.")
    return f"""Temperature sweep
-----------------

``{command}`` ran the block extraction of the model bench on transistors (extracted pb_core, every other
block its schematic) at -40, 27 and 125 C for each of ss, tt, ff, sf and fs at {vdd:g} V, with wcs passives beside
ss, bcs beside ff and typical passives otherwise. The sense law was fitted to the 27 sense points of the three
temperatures at once (threshold, slope, DIBL, threshold temperature coefficient and mobility exponent), and
every other parameter was given a parabola through its three values. The model then ran pb_sar's search at
every 5 C from -40 to 125 C. The codes span {min(codes)} to {max(codes)}. {order}

The feed word of each code is read from rtl/pb_feed_table.svh, and its current is the nominal current of pb_feed
for that word (a base of {feed_table.BASE_UA} uA and units of {feed_table.UNIT_UA} uA, as in
scripts/feed_table.py). The ring frequency at that current is interpolated in doc/ring_frequency.csv, linearly in
the feed current and linearly in temperature between -40, 27 and 125 C, and compared with a typical die's ring at
its own code and the same temperature.{missing} The largest error is {worst[0]:.2f}% ({worst[1]} at
{worst[2]} C), against the specification's 12%.

{table(rows, fit_errors)}

The codes are from the model, with the unquantised code in parentheses. The worst error is the largest
frequency error of the process over the sweep, and the last column is the largest error of the sense law
against the 27 transistor points of its process."""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--work", default=str(ROOT / "build" / "model_temperature"))
    parser.add_argument("--csv", default=str(ROOT / "doc" / "model_temperature.csv"))
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    work = Path(arguments.work)

    vdd = ring_characterise.VDD
    corners = [(process, process, vdd, TNOM) for process in PROCESSES]
    records = model_records.block_runs(work, corners, "python3 scripts/model_bench.py --blocks", BLOCK_TEMPERATURES, arguments.jobs)
    models, fit_errors = {}, {}
    for process in PROCESSES:
        models[process], fit_errors[process] = temperature_model([record for record in records if record["process"] == process])

    codes = sweep(work, models, vdd, arguments.jobs)
    table_words = feed_words(ROOT / "rtl" / "pb_feed_table.svh")
    rows = []
    for (process, temperature), (code, value) in codes.items():
        word = table_words[code]
        rows.append({"process": process, "temp_c": temperature, "code": code, "code_unquantised": value,
                     "feed_word": word, "feed_ua": feed_table.BASE_UA + feed_table.UNIT_UA * word})
    rows = frequency_errors(rows, feed_fit.ring_table(ROOT / "doc" / "ring_frequency.csv"))

    with open(arguments.csv, "w", newline="") as handle:
        handle.write("# Generated by scripts/model_temperature.py (make model-temperature) from the detector model, "
                     f"parameters from block runs on transistors at -40, 27 and 125 C, {vdd:g} V\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            error = row["freq_error_pct"]
            writer.writerow([row["process"], row["temp_c"], row["code"], row["feed_word"], f"{row['feed_ua']:.1f}",
                             "" if error is None else f"{error:.2f}", f"{row['code_unquantised']:.3f}"])
    model_records.write_section("model-temperature", section(rows, fit_errors, vdd, "make model-temperature"))
    (work / "models.json").write_text(json.dumps(models, indent=1))
    faults = order_faults(rows)
    print(f"order_faults = {len(faults)}")
    print(f"worst_freq_error_pct = {max(abs(row['freq_error_pct']) for row in rows if row['freq_error_pct'] is not None):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
