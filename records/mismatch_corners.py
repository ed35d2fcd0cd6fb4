#!/usr/bin/env python3
"""Mismatch of the N and P codes and of the ring frequency at ss_cold and ff_hot, in doc/mismatch_corners.rst."""

import argparse
import csv
import re
import shlex
import statistics
import sys
from pathlib import Path

from records import bench_cpu
from records import run_log
from records.rst_text import paragraph, table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "pbias.toml"
WORK = ROOT / "build" / "mismatch_corners"
CORNERS = ["ss_cold", "ff_hot"]
FIGURES = ["code", "code_unquantised", "code_p", "code_p_unquantised", "feed_word", "feed_word_skew", "ring_mhz",
           "ring_skew_mhz"]
# Figures with a mismatch row of the sign-off, whose limits serve as the goals here
JUDGED = ["code", "code_p", "ring_mhz", "ring_skew_mhz"]
NAMES = {"code": "N code sigma", "code_p": "P code sigma", "ring_mhz": "N-mode ring spread",
         "ring_skew_mhz": "skew-mode ring spread"}


def goals(config=CONFIG):
    """The limit of each judged figure, from the mismatch rows of the configuration and its locked limits."""
    rows = {row["figure"].split(".", 1)[1]: row for row in bench_cpu.load(config)["spec"]
            if row["figure"].startswith("mismatch.")}
    if missing := [name for name in JUDGED if "max" not in rows.get(name, {})]:
        raise ValueError(f"{config} has no mismatch row with a maximum for {', '.join(missing)}")
    return {name: rows[name]["max"] for name in JUDGED}


def samples(folder, corner, count):
    """Each sample's figures, in sample order, from the run folders that signoff sim left for the mismatch bench."""
    bench = Path(folder) / "spec" / "mismatch"
    found = {}
    for path in bench.glob(f"{corner}_sample_*"):
        if match := re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", path.name):
            found[int(match[1])] = path
    if sorted(found) != list(range(1, count + 1)):
        raise ValueError(f"{bench} holds samples {sorted(found) or 'none'} at {corner}, not 1 to {count}")
    return [run_log.figures(found[number] / "command.log", FIGURES) for number in sorted(found)]


def spread(found):
    """Sigmas of the codes, range of the feed words and sigma over mean of the ring frequency in each mode. A code
    on which every sample agrees gets None, since nothing shows that mismatch acts."""
    if len(found) < 2:
        raise ValueError(f"a sigma needs two samples or more, not {len(found)}")

    def column(name):
        return [sample[name] for sample in found]

    for name in ("code", "code_p", "feed_word", "feed_word_skew"):
        if any(value != int(value) for value in column(name)):
            raise ValueError(f"{name} is no integer in every sample")
    result = {"samples": len(found)}
    for name in ("code", "code_p"):
        codes = column(name)
        result[name] = statistics.stdev(codes) if len(set(codes)) > 1 else None
        result[f"{name}_unquantised"] = statistics.stdev(column(f"{name}_unquantised"))
        result[f"{name}_values"] = sorted(set(int(code) for code in codes))
    for name in ("feed_word", "feed_word_skew"):
        result[name] = (int(min(column(name))), int(max(column(name))))
    for name in ("ring_mhz", "ring_skew_mhz"):
        frequencies = column(name)
        result[name] = statistics.stdev(frequencies) / abs(statistics.fmean(frequencies))
    return result


def judged(result, name):
    """The figure that a goal judges: a code sigma that is not measured is replaced by its unquantised one."""
    if name in ("code", "code_p") and result[name] is None:
        return result[f"{name}_unquantised"]
    return result[name]


def verdicts(result, limits):
    return {name: judged(result, name) <= limits[name] for name in JUDGED}


def pair(first, second, unit, where, names, noun):
    """A goal of both codes or both modes, said once where they agree."""
    if first == second:
        return f"{first:g}{unit} {where} {names[0]} and {names[1]} {noun}s"
    return f"{first:g}{unit} {where} {names[0]} {noun} and {second:g}{unit} {where} {names[1]} {noun}"


