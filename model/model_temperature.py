#!/usr/bin/env python3
"""Code, feed and ring frequency error from -40 to 125 C at every process, from the detector model.

The blocks run on transistors at -40, 27 and 125 C for each process, at the supply of the ring characterisation.
Each sense law, MS's and MSP's, is fitted to all three temperatures at once, each other parameter gets a
quadratic law through its three values, and the model then runs pb_sar's N search and the skew mode's P search
every 5 C. The N mode feeds from the N code, the skew mode from both codes. The worst point of each mode is then
run once more on transistors, by the skew bench's record variant skew_n_mode at that temperature.
"""

import argparse
import csv
import json
import os
import re
import shlex
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import comp
from records import bench_cpu
from records import feed_fit
from records import run_log
from rtl import feed_table
from model import model_bench
from model import model_records
from records import ring_characterise
from records.rst_text import paragraph, table as rst_table

ROOT = Path(__file__).resolve().parent.parent
PROCESSES = ["ss", "tt", "ff", "sf", "fs"]
BLOCK_TEMPERATURES = [-40, 27, 125]
TEMPERATURES = list(range(-40, 126, 5))
TNOM = 27.0
COLUMNS = ["process", "temp_c", "code", "feed_word", "feed_ua", "freq_error_pct", "code_unquantised",
           "code_p", "code_p_unquantised", "skew_word", "skew_feed_ua", "skew_error_pct"]
# Each mode's error column, its name, and the skew_n_mode figure of a die's error in that mode
MODES = {"freq_error_pct": ("N mode", "n_mode_error_{}_pct"), "skew_error_pct": ("skew mode", "error_{}_pct")}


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

    p_parameters, p_fit_error = p_temperature_model(records, at_nominal)
    parameters = law | p_parameters | {
        "opamp_offset": at_nominal["opamp_offset"],
        "ratio": ratio, "ratio_tc1": ratio_tc1, "ratio_tc2": ratio_tc2,
        "iref": at_nominal["iref"], "unit_error": unit / (at_nominal["iref"] / 64) - 1, "unit_tc1": unit_tc1, "unit_tc2": unit_tc2,
        "r_load": r_load, "r_load_tc1": r_load_tc1, "r_load_tc2": r_load_tc2,
        "vmid_ratio": vmid / records[0]["vdd"], "vmid_tc1": vmid_tc1, "vmid_tc2": vmid_tc2, "r_mid": at_nominal["r_mid"],
        "offset": offset, "offset_tc1": offset_tc1, "offset_tc2": offset_tc2,
    } | {f"bit_error{bit}": at_nominal[f"bit_error{bit}"] for bit in range(model_bench.BITS)}
    return parameters, {"n": fit_error, "p": p_fit_error}


def p_temperature_model(records, at_nominal):
    """The P detector's part of temperature_model: MSP's law over the three temperatures, k_P relative to it at
    the nodes that the loops held with a parabola in temperature, and the loops' offsets at TNOM. Without a
    simulated pb_pdet, k_P and the offsets are the model bench's defaults at every temperature."""
    rows, row_temperatures = [], []
    for record in records:
        found = model_bench.points((Path(record["folder"]) / "model_psense.log").read_text(), "psense_point", 3)
        rows.append(found)
        row_temperatures += [record["temp_c"]] * len(found)
    sense, fit_error = model_bench.fit_sense(np.vstack(rows), row_temperatures, tnom=TNOM)
    parameters = model_bench.p_names(sense)
    simulated = [record["operating"]["copy_p"] is not None for record in records]
    if not any(simulated):
        return parameters | model_bench.P_DEFAULTS | {"ratio_p_tc1": 0.0, "ratio_p_tc2": 0.0}, fit_error
    if not all(simulated):
        raise ValueError("pb_pdet's copy was simulated at some temperatures of the process and not at others")

    law = model_bench.p_law({"tnom": TNOM} | parameters)
    ratios = []
    for record in records:
        nodes = record["operating"]["p_nodes"]
        offsets = {"source_offset": nodes["s_p"] - nodes["vref_g"], "drain_offset": nodes["d_p"] - nodes["vref_d"]}
        bias = model_bench.p_bias(offsets, nodes["vref_g"], nodes["vref_d"])
        ratios.append(record["operating"]["copy_p"] / float(model_bench.sense_law(*bias, record["temp_c"], law)))
    ratio, ratio_tc1, ratio_tc2 = relative([record["temp_c"] for record in records], ratios)
    offsets = {name: at_nominal[name] for name in ("source_offset", "drain_offset")}
    return parameters | offsets | {"ratio_p": ratio, "ratio_p_tc1": ratio_tc1, "ratio_p_tc2": ratio_tc2}, fit_error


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


