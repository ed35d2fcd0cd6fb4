#!/usr/bin/env python3
"""Start-up records of doc/startup_records.rst, made outside CI: a calibration restarted by a power-good drop beside
a first one, and the comparator's bias start-up with the kit's non-quasi-static model.

The benches run from a scratch configuration under build/startup that includes signoff/pbias.toml, so pb_core
is the extracted layout and every other block its schematic, as in the sign-off.
"""

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "startup"
CONFIG = """include = "signoff/pbias.toml"

[[bench]]
name = "first"
deck = "benches/calibrate.sp"
post = "python3 -m measure.calmeas $SIGNOFF_DIR/calibrate.dat --vdd $SIGNOFF_VDD"

[[bench]]
name = "restart"
deck = "records/decks/restart.sp"
post = "python3 -m records.restart $SIGNOFF_DIR/restart.dat --vdd $SIGNOFF_VDD"

[[bench]]
name = "nqs_start"
command = "python3 -m records.nqs_start"
cell = ["pb_cmp", "pb_load"]

[[bench]]
name = "nqs_calibrate"
command = "python3 -m records.nqs_start --calibrate"
cell = ["pb_core", "pb_bias", "pb_dac", "pb_load", "pb_cmp", "pb_feed"]
"""

# benches, corners, further arguments, and the runs each must print
RUNS = [
    (["first", "restart"], "ss_cold,ff_hot", [], ["first ss_cold", "first ff_hot", "restart ss_cold", "restart ff_hot"]),
    (["nqs_start"], "ss_cold", ["--at", "temp=-40,125"], ["nqs_start ss_cold temp=-40.0", "nqs_start ss_cold temp=125.0"]),
    (["nqs_calibrate"], "ss_cold", [], ["nqs_calibrate ss_cold"]),
]
SUMMARY = re.compile(r"(?m)^(\w+ \w+(?: \w+=\S+)?): (\w+=\S+(?:, \w+=\S+)*)$")


def figures(output, expected):
    """{run: {figure: value}} from signoff sim's summary lines, failing where an expected run printed nothing."""
    found = {}
    for run, text in SUMMARY.findall(output):
        found[run] = {name: float(value) for name, value in (pair.split("=") for pair in text.split(", "))}
    if missing := [run for run in expected if run not in found]:
        raise ValueError(f"no figures from {', '.join(missing)}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    FOLDER.mkdir(parents=True, exist_ok=True)
    config = FOLDER / "startup.toml"
    config.write_text(CONFIG)

    lines = []
    for benches, corners, extra, expected in RUNS:
        out = FOLDER / benches[0]
        command = ["signoff", "sim", str(config.relative_to(ROOT)), *benches, "--corner", corners, *extra,
                   "-j", str(arguments.jobs), "--out", str(out.relative_to(ROOT))]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (FOLDER / f"{benches[0]}.log").write_text(result.stdout + result.stderr)
        if result.returncode:
            raise RuntimeError(f"{' '.join(command)} exited {result.returncode}")
        for run, values in figures(result.stdout, expected).items():
            lines += [f"{run}: {name} = {value:.4g}" for name, value in values.items()]

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines.append(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.0f}")
    (FOLDER / "records.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