def words(low_high):
    low, high = low_high
    return f"{low}" if low == high else f"{low} to {high}"


def sigma(value):
    return "not measured" if value is None else f"{value:.3f}"


def statement(corner, result, limits):
    """Plain sentences on what was not measured and which goals the corner misses."""
    sentences = []
    for name, label in (("code", "N"), ("code_p", "P")):
        if result[name] is None:
            sentences.append(f"At {corner} every sample gave the {label} code {result[f'{name}_values'][0]}, so its"
                             f" quantised sigma is not measured and the unquantised sigma of"
                             f" {result[f'{name}_unquantised']:.3f} LSB is judged in its place.")
    missed = [name for name, met in verdicts(result, limits).items() if not met]
    for name in missed:
        if name.startswith("code"):
            sentences.append(f"At {corner} the {NAMES[name]} of {judged(result, name):.3f} LSB misses the goal of"
                             f" {limits[name]:g} LSB.")
        else:
            sentences.append(f"At {corner} the {NAMES[name]} of {300 * result[name]:.2f}% (3 sigma) misses the goal"
                             f" of {300 * limits[name]:g}%.")
    if not missed:
        sentences.append(f"The {corner} corner meets every goal.")
    return " ".join(sentences)


def corner_text(corner):
    """A corner of the locked limits as process, supply, temperature and passives."""
    for found in bench_cpu.load(CONFIG)["corner"]:
        if found["name"] == corner:
            passives = f"{found['res']} passives" if "res" in found else "typical passives"
            return f"{corner} ({found['process']}, {found['vdd']:g} V, {found['temp']:g} C, {passives})"
    raise ValueError(f"the limits hold no corner {corner}")


def record(results, limits, seed, source, cpu, origin, commands):
    ok = {corner: verdicts(result, limits) for corner, result in results.items()}
    mark = {True: "met", False: "missed"}
    codes = table(
        ["Corner", "Samples", "N sigma", "N unquantised", "N goal", "P sigma", "P unquantised", "P goal"],
        [[corner, result["samples"], sigma(result["code"]), f"{result['code_unquantised']:.3f}", mark[ok[corner]["code"]],
          sigma(result["code_p"]), f"{result['code_p_unquantised']:.3f}", mark[ok[corner]["code_p"]]]
         for corner, result in results.items()])
    rings = table(
        ["Corner", "N-mode words", "Skew words", "N sigma/mean", "N 3 sigma", "N goal", "Skew sigma/mean",
         "Skew 3 sigma", "Skew goal"],
        [[corner, words(result["feed_word"]), words(result["feed_word_skew"]), f"{100 * result['ring_mhz']:.2f}%",
          f"{300 * result['ring_mhz']:.2f}%", mark[ok[corner]["ring_mhz"]], f"{100 * result['ring_skew_mhz']:.2f}%",
          f"{300 * result['ring_skew_mhz']:.2f}%", mark[ok[corner]["ring_skew_mhz"]]]
         for corner, result in results.items()])
    corners = " and ".join(corner_text(corner) for corner in results)
    counts = sorted({result["samples"] for result in results.values()})
    cpu_text = " and ".join(f"{seconds:,.0f} s of CPU at {corner}" for corner, seconds in cpu.items())
    code_goal = pair(limits["code"], limits["code_p"], " LSB", "for the", ("N", "P"), "code")
    ring_goal = pair(300 * limits["ring_mhz"], 300 * limits["ring_skew_mhz"], "% of the mean", "in the", ("N", "skew"), "mode")

    blocks = [
        f".. Generated by {origin} (records/mismatch_corners.py); edit the script, not this file",
        "Mismatch at the corners\n=======================",
        paragraph(f"""The mismatch bench calibrates one die for each mismatch sample in the skew mode, whose N search
            is the N mode's, and runs the die's ring at the feed word of each mode. The sign-off judges it at tt with
            30 samples. This record runs it at {corners}, with {' and '.join(map(str, counts))} samples a corner
            drawn from seed {seed}, on {source}. The figures are held against the sign-off's limits as goals,
            a code sigma of at most {code_goal} and a 3-sigma ring frequency spread of at most {ring_goal}. This copy
            was made by ``{origin}``, which ran"""),
        "::\n\n" + "\n".join(f"    {command}" for command in commands),
        paragraph("""and wrote each sample's codes, feed words and ring frequencies to mismatch_corners.csv beside
            this file."""),
        "Results\n-------",
        codes,
        paragraph("""The sigmas are in LSB, over the samples with n - 1 degrees of freedom, and the unquantised sigma
            is that of the search's interpolated code. A quantised sigma is not measured where every sample gave the
            same code."""),
        rings,
        paragraph("""The feed words give the range over the samples. The ring's sigma is given over its mean, and
            3 sigma is three times that."""),
        paragraph(" ".join(statement(corner, result, limits) for corner, result in results.items())),
        paragraph(f"""The runs took {cpu_text}, the user and system time of signoff sim and the simulations it
            started."""),
    ]
    return "\n\n".join(blocks) + "\n"