def frequency_errors(rows, ring, feed="feed_ua", error="freq_error_pct"):
    """Frequency error in % of each row against the typical die's row at the same temperature, signed. feed and
    error name the row's feed current and the error it gets."""
    typical = {row["temp_c"]: row for row in rows if row["process"] == "tt"}
    for row in rows:
        die = ring_frequency(ring, row["process"], row["temp_c"], row[feed])
        reference = typical.get(row["temp_c"])
        target = reference and ring_frequency(ring, "tt", row["temp_c"], reference[feed])
        row[error] = None if die is None or target is None else 100 * (die / target - 1)
    return rows


def skew_lists(source):
    """The skew mode's N words and P steps, from pb_sar's lists in rtl/feed_table.py or from the feed fit."""
    if source == "feed_table":
        return feed_table.check_skew_tables(feed_table.SKEW_N_WORDS, feed_table.SKEW_P_STEPS)
    if source != "fit":
        raise ValueError(f"unknown source of the skew tables: {source}")
    ring = feed_fit.ring_table(ROOT / "doc" / "ring_frequency.csv")
    sense, sense_p = (feed_fit.sense_table(ROOT / "doc" / name, column)
                      for name, column in (("sense_current.csv", "is_ua"), ("psense_current.csv", "isp_ua")))
    return feed_fit.skew_tables(*feed_fit.fit_skew_tables(ring, sense, sense_p)[0])


def sweep(work, models, vdd, jobs):
    """Code and unquantised code of the model's N and P searches at each process and temperature."""
    points = [(process, temperature, p_search) for process in models for temperature in TEMPERATURES for p_search in (False, True)]

    def one(point):
        process, temperature, p_search = point
        folder = work / "search" / (f"{process}_{temperature}" + ("_p" if p_search else ""))
        folder.mkdir(parents=True, exist_ok=True)
        name = "model_search_p" if p_search else "model_search"
        code, trials = model_bench.run_search(folder, name, models[process], vdd, temperature, p_search=p_search)[0]
        return code, model_bench.unquantised(trials, code)

    with ThreadPoolExecutor(jobs) as pool:
        found = dict(zip(points, pool.map(one, points)))
    return {(process, temperature): (found[(process, temperature, False)], found[(process, temperature, True)])
            for process, temperature, _ in points}


def worst_error(rows, process, key):
    errors = [abs(row[key]) for row in rows if row["process"] == process and row[key] is not None]
    return f"{max(errors):.2f}" if errors else "not characterised"


def table(rows, fit_errors):
    lines = [
        "=======  ==============  ==============  ==============  ===================  ==============",
        "Process  Code at -40 C   Code at 25 C    Code at 125 C   Worst error (%)      Sense law (%)",
        "=======  ==============  ==============  ==============  ===================  ==============",
    ]
    for process in PROCESSES:
        mine = {row["temp_c"]: row for row in rows if row["process"] == process}
        cells = [f"{mine[temperature]['code']} ({mine[temperature]['code_unquantised']:.2f})" for temperature in (-40, 25, 125)]
        lines.append(f"{process:<7}  " + "  ".join(f"{cell:<14}" for cell in cells)
                     + f"  {worst_error(rows, process, 'freq_error_pct'):<19}  {fit_errors[process]['n'] * 100:.2f}")
    lines.append(lines[0])
    return "\n".join(lines)


