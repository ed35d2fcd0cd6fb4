#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings of the specification's supply, temperature and passive ranges.

The crossings lie outside the three sign-off corners, so they are run once and recorded rather than run in CI.
The script writes a scratch configuration of kind models under build/crossings, with the crossing corners, the
benches copied from signoff/pbias.toml and the rows that judge them, and runs `signoff sim` on it.
"""

import argparse
import csv
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "pbias.toml"

# name, process, vdd, temperature, passives
CROSSINGS = [
    ("ss_cold_low", "ss", 1.08, -40, "wcs"),
    ("ss_cold_high", "ss", 1.32, -40, "wcs"),
    ("ff_hot_low", "ff", 1.08, 125, "bcs"),
    ("ff_wcs", "ff", 1.08, 125, "wcs"),
    ("ss_bcs", "ss", 1.08, -40, "bcs"),
]

# Shortest bench of each block. The sense bench has no supply and no passive, so its
# crossings equal the sign-off corners, and pb_core is judged by loop and headroom.
BENCHES = {
    "loop": "pb_core",
    "headroom": "pb_core",
    "feed": "pb_bias, pb_feed",
    "cmp": "pb_load, pb_cmp",
    "ring": "ring load",
    "ring_start": "ring load",
    "dac": "pb_dac",
}

# Rows that judge these benches. Their corners and sweeps are dropped, so each holds at every crossing.
ROWS = ["opamp_gain", "loop_phase_margin", "copy_compliance", "feed_supply", "feed_range",
        "comparator_decisions", "ring_start_equal_sides", "dac_step"]


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def value(item):
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, list):
        return "[" + ", ".join(value(part) for part in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(part)}" for key, part in item.items()) + "}"
    return repr(item)


def table(name, entries):
    return [f"[[{name}]]"] + [f"{key} = {value(item)}" for key, item in entries.items()] + [""]


def configuration():
    project = load(CONFIG)
    limits = load(ROOT / project["include"])
    benches = {bench["name"]: bench for bench in project["bench"]}
    rows = {row["name"]: row for row in limits.get("spec", []) + project.get("spec", [])}
    missing = [name for name in BENCHES if name not in benches] + [name for name in ROWS if name not in rows]
    if missing:
        raise KeyError(f"not in {CONFIG.relative_to(ROOT)}: {', '.join(missing)}")

    lines = [
        "# Scratch configuration made by records/crossings.py; remade on every run",
        'kind = "models"',
        f'kit = {value(limits["kit"])}',
        "",
        "[models]",
        f'no_liberty = {value(limits["models"]["no_liberty"])}',
        "",
        "[library]",
    ]
    lines += [f"{key} = {value(item)}" for key, item in project["library"].items()]
    lines += ["", "[spice]"] + [f"{key} = {value(item)}" for key, item in project["spice"].items()] + [""]
    for name, process, vdd, temperature, passives in CROSSINGS:
        lines += table("corner", {"name": name, "process": process, "vdd": vdd, "temp": temperature,
                                  "res": passives, "cap": passives, "hbt": passives})
    for name in BENCHES:
        lines += table("bench", benches[name])
    for name in ROWS:
        row = {key: item for key, item in rows[name].items() if key not in ("corners", "at", "reason")}
        lines += table("spec", row)
    return "\n".join(lines)


def summary(values, output):
    """One line a row and crossing: the worst value printed for it."""
    worst = {}
    with open(values) as handle:
        for row in csv.DictReader(handle):
            worst.setdefault((row["row"], row["where"]), []).append(float(row["value"]))
    with open(output, "w") as handle:
        for (row, where), found in sorted(worst.items()):
            handle.write(f"{row}, {where}: {min(found):.6g} to {max(found):.6g}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--work", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("benches", nargs="*", default=list(BENCHES), help="benches to run (default: all)")
    args = parser.parse_args(argv)

    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    config = work / "crossings.toml"
    config.write_text(configuration())
    corners = ",".join(crossing[0] for crossing in CROSSINGS)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *args.benches, "-j", str(args.jobs),
               "--corner", corners, "--out", str((work / "run").relative_to(ROOT))]
    print(" ".join(command), flush=True)
    with open(work / "sim.log", "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, text=True)
    print((work / "sim.log").read_text(), end="")
    values = work / "run" / "spec" / "values.csv"
    if not values.exists():
        print(f"crossings: no {values}", file=sys.stderr)
        return 1
    summary(values, work / "rows.txt")
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