def write_csv(path, found, origin):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {origin} (records/mismatch_corners.py) from the mismatch bench through signoff sim\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "sample", *FIGURES])
        for corner, runs in found.items():
            for number, sample in enumerate(runs, 1):
                writer.writerow([corner, number, *(f"{sample[name]:g}" for name in FIGURES)])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--seed", type=int, default=0, help="another draw of samples (0 is signoff's own)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--records", default=str(ROOT / "doc"), help="folder of the .rst and .csv records")
    arguments = parser.parse_args(argv)
    given = sys.argv[1:] if argv is None else argv
    origin = shlex.join(["python3", "-m", "records.mismatch_corners", *given]) if given else "make mismatch-corners"
    corners = arguments.corners.split(",")
    WORK.mkdir(parents=True, exist_ok=True)

    try:
        limits = goals()
        found, results, cpu, commands = {}, {}, {}, []
        for corner in corners:
            out = WORK / corner
            command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "mismatch", "--corner", corner,
                       "--samples", str(arguments.samples), "-j", str(arguments.jobs), "--out", str(out.relative_to(ROOT))]
            command += ["--seed", str(arguments.seed)] if arguments.seed else []
            commands.append(shlex.join(command))
            print(commands[-1], flush=True)
            log = WORK / f"{corner}.log"
            # signoff sim also exits non-zero for a row that is missed or not measured, so each sample is read instead
            cpu[corner], _, _ = bench_cpu.measure(command, log)
            if " runs failed: " in log.read_text():
                raise ValueError(f"runs of the mismatch bench failed at {corner}, see {log}")
            found[corner] = samples(out, corner, arguments.samples)
            results[corner] = spread(found[corner])
        source = run_log.netlists(WORK / corner / "spec" / "mismatch" for corner in corners)
    except (OSError, ValueError) as error:
        print(f"mismatch_corners: {error}", file=sys.stderr)
        return 1

    folder = Path(arguments.records)
    folder.mkdir(parents=True, exist_ok=True)
    write_csv(folder / "mismatch_corners.csv", found, origin)
    (folder / "mismatch_corners.rst").write_text(record(results, limits, arguments.seed, source, cpu, origin, commands))
    for corner, result in results.items():
        print(f"{corner}: code_sigma = {sigma(result['code'])}, code_unquantised_sigma = {result['code_unquantised']:.3f},"
              f" code_p_sigma = {sigma(result['code_p'])}, code_p_unquantised_sigma = {result['code_p_unquantised']:.3f},"
              f" feed_words = {words(result['feed_word'])}, feed_words_skew = {words(result['feed_word_skew'])},"
              f" ring_sigma_mean = {result['ring_mhz']:.4f}, ring_skew_sigma_mean = {result['ring_skew_mhz']:.4f},"
              f" cpu_seconds = {cpu[corner]:.0f}")
        print(statement(corner, result, limits))
    return 0


if __name__ == "__main__":
    sys.exit(main())