def skew_table(rows, fit_errors):
    lines = [
        "=======  ===============  ===============  ===============  ==========  ==========  ===============",
        "Process  P code at -40 C  P code at 25 C   P code at 125 C  N mode (%)  Skew (%)    P sense law (%)",
        "=======  ===============  ===============  ===============  ==========  ==========  ===============",
    ]
    for process in PROCESSES:
        mine = {row["temp_c"]: row for row in rows if row["process"] == process}
        cells = [f"{mine[temperature]['code_p']} ({mine[temperature]['code_p_unquantised']:.2f})" for temperature in (-40, 25, 125)]
        lines.append(f"{process:<7}  " + "  ".join(f"{cell:<15}" for cell in cells)
                     + f"  {worst_error(rows, process, 'freq_error_pct'):<10}  {worst_error(rows, process, 'skew_error_pct'):<10}"
                     + f"  {fit_errors[process]['p'] * 100:.2f}")
    lines.append(lines[0])
    return "\n".join(lines)


def order_faults(rows, key="code"):
    """Temperatures at which the codes (N, or P with key code_p) of ss, tt and ff are not distinct and in that order."""
    codes = {(row["process"], row["temp_c"]): row[key] for row in rows}
    return [temperature for temperature in TEMPERATURES
            if not codes[("ss", temperature)] < codes[("tt", temperature)] < codes[("ff", temperature)]]


def worst_row(rows, key):
    return max((abs(row[key]), row["process"], row["temp_c"]) for row in rows if row[key] is not None)


def worst_points(rows):
    """The row of each mode's largest error, of either sign."""
    points = {}
    for key in MODES:
        _, process, temperature = worst_row(rows, key)
        points[key] = next(row for row in rows if row["process"] == process and row["temp_c"] == temperature)
    return points


def bench_figure(key, process, vdd, temperature):
    """The skew_n_mode figure of a die's error in a mode at a point. The bench rings sf and fs in both modes, and
    ss or ff in the skew mode only at the supply and temperature of their locked corner."""
    ringed = set(comp.SKEWED)
    if key == "skew_error_pct":
        ringed |= {die for die, point in comp.EXTREME_POINTS.items() if point == (round(vdd, 2), float(temperature))}
    if process not in ringed:
        raise ValueError(f"the model's worst point in the {MODES[key][0]} is {process} at {temperature:g} C and {vdd:g} V,"
                         f" where the skew bench rings no {process} die in that mode, so there is no transistor figure"
                         " to check it against")
    return MODES[key][1].format(process)


def bench_figures(log, key, process):
    """A die's error in the mode and its codes, from the command.log of a skew_n_mode run."""
    names = [MODES[key][1].format(process), f"code_{process}", f"code_p_{process}", f"code_p_unquantised_{process}"]
    found = run_log.figures(log, names)
    if any(found[name] != int(found[name]) for name in names[1:3]):
        raise ValueError(f"{log}: the codes of {process} are no integers")
    return {"error": found[names[0]], "code": int(found[names[1]]), "code_p": int(found[names[2]]),
            "code_p_unquantised": found[names[3]]}


def transistor_check(points, vdd, work, jobs):
    """Run skew_n_mode on transistors at tt, the sweep's supply and each worst point's temperature, once a
    temperature, and return each mode's point with the transistors' figures, the commands and their CPU seconds."""
    for key, row in points.items():
        bench_figure(key, row["process"], vdd, row["temp_c"])
    folder = work / "check"
    folder.mkdir(parents=True, exist_ok=True)

    def one(temperature):
        out = folder / f"temp_{temperature:g}"
        command = ["signoff", "sim", "signoff/pbias.toml", "skew_n_mode", "--corner", "tt", "--at", f"vdd={vdd:g}",
                   "--at", f"temp={temperature:g}", "--out", os.path.relpath(out, ROOT)]
        print(shlex.join(command), flush=True)
        log = folder / f"temp_{temperature:g}.log"
        cpu, _, status = bench_cpu.measure(command, log)
        logs = sorted((out / "spec" / "skew_n_mode").glob("*/command.log"))
        if status or len(logs) != 1:
            summary = log.read_text().split("\n")[0]
            raise RuntimeError(f"the skew_n_mode run at {temperature:g} C failed ({summary}); see {log}")
        return shlex.join(command), logs[0], cpu

    temperatures = sorted({row["temp_c"] for row in points.values()})
    with ThreadPoolExecutor(jobs) as pool:
        futures = {temperature: pool.submit(one, temperature) for temperature in temperatures}
        try:
            runs = {temperature: future.result() for temperature, future in futures.items()}
        except (OSError, RuntimeError):
            # the check fails whatever the other runs give, so those not started are dropped
            pool.shutdown(cancel_futures=True)
            raise
    found = {key: {"row": row, "bench": bench_figures(runs[row["temp_c"]][1], key, row["process"])}
             for key, row in points.items()}
    return {"points": found, "commands": [command for command, _, _ in runs.values()],
            "cpu": sum(cpu for _, _, cpu in runs.values()),
            "source": run_log.netlists(log.parent.parent for _, log, _ in runs.values())}


