# pbias build and checks
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/pbias.toml

.PHONY: all test signoff layout extracted layout-png sense-sweep feed-fit ring-characterise crossings startup-records bench-cpu time-top clean

all: rtl rtl/pb_feed_table.svh layout extracted

include rtl/rtl.mk

# Tests of our own measurement code and the logic
test: all
	$(PYTHON) -m pytest -q tests
	$(PYTHON) scripts/logic_bench.py

signoff: all
	signoff run $(CONFIG)

# Drawn pb_core, from the kit's PCells through KLayout's Python module
layout:
	$(PYTHON_EXE) layout/pb_core.py

# Capacitance extraction by Magic through signoff, fingers merged for simulation
extracted: layout
	signoff extract signoff/pb_core.toml pb_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/pb_core.spice build/extracted/pb_core_merged.spice

layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/pb_core.gds doc/pb_core_layout.png 900

# Records kept in doc/, made outside CI
sense-sweep:
	$(PYTHON) scripts/sense_sweep.py --config $(CONFIG)

ring-characterise:
	$(PYTHON) scripts/ring_characterise.py

feed-fit:
	$(PYTHON) scripts/feed_fit.py

# Shortest bench of each block at the crossings of the specification's ranges
crossings:
	$(PYTHON) scripts/crossings.py

# Restart after a power-good drop and the comparator bias start-up on the NQS model, in doc/startup_records.rst
startup-records: all
	$(PYTHON) scripts/startup_records.py --jobs 2

# CPU seconds of every bench at every corner, recorded in doc/bench_cpu.csv
bench-cpu: all
	$(PYTHON) scripts/bench_cpu.py signoff/pbias.toml signoff/pb_core.toml --jobs 4 --cores 2

# CPU time of one whole-circuit run (calibration and ring) at typical
time-top: all
	mkdir -p build/time
	/usr/bin/time -f "cpu_seconds = %U" -o build/time/top.cpu signoff sim $(CONFIG) top --corner tt --out build/time/top
	cat build/time/top.cpu

clean:
	rm -rf build
