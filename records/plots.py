#!/usr/bin/env python3
"""Datasheet plots in doc/ from the linearity record and, where they exist, the model's temperature sweep and
Monte Carlo run."""

import argparse
import csv
import sys
import textwrap
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"

# About 600 px wide
SIZE = (6.0, 3.6)
DPI = 100


class PlotError(ValueError):
    pass


def read_table(path, columns):
    """Rows of a CSV file as dicts of the named columns, and its first comment line (the generator)."""
    lines = Path(path).read_text().splitlines()
    comments = [line.lstrip("#").strip() for line in lines if line.startswith("#")]
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    if not body:
        raise PlotError(f"{path}: no header")
    reader = csv.DictReader(body)
    header = [name.strip() for name in reader.fieldnames]
    if missing := [name for name in columns if name not in header]:
        raise PlotError(f"{path}: no column {', '.join(missing)} in the header {','.join(header)}")
    rows = []
    for index, raw in enumerate(reader, start=1):
        if None in raw or None in raw.values():
            raise PlotError(f"{path}: row {index} under the header does not have {len(header)} fields")
        row = {key.strip(): value.strip() for key, value in raw.items()}
        rows.append({name: row[name] for name in columns})
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows, (comments[0] if comments else "")


def number(row, name, path):
    try:
        return float(row[name])
    except ValueError as error:
        raise PlotError(f"{path}: {name} '{row[name]}' is not a number") from error


def finish(figure, caption, path):
    lines = textwrap.wrap(caption, 105) or [""]
    height = figure.get_size_inches()[1]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, (0.03 + 0.11 * len(lines)) / height, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_feed(path, out):
    rows, generator = read_table(path, ["block", "code", "word", "current_ua"])
    by_word = sorted((int(row["word"]), number(row, "current_ua", path)) for row in rows if row["block"] == "feed")
    by_code = sorted((int(row["code"]), number(row, "current_ua", path)) for row in rows if row["block"] == "feed_code")
    if len(by_word) != 32 or len(by_code) != 32:
        raise PlotError(f"{path}: expected 32 feed and 32 feed_code rows, found {len(by_word)} and {len(by_code)}")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(*zip(*by_word), "o-", markersize=3, label="against the feed word")
    axes.plot(*zip(*by_code), "s-", markersize=3, label="against the process code (feed table)")
    axes.set_xlabel("Feed word or process code")
    axes.set_ylabel("Feed current (uA)")
    axes.set_title("Ring feed current at tt, 1.2 V, 27 C")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    finish(figure, generator, out)


def plot_linearity(path, out):
    rows, generator = read_table(path, ["block", "word", "dnl_lsb", "inl_lsb"])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    for block, label in (("dac", "pb_dac"), ("feed", "pb_feed")):
        chosen = [row for row in rows if row["block"] == block]
        if len(chosen) != 32:
            raise PlotError(f"{path}: expected 32 {block} rows, found {len(chosen)}")
        dnl = [(int(row["word"]), number(row, "dnl_lsb", path)) for row in chosen if row["dnl_lsb"]]
        inl = [(int(row["word"]), number(row, "inl_lsb", path)) for row in chosen]
        top.plot(*zip(*sorted(dnl)), "o-", markersize=3, label=label)
        bottom.plot(*zip(*sorted(inl)), "o-", markersize=3, label=label)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL, endpoint (LSB)")
    bottom.set_xlabel("Word")
    top.set_title("DAC and feed linearity at tt, 1.2 V, 27 C")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
        axes.ticklabel_format(axis="y", style="sci", scilimits=(-2, 2))
    top.legend(fontsize=8)
    finish(figure, generator, out)


def by_process(rows, value, path):
    curves = defaultdict(list)
    for row in rows:
        curves[row["process"]].append((number(row, "temp_c", path), number(row, value, path)))
    order = [process for process in ("ss", "tt", "ff") if process in curves] + sorted(set(curves) - {"ss", "tt", "ff"})
    return [(process, sorted(curves[process])) for process in order]


def plot_against_temperature(path, out, column, label, title, **style):
    rows, generator = read_table(path, ["process", "temp_c", column])
    figure, axes = plt.subplots(figsize=SIZE)
    for process, points in by_process(rows, column, path):
        axes.plot(*zip(*points), "o-", markersize=3, label=process, **style)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel(label)
    axes.set_title(title)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, title="Process", title_fontsize=8)
    finish(figure, f"Verilog-A model, {Path(path).name}. {generator}", out)


def plot_code_temperature(path, out):
    plot_against_temperature(path, out, "code", "Process code", "Process code against temperature, model",
                             drawstyle="steps-mid")


def plot_frequency_error(path, out):
    plot_against_temperature(path, out, "freq_error_pct", "Ring frequency error (%)",
                             "Frequency error against a typical die, model")


def plot_montecarlo(path, out):
    rows, generator = read_table(path, ["code", "samples"])
    counts = defaultdict(float)
    for row in rows:
        code = number(row, "code", path)
        if code != int(code) or not 0 <= code <= 31:
            raise PlotError(f"{path}: code {row['code']} is not a code of 0 to 31")
        counts[int(code)] += number(row, "samples", path)
    samples = sum(counts.values())
    codes = sorted(counts)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.bar(codes, [counts[code] for code in codes], width=0.8)
    axes.set_xlabel("Process code")
    axes.set_ylabel("Samples")
    axes.set_title(f"Process code over the model's Monte Carlo run, {samples:.0f} samples")
    axes.set_xticks(range(min(codes), max(codes) + 1))
    axes.grid(alpha=0.3, axis="y")
    finish(figure, f"Verilog-A model, {Path(path).name}. {generator}", out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--doc", default=str(DOC), help="folder of the records and the plots")
    arguments = parser.parse_args(argv)
    doc = Path(arguments.doc)

    linearity = doc / "linearity.csv"
    temperature = doc / "model_temperature.csv"
    montecarlo = doc / "model_montecarlo.csv"
    plots = [
        ("feed_current.png", plot_feed, linearity, "make linearity"),
        ("linearity_dnl_inl.png", plot_linearity, linearity, "make linearity"),
        ("model_code_temperature.png", plot_code_temperature, temperature, "make model-temperature"),
        ("model_frequency_error.png", plot_frequency_error, temperature, "make model-temperature"),
        ("model_montecarlo.png", plot_montecarlo, montecarlo, "make model-montecarlo"),
    ]
    failures = []
    for name, plot, source, maker in plots:
        out = doc / name
        if not source.exists():
            failures.append(f"{name}: {source} does not exist ({maker} writes it)")
            continue
        try:
            plot(source, out)
        except (OSError, PlotError) as error:
            failures.append(f"{name}: {error}")
            continue
        print(f"made {name} ({out.stat().st_size / 1000:.0f} kB) from {source.name}")
    for failure in failures:
        print(f"plots: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