def check_lines(check):
    return [f"{MODES[key][0]} worst point {found['row']['process']} at {found['row']['temp_c']:g} C:"
            f" model {found['row'][key]:+.2f}% with codes {found['row']['code']} and {found['row']['code_p']},"
            f" transistors {found['bench']['error']:+.2f}% with codes {found['bench']['code']} and {found['bench']['code_p']}"
            for key, found in check["points"].items()]


def check_text(check, vdd):
    """The record of the worst points on transistors."""
    rows = []
    for key, found in check["points"].items():
        row, bench = found["row"], found["bench"]
        rows.append([MODES[key][0].capitalize(), f"{row['process']} at {row['temp_c']:g} C", f"{row[key]:+.2f}",
                     f"{row['code']} ({row['code_unquantised']:.2f}), {row['code_p']} ({row['code_p_unquantised']:.2f})",
                     f"{bench['error']:+.2f}", f"{bench['code']}, {bench['code_p']} ({bench['code_p_unquantised']:.2f})"])
    commands = "\n".join(f"    {command}" for command in check["commands"])
    return "\n\n".join([
        "Worst points on transistors\n~~~~~~~~~~~~~~~~~~~~~~~~~~~",
        paragraph(f"""The worst point of each mode was run again on transistors at {vdd:g} V by the skew bench's record
            variant skew_n_mode, which calibrates a typical, an ss, an ff, an sf and an fs die in the skew mode and runs
            the rings of the typical, sf and fs dies at the feed word of each mode. Each temperature ran once, on
            {check['source']}, with"""),
        f"::\n\n{commands}",
        rst_table(["Mode", "Worst point", "Model (%)", "Model codes", "Transistors (%)", "Transistor codes"], rows),
        paragraph(f"""The errors are the die's ring frequency against the typical die's at the same point, the model's
            interpolated in the ring characterisation and the transistors' from the calibrated dies' own rings. The
            codes are the N code and the P code, with the unquantised code in parentheses where the bench gives one.
            The runs took {check['cpu']:,.0f} s of CPU, the user and system time of signoff sim and the simulations it
            started."""),
    ])


