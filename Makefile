# pbias build and checks
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/pbias.toml

.PHONY: all test signoff layout extracted flow model record-packages model-temperature model-montecarlo layout-png sense-sweep feed-fit ring-characterise crossings startup-records linearity cmp-noise plots datasheet-table bench-cpu time-top clean

all: rtl rtl/pb_feed_table.svh layout extracted flow model

include rtl/rtl.mk

# Tests of our own measurement code and the logic
test: all
	$(PYTHON) -m pytest -q tests
	$(PYTHON) scripts/logic_bench.py

signoff: all
	signoff run $(CONFIG)

# Drawn pb_core, from the kit's PCells through KLayout's Python module
LAYOUT := build/layout/pb_core.gds
EXTRACTED := build/extracted/pb_core_merged.spice

layout: $(LAYOUT)

$(LAYOUT): layout/pb_core.py
	$(PYTHON_EXE) layout/pb_core.py

# Capacitance extraction by Magic through signoff, fingers merged for simulation
extracted: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT) spice/pb_core.spice spice/pb_opamp.spice signoff/pb_core.toml scripts/merge_fingers.py
	signoff extract signoff/pb_core.toml pb_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/pb_core.spice $@

# pb_sar through the kit's OpenROAD flow on two threads, everything under build/flow. ORFS writes into the
# folder it runs from, so it runs from there.
FLOW_WORK = $(CURDIR)/build/flow
FLOW_RESULT := build/flow/results/ihp-sg13g2/pb_sar/base/6_final.odb

flow: $(FLOW_RESULT)

$(FLOW_RESULT): $(RTL_SOURCES) $(wildcard flow/pb_sar/*)
	@test -f "$(FLOW_HOME)/Makefile" || { echo "flow: FLOW_HOME does not hold the ORFS flow"; exit 1; }
	mkdir -p $(FLOW_WORK)
	cd $(FLOW_WORK) && /usr/bin/time -f "wall_seconds = %e\ncpu_seconds = %U + %S" -o make_flow.time \
	  $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/pb_sar/config.mk WORK_HOME=$(FLOW_WORK) NUM_CORES=2 finish \
	  > make_flow.log 2>&1 || (tail -40 make_flow.log; exit 1)
	cat $(FLOW_WORK)/make_flow.time
	touch $@

# Verilog-A model of the detector and DAC. OpenVAF's default target is the host's own CPU, which we avoid.
model: build/model/pb_detector.osdi

build/model/pb_detector.osdi: model/pb_detector.va
	mkdir -p build/model
	openvaf --target_cpu generic $< -o $@

# Records on the model, outside CI, written to doc/model_records.rst and its CSV files
model-temperature: model extracted
	$(PYTHON) scripts/model_temperature.py --jobs 2

model-montecarlo: model extracted
	$(PYTHON) scripts/model_montecarlo.py --jobs 2

layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/pb_core.gds doc/pb_core_layout.png 900

# Records kept in doc/, made outside CI
sense-sweep:
	$(PYTHON) scripts/sense_sweep.py --config $(CONFIG)

ring-characterise:
	$(PYTHON) scripts/ring_characterise.py

feed-fit:
	$(PYTHON) scripts/feed_fit.py
	$(PYTHON) scripts/feed_fit.py --skew

# Shortest bench of each block at the crossings of the specification's ranges
crossings:
	$(PYTHON) scripts/crossings.py

# Restart after a power-good drop and the comparator bias start-up on the NQS model, in doc/startup_records.rst
startup-records: all
	$(PYTHON) scripts/startup_records.py --jobs 2

# DNL and INL of pb_dac and pb_feed at typical, in doc/linearity.rst and doc/linearity.csv
linearity: rtl/pb_feed_table.svh
	$(PYTHON) scripts/linearity.py

# Comparator noise against the LSB, an estimate from .noise, in doc/cmp_noise.rst
cmp-noise: extracted
	$(PYTHON) scripts/cmp_noise.py

# Datasheet plots in doc/, from the records that exist. Only the plots need matplotlib, so CI leaves it out.
record-packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib

plots: record-packages
	$(PYTHON) scripts/plots.py

# Results table of the datasheet and the README, from the last sign-off runs
datasheet-table:
	$(PYTHON) scripts/datasheet_table.py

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
