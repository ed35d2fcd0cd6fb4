#!/usr/bin/env python3
"""Results table of the datasheet and the README from the values that the last sign-off runs left.

Every row of the specification is given with its limit and, at each corner, the worst value that the sign-off
printed for it, with the netlist it ran on. The reStructuredText table goes to doc/datasheet_table.rst and the
Markdown table between the README's two markers.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from records import rst_text

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = [ROOT / "signoff" / name for name in ("pbias.toml", "pb_core.toml", "pb_pdet.toml")]
RST = ROOT / "doc" / "datasheet_table.rst"
README = ROOT / "README.md"
CORNERS = ["tt", "ss_cold", "ff_hot"]
BEGIN = "<!-- results table begins; made by make datasheet-table -->"
END = "<!-- results table ends -->"

# Sources of benches that simulate no cells
SOURCES = {"logic": "RTL", "flow": "routed flow", "model": "model against the extracted core and P detector"}


class TableError(ValueError):
    pass


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def rows_of(config):
    """The specification's rows of a configuration and of the limits it includes, in file order."""
    project = load(config)
    rows = []
    if "include" in project:
        rows += load(ROOT / project["include"]).get("spec", [])
    return rows + project.get("spec", [])


def read_values(path):
    """{row: [(corner, value, unit, netlist), ...]} from a sign-off's spec/values.csv."""
    if not path.exists():
        raise TableError(f"{path} does not exist; run the sign-off first")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path} has the columns {reader.fieldnames}")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise TableError(f"{path}: row {line['row']} holds the value '{line['value']}'") from error
            if not math.isfinite(value):
                raise TableError(f"{path}: row {line['row']} holds the value {value}")
            corner = re.match(r"[\w]*", line["where"] or "")[0]
            found.setdefault(line["row"], []).append((corner, value, line["unit"], line["netlist"]))
    if not found:
        raise TableError(f"{path} holds no values")
    return found


# Names of the drawn blocks in the Source column
DRAWN = {"pb_core": "core", "pb_pdet": "P detector"}


def netlist_of(folder):
    """The drawn blocks whose extraction the bench simulated (extracted core, P detector or both), else schematic."""
    cells = sorted(folder.glob("*/cells.spice"))
    if not cells:
        raise TableError(f"no cells.spice under {folder}")
    extracted = {tuple(name for name in DRAWN if re.search(rf"(?m)^\* {name}, extracted by", path.read_text()))
                 for path in cells}
    if len(extracted) != 1:
        raise TableError(f"the runs under {folder} mix the extracted and the schematic blocks")
    names = [DRAWN[name] for name in extracted.pop()]
    return f"extracted {' and '.join(names)}" if names else "schematic"


def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "max" in row:
        return f"at most {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    return "printed"


def worst(row, values):
    """The worst of a corner's values: the largest against a maximum, the smallest against a minimum, and both
    ends of the range against a window or where no limit is set."""
    low, high = min(values), max(values)
    if "max" in row and "min" not in row:
        return number(high)
    if "min" in row and "max" not in row:
        return number(low)
    return number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"


def table_rows(configs, folders):
    """One entry a row of the specification: name, limit, the worst at each corner, source and bench."""
    entries = []
    for config, folder in zip(configs, folders):
        values = read_values(folder / "spec" / "values.csv")
        for row in rows_of(config):
            found = values.get(row["name"])
            if not found:
                raise TableError(f"the sign-off of {config.name} printed no value of row {row['name']}")
            bench = row["figure"].split(".")[0]
            cells = {}
            for corner in CORNERS + ["all"]:
                mine = [value for where, value, *_ in found if (where if where in CORNERS else "all") == corner]
                cells[corner] = worst(row, mine) if mine else ""
            # a bench with no corner is given under tt, where its row is judged
            if cells.pop("all"):
                if any(cells[corner] for corner in CORNERS):
                    raise TableError(f"row {row['name']} has values both with and without a corner")
                cells["tt"] = worst(row, [value for _, value, *_ in found])
            # Both drawn blocks have rule rows of the same name, so the block goes with them
            source = f"drawn {config.stem}" if bench == "rules" else SOURCES.get(bench) or netlist_of(folder / "spec" / bench)
            entries.append({"name": row["name"], "limit": limit(row), **cells, "source": source, "bench": bench})
    return entries


def rst_table(entries):
    header = ["Row", "Limit", "tt", "ss_cold", "ff_hot", "Source", "Bench"]
    keys = ["name", "limit", "tt", "ss_cold", "ff_hot", "source", "bench"]
    return "\n".join([".. Generated by records/datasheet_table.py (make datasheet-table) from the last sign-off runs", "",
                      rst_text.table(header, [[entry[key] for key in keys] for entry in entries]), ""])


def markdown_table(entries):
    lines = ["| Row | Limit | tt | ss_cold | ff_hot | Source | Bench |", "|---|---|---|---|---|---|---|"]
    lines += [f"| {entry['name']} | {entry['limit']} | {entry['tt']} | {entry['ss_cold']} | {entry['ff_hot']} | "
              f"{entry['source']} | {entry['bench']} |" for entry in entries]
    return "\n".join(lines)


def replace_between(text, table):
    pattern = re.compile(rf"(?s){re.escape(BEGIN)}\n.*?{re.escape(END)}")
    if not pattern.search(text):
        raise TableError("the README has no results table between its markers")
    return pattern.sub(lambda _: f"{BEGIN}\n{table}\n{END}", text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff"), help="folder of the sign-off runs")
    parser.add_argument("--rst", default=str(RST))
    parser.add_argument("--readme", default=str(README))
    arguments = parser.parse_args(argv)
    folders = [Path(arguments.signoff) / config.stem for config in CONFIGS]
    try:
        entries = table_rows(CONFIGS, folders)
        readme = Path(arguments.readme)
        text = replace_between(readme.read_text(), markdown_table(entries))
    except TableError as error:
        print(f"datasheet table: {error}", file=sys.stderr)
        return 1
    Path(arguments.rst).write_text(rst_table(entries))
    readme.write_text(text)
    print(f"{len(entries)} rows written to {arguments.rst} and {readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