def section(rows, fit_errors, vdd, command, tables_source, models, check):
    worst, worst_skew = worst_row(rows, "freq_error_pct"), worst_row(rows, "skew_error_pct")
    faults, faults_p = order_faults(rows), order_faults(rows, "code_p")
    codes, codes_p = [row["code"] for row in rows], [row["code_p"] for row in rows]
    uncharacterised = sorted({row["process"] for row in rows if row["freq_error_pct"] is None}, key=PROCESSES.index)
    missing = (f" The characterisation holds no ring at {' and '.join(uncharacterised)}, so those rows of"
               " doc/model_temperature.csv have no frequency error." if uncharacterised else "")
    order = ("The codes of ss, tt and ff are distinct and in that order at every temperature."
             if not faults else f"The codes of ss, tt and ff are not distinct and in order at {', '.join(map(str, faults))} C.")
    order_p = ("The P codes of ss, tt and ff are distinct and in that order at every temperature."
               if not faults_p else f"The P codes of ss, tt and ff are not distinct and in order at {', '.join(map(str, faults_p))} C.")
    ratios = sorted({f"{model['ratio_p']:.4f}" for model in models.values()})
    if all(model["source_offset"] == 0 and model["drain_offset"] == 0 and model["ratio_p_tc1"] == 0 for model in models.values()):
        copy = (f"The simulated netlist held no pb_pdet, so k_P is {' and '.join(ratios)} at every temperature and the P"
                " loops have no offset. The P codes follow the bare device with that ratio.")
    else:
        copy = ("k_P and the P loops' offsets are from pb_pdet's copy into a compare node held at VMID, k_P with a"
                f" parabola in temperature ({', '.join(ratios)} at {TNOM:g} C over the processes).")
    source = {"feed_table": "the lists SKEW_N_WORDS and SKEW_P_STEPS of rtl/feed_table.py",
              "fit": "the lists that ``records/feed_fit.py --skew`` fits"}[tables_source]
    skew = textwrap.fill(
        f"In the skew mode the model ran the P search as well, with MSP's law fitted in the same way to its 27 points"
        f" of the three temperatures. {copy} The P codes span {min(codes_p)} to {max(codes_p)}. {order_p} The feed word"
        f" is the sum of the N word of the N code and the P step of the P code, clipped to 0 to 31, from {source}, and"
        f" the typical die uses its own codes in the same tables. The largest error in the skew mode is"
        f" {worst_skew[0]:.2f}% ({worst_skew[1]} at {worst_skew[2]} C), where the N mode's is {worst[0]:.2f}%.", 115)
    return f"""Temperature sweep
-----------------

``{command}`` ran the block extraction of the model bench on transistors (extracted pb_core and pb_pdet,
every other block its schematic) at -40, 27 and 125 C for each of ss, tt, ff, sf and fs at {vdd:g} V, with wcs passives beside
ss, bcs beside ff and typical passives otherwise. The sense law was fitted to the 27 sense points of the three
temperatures at once (threshold, slope, DIBL, threshold temperature coefficient and mobility exponent), and
every other parameter was given a parabola through its three values. The model then ran pb_sar's search at
every 5 C from -40 to 125 C. The codes span {min(codes)} to {max(codes)}. {order}

The feed word of each code is read from rtl/pb_feed_table.svh, and its current is the nominal current of pb_feed
for that word (a base of {feed_table.BASE_UA} uA and units of {feed_table.UNIT_UA} uA, as in
rtl/feed_table.py). The ring frequency at that current is interpolated in doc/ring_frequency.csv, linearly in
the feed current and linearly in temperature between -40, 27 and 125 C, and compared with a typical die's ring at
its own code and the same temperature.{missing} The largest error is {worst[0]:.2f}% ({worst[1]} at
{worst[2]} C), against the specification's 12%.

{table(rows, fit_errors)}

The codes are from the model, with the unquantised code in parentheses. The worst error is the largest
frequency error of the process over the sweep, and the last column is the largest error of the sense law
against the 27 transistor points of its process.

{skew}

{skew_table(rows, fit_errors)}

The P codes are from the model, with the unquantised code in parentheses. The two error columns give the largest
frequency error of the process over the sweep in each mode, and the last column the largest error of MSP's law
against its 27 transistor points.

{check_text(check, vdd)}"""


def write_csv(path, rows, vdd):
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by model/model_temperature.py (make model-temperature) from the detector model, "
                     f"parameters from block runs on transistors at -40, 27 and 125 C, {vdd:g} V\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            errors = ["" if row[key] is None else f"{row[key]:.2f}" for key in ("freq_error_pct", "skew_error_pct")]
            writer.writerow([row["process"], row["temp_c"], row["code"], row["feed_word"], f"{row['feed_ua']:.1f}",
                             errors[0], f"{row['code_unquantised']:.3f}", row["code_p"], f"{row['code_p_unquantised']:.3f}",
                             row["skew_word"], f"{row['skew_feed_ua']:.1f}", errors[1]])


