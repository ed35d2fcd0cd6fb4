# pbias build and checks
PYTHON ?= python3
CONFIG := signoff/pbias.toml

.PHONY: all test signoff sense-sweep feed-fit ring-characterise time-top clean

all: rtl rtl/pb_feed_table.svh

include rtl/rtl.mk

# Tests of our own measurement code and the logic
test: all
	$(PYTHON) -m pytest -q tests
	$(PYTHON) scripts/logic_bench.py

signoff: all
	signoff run $(CONFIG)

# Records kept in doc/, made outside CI
sense-sweep:
	$(PYTHON) scripts/sense_sweep.py --config $(CONFIG)

ring-characterise:
	$(PYTHON) scripts/ring_characterise.py

feed-fit:
	$(PYTHON) scripts/feed_fit.py

# CPU time of one whole-circuit run (calibration and ring) at typical
time-top: all
	mkdir -p build/time
	/usr/bin/time -f "cpu_seconds = %U" -o build/time/top.cpu signoff sim $(CONFIG) top --corner tt --out build/time/top
	cat build/time/top.cpu

clean:
	rm -rf build
