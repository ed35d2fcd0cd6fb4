#!/usr/bin/env python3
"""Ring frequency against feed current, process and temperature, fed by a bench current source."""

import argparse
import csv
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from itertools import product
from pathlib import Path

from measure import ringmeas

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"

PROCESSES = ["ss", "tt", "ff", "sf", "fs"]
TEMPERATURES = [-40, 27, 125]
FEEDS_UA = [52, 76, 100, 124, 148]
VDD = 1.2

# Release at 20 ns, then 100 ns of ring as in the ring bench.
RELEASE_NS = 20
STOP_NS = 120

DECK = """\
* ring_load at {process}, {temp} C, {feed} uA
.lib {models}/cornerMOSlv.lib mos_{process}
.include {root}/benches/ring_load.spice
.temp {temp}
.option method=gear reltol=1e-4 trtol=1
vdd vdd 0 {vdd}
ifeed 0 ring {feed}u
vring_en ring_en_source 0 {ring_en}
rring_en ring_en_source ring_en 1k
xring ring 0 ring_en a1 b1 vdd ring_load
{initial}
.control
set num_threads=1
save v(a1) v(b1) v(ring)
tran 1n {stop}n
set wr_singlescale
set wr_vecnames
wrdata {data} v(a1) v(b1) v(ring)
.endc
.end
"""

# Every stage with its two sides equal, at alternate rails, and B1 1 mV off A1
# so that a growing difference can show the equal-sides state to be unstable.
EQUAL_SIDES = ".ic v(xring.a1)=0 v(xring.b1)=1m v(xring.a2)=0.7 v(xring.b2)=0.7 " \
              "v(xring.a3)=0 v(xring.b3)=0 v(xring.a4)=0.7 v(xring.b4)=0.7 v(ring)=0.7"


def simulate(folder, process, temp, feed, equal_sides=False):
    name = f"{process}_{temp}_{feed}" + ("_equal" if equal_sides else "")
    ring_en = f"{VDD}" if equal_sides else f"pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.2}n {VDD})"
    deck = DECK.format(process=process, temp=temp, feed=feed, models=MODELS, root=ROOT, vdd=VDD, ring_en=ring_en,
                       initial=EQUAL_SIDES if equal_sides else "", stop=STOP_NS, data=f"{name}.dat")
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if done.returncode:
        raise RuntimeError(f"ngspice failed on {name}, see {folder / name}.log")
    return ringmeas.measure(ringmeas.read_wrdata(folder / f"{name}.dat"))


def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")


def frequency_table(folder, output, jobs):
    points = list(product(PROCESSES, TEMPERATURES, FEEDS_UA))
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda point: simulate(folder, *point), points))
    with open(output, "w", newline="") as handle:
        handle.write(f"# Made by records/ring_characterise.py. Schematic result: ring_load fed by a bench current source, "
                     f"vdd {VDD} V, frequency over the last 50 ns of {STOP_NS - RELEASE_NS} ns of ring.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["process", "temp_c", "feed_ua", "freq_mhz", "swing_v", "ring_node_v"])
        for (process, temp, feed), figures in zip(points, results):
            writer.writerow([process, temp, feed, f"{figures.freq_mhz:.1f}", f"{figures.swing_v:.3f}", f"{figures.ring_node_v:.3f}"])
    return 0


def equal_sides_start(folder, jobs):
    points = list(product(PROCESSES, TEMPERATURES, [FEEDS_UA[0], FEEDS_UA[-1]]))

    def attempt(point):
        try:
            return simulate(folder, *point, equal_sides=True)
        except ringmeas.RingMeasurementError as error:
            return error

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(attempt, points))
    failures = 0
    for (process, temp, feed), result in zip(points, results):
        if isinstance(result, Exception):
            failures += 1
            print(f"{process} {temp:4d} C {feed:3d} uA  stays latched: {result}")
        else:
            print(f"{process} {temp:4d} C {feed:3d} uA  oscillates at {result.freq_mhz:.1f} MHz, swing {result.swing_v:.3f} V")
    print(f"equal_sides_failures = {failures}")
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(ROOT / "doc/ring_frequency.csv"))
    parser.add_argument("--work", default=str(ROOT / "build/ring_characterise"))
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--equal-sides", action="store_true", help="start every corner from the latched equal-sides state instead")
    args = parser.parse_args(argv)
    folder = Path(args.work)
    prepare(folder)
    if args.equal_sides:
        return equal_sides_start(folder, args.jobs)
    return frequency_table(folder, args.output, args.jobs)


if __name__ == "__main__":
    sys.exit(main())