def read_csv(path):
    """The rows of a CSV that this script wrote, with the codes and errors that the check needs."""
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = []
    for number, line in enumerate(csv.DictReader(lines), 1):
        try:
            rows.append({"process": line["process"], "temp_c": int(line["temp_c"]), "code": int(line["code"]),
                         "code_unquantised": float(line["code_unquantised"]), "code_p": int(line["code_p"]),
                         "code_p_unquantised": float(line["code_p_unquantised"])}
                        | {key: float(line[key]) if line[key] else None for key in MODES})
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: row {number} after the header cannot be read ({error})") from None
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return rows


def full_run(arguments):
    work = Path(arguments.work)
    vdd = ring_characterise.VDD
    corners = [(process, process, vdd, TNOM) for process in PROCESSES]
    records = model_records.block_runs(work, corners, "python3 -m model.model_bench --blocks --skew", BLOCK_TEMPERATURES, arguments.jobs)
    models, fit_errors = {}, {}
    for process in PROCESSES:
        models[process], fit_errors[process] = temperature_model([record for record in records if record["process"] == process])

    codes = sweep(work, models, vdd, arguments.jobs)
    table_words = feed_words(ROOT / "rtl" / "pb_feed_table.svh")
    n_words, p_steps = skew_lists(arguments.skew_tables)
    rows = []
    for (process, temperature), ((code, value), (code_p, value_p)) in codes.items():
        word = table_words[code]
        skew_word = feed_fit.skew_word(n_words, p_steps, code, code_p)
        rows.append({"process": process, "temp_c": temperature, "code": code, "code_unquantised": value,
                     "feed_word": word, "feed_ua": feed_table.BASE_UA + feed_table.UNIT_UA * word,
                     "code_p": code_p, "code_p_unquantised": value_p, "skew_word": skew_word,
                     "skew_feed_ua": feed_table.BASE_UA + feed_table.UNIT_UA * skew_word})
    ring = feed_fit.ring_table(ROOT / "doc" / "ring_frequency.csv")
    rows = frequency_errors(frequency_errors(rows, ring), ring, "skew_feed_ua", "skew_error_pct")

    # The sweep's rows are kept under the work folder first, so that a failed check can be rerun with --check-only
    write_csv(work / "model_temperature.csv", rows, vdd)
    (work / "models.json").write_text(json.dumps(models, indent=1))
    check = transistor_check(worst_points(rows), vdd, work, arguments.jobs)

    write_csv(arguments.csv, rows, vdd)
    command = "make model-temperature" if arguments.skew_tables == "feed_table" else \
        "python3 -m model.model_temperature --jobs 2 --skew-tables fit"
    model_records.write_section("model-temperature", section(rows, fit_errors, vdd, command, arguments.skew_tables, models, check))
    print(f"order_faults = {len(order_faults(rows))}")
    print(f"order_faults_p = {len(order_faults(rows, 'code_p'))}")
    print(f"worst_freq_error_pct = {worst_row(rows, 'freq_error_pct')[0]:.2f}")
    print(f"worst_skew_error_pct = {worst_row(rows, 'skew_error_pct')[0]:.2f}")
    print("\n".join(check_lines(check)))
    return 0


def check_only(arguments):
    """The transistor check of the worst points of a recorded sweep, written under the work folder only."""
    work, vdd = Path(arguments.work), ring_characterise.VDD
    check = transistor_check(worst_points(read_csv(arguments.csv)), vdd, work, arguments.jobs)
    (work / "check" / "worst_points.rst").write_text(check_text(check, vdd) + "\n")
    print("\n".join(check_lines(check)))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--work", default=str(ROOT / "build" / "model_temperature"))
    parser.add_argument("--csv", default=str(ROOT / "doc" / "model_temperature.csv"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--skew-tables", choices=["feed_table", "fit"], default="feed_table",
                        help="the skew mode's lists from rtl/feed_table.py, or fitted by records/feed_fit.py")
    parser.add_argument("--check-only", action="store_true",
                        help="read the sweep from --csv and run only the worst points on transistors")
    arguments = parser.parse_args(argv)
    try:
        return check_only(arguments) if arguments.check_only else full_run(arguments)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"model_temperature: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
