#!/usr/bin/env python3
"""Run the pb_sar testbench and reset test in Icarus and print their figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
FIGURE = re.compile(r"^(\w+) = (\d+)$", re.MULTILINE)


class BenchError(Exception):
    pass


def kit_models():
    verilog = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [verilog / "sg13g2_stdcell.v", verilog / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"kit model {model} not found")
    return models


def run_bench(bench, design, build):
    """Compile and run one bench, return its figures."""
    vvp = build / f"{bench}.vvp"
    log = build / f"{bench}.log"
    sources = [RTL / f"{bench}.sv", design, *kit_models()]
    command = ["iverilog", "-g2012", "-I", str(RTL), "-s", bench, "-o", str(vvp), *map(str, sources)]
    try:
        compiled = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot start iverilog: {error}") from error

    # The kit's cell models draw one 'sorry' per timing arc they hold, so the log keeps them.
    log.write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{bench} does not compile, see {log}")

    try:
        ran = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot start vvp: {error}") from error
    with log.open("a") as handle:
        handle.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{bench} stopped with code {ran.returncode}, see {log}")

    figures = {name: int(value) for name, value in FIGURE.findall(ran.stdout)}
    messages = [line for line in ran.stdout.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    return figures, messages


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", action="store_true",
                        help="run the benches on the synthesised netlist build/rtl/pb_sar_synth.v")
    args = parser.parse_args(argv)

    design = ROOT / "build" / "rtl" / "pb_sar_synth.v" if args.netlist else RTL / "pb_sar.sv"
    build = ROOT / "build" / "rtl" / ("logic_netlist" if args.netlist else "logic")
    build.mkdir(parents=True, exist_ok=True)

    try:
        if not design.is_file():
            raise BenchError(f"{design} not found")
        bench, bench_messages = run_bench("tb_pb_sar", design, build)
        reset, reset_messages = run_bench("tb_pb_sar_reset", design, build)
        if not {"checks", "failures"} <= bench.keys() or not {"failures", "unknown_outputs"} <= reset.keys():
            raise BenchError("a bench ended without printing its figures")
        if bench["checks"] == 0:
            raise BenchError("tb_pb_sar made no check")
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for message in bench_messages + reset_messages:
        print(message, file=sys.stderr)
    print(f"checks = {bench['checks']}")
    print(f"failures = {bench['failures'] + reset['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
