#!/usr/bin/env python3
"""CPU seconds of every bench of the sign-off at every corner it runs at, one `signoff sim` each."""

import argparse
import csv
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LONG = ("mismatch", "comp", "skew", "top_skew", "drift", "top")


def load(path):
    """A configuration with its included files merged, as lists of corners, benches and rows."""
    config = tomllib.loads(Path(path).read_text())
    merged = {"corner": [], "bench": [], "spec": []}
    for name in ([config["include"]] if isinstance(config.get("include"), str) else config.get("include", [])):
        for key, value in load(ROOT / name).items():
            merged[key] += value
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def runs(path):
    """(bench, corner) pairs that a sign-off of the configuration simulates, corner None for a bench with none."""
    config = load(path)
    corners = [corner["name"] for corner in config["corner"]]
    typical = [corner["name"] for corner in config["corner"] if corner.get("process") == "tt"]
    if not corners:
        raise ValueError(f"{path} has no corner")
    pairs = []
    for bench in config["bench"]:
        name = bench["name"]
        if "no_corners" in bench:
            pairs.append((name, None))
            continue
        # The sign-off leaves out a bench that only prints, and runs a row of mismatch samples at the typical corners.
        rows = [row for row in config["spec"] if row["figure"].split(".")[0] == name]
        wanted = {corner for row in rows for corner in row.get("corners", typical if "samples" in row else corners)}
        pairs += [(name, corner) for corner in corners if corner in wanted]
    return pairs


def measure(command, log):
    """User and system CPU seconds of a command and every process it waited for, its wall time and exit status."""
    start = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return usage.ru_utime + usage.ru_stime, time.monotonic() - start, os.waitstatus_to_exitcode(status)


def relative(rows, reference=("top", "tt")):
    """Rows of (config, bench, corner, cpu, wall) with each CPU time over that of the reference run appended."""
    found = [row[3] for row in rows if (row[1], row[2]) == reference]
    if len(found) != 1 or found[0] <= 0:
        raise ValueError(f"no single {reference[0]} run at {reference[1]} with a CPU time to compare with")
    return [row + (row[3] / found[0],) for row in rows]


def write(handle, rows):
    writer = csv.writer(handle)
    writer.writerow(["config", "bench", "corner", "cpu_s", "wall_s", "per_top_tt"])
    for config, bench, corner, cpu, wall, ratio in relative(rows):
        writer.writerow([config, bench, corner, f"{cpu:.1f}", f"{wall:.1f}", f"{ratio:.3f}"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("configs", nargs="+", help="sign-off configurations")
    parser.add_argument("--out", default="doc/bench_cpu.csv")
    parser.add_argument("--jobs", type=int, default=4, help="runs at once")
    parser.add_argument("--cores", type=int, default=2, help="cores of each run")
    arguments = parser.parse_args()

    work = ROOT / "build" / "bench_cpu"
    work.mkdir(parents=True, exist_ok=True)
    jobs = [(config, bench, corner) for config in arguments.configs for bench, corner in runs(config)]

    # The runs of many samples or points start first, so that they do not finish alone at the end.
    jobs.sort(key=lambda job: job[1] not in LONG)

    def one(job):
        config, bench, corner = job
        folder = work / f"{Path(config).stem}.{bench}.{corner or 'once'}"
        command = ["signoff", "sim", config, bench, "-j", str(arguments.cores), "--out", str(folder)]
        if corner:
            command += ["--corner", corner]
        return job + measure(command, folder.parent / f"{folder.name}.log")

    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(one, jobs))

    rows = [(Path(config).stem, bench, corner or "none", cpu, wall) for config, bench, corner, cpu, wall, _ in results]
    with open(ROOT / arguments.out, "w", newline="") as handle:
        handle.write(f"# Made by `make bench-cpu` (records/bench_cpu.py {' '.join(arguments.configs)}), "
                     f"one `signoff sim` a line, CPU summed over its simulations. per_top_tt is the run's CPU over "
                     f"that of the top bench at tt on the same machine, which compares machines.\n")
        write(handle, rows)
    total = sum(result[3] for result in results)
    print(f"bench_cpu_total_s = {total:.0f}")
    # A row limited to some corners is judged at every corner that --corner names, so a run can exit
    # non-zero on a limit that does not apply there. That is reported, not recorded.
    failed = [f"{bench} at {corner}" for _, bench, corner, _, _, code in results if code]
    if failed:
        print(f"bench_cpu: {len(failed)} runs exited non-zero: {', '.join(failed)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
