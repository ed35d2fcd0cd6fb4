# pbias build and checks
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/pbias.toml

.PHONY: all test signoff layout extracted flow model record-packages model-temperature model-montecarlo layout-png sense-sweep feed-fit ring-characterise crossings startup-records mismatch-corners linearity cmp-noise plots datasheet-table bench-cpu time-top clean

all: rtl rtl/pb_feed_table.svh layout extracted flow model

include rtl/rtl.mk

# Tests of our own measurement code and the logic
test: all
	$(PYTHON) -m pytest -q tests
	$(PYTHON) -m rtl.logic_bench

signoff: all
	signoff run $(CONFIG)

# Drawn blocks, from the kit's PCells through KLayout's Python module
BLOCKS := pb_core pb_pdet
LAYOUT := $(BLOCKS:%=build/layout/%.gds)
EXTRACTED := $(BLOCKS:%=build/extracted/%_merged.spice)

layout: $(LAYOUT)

build/layout/%.gds: layout/%.py layout/drawing.py spice/%.spice
	$(PYTHON_EXE) -m layout.$*

build/layout/pb_core.gds: spice/pb_opamp.spice

# Capacitance extraction by Magic through signoff, fingers merged for simulation
extracted: $(EXTRACTED)

build/extracted/%_merged.spice: build/layout/%.gds spice/%.spice signoff/%.toml layout/merge_fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) -m layout.merge_fingers build/extracted/$*.spice $@

build/extracted/pb_core_merged.spice: spice/pb_opamp.spice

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
	$(PYTHON) -m model.model_temperature --jobs 2

model-montecarlo: model extracted
	$(PYTHON) -m model.model_montecarlo --jobs 2

layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/pb_core.gds doc/pb_core_layout.png 900
	$(PYTHON_EXE) layout/plot_layout.py build/layout/pb_pdet.gds doc/pb_pdet_layout.png 900

# Records kept in doc/, made outside CI
sense-sweep:
	$(PYTHON) -m records.sense_sweep --config $(CONFIG)

ring-characterise:
	$(PYTHON) -m records.ring_characterise

feed-fit:
	$(PYTHON) -m records.feed_fit
	$(PYTHON) -m records.feed_fit --skew

# Shortest bench of each block at the crossings of the specification's ranges
crossings:
	$(PYTHON) -m records.crossings

# Restart after a power-good drop and the comparator bias start-up on the NQS model, in doc/startup_records.rst
startup-records: all
	$(PYTHON) -m records.startup_records --jobs 2

# Mismatch bench at ss_cold and ff_hot, 20 samples each, in doc/mismatch_corners.rst and doc/mismatch_corners.csv
mismatch-corners: all
	$(PYTHON) -m records.mismatch_corners

# DNL and INL of pb_dac and pb_feed at typical, in doc/linearity.rst and doc/linearity.csv
linearity: rtl/pb_feed_table.svh
	$(PYTHON) -m records.linearity

# Comparator noise against the LSB, an estimate from .noise, in doc/cmp_noise.rst
cmp-noise: extracted
	$(PYTHON) -m records.cmp_noise

# Datasheet plots in doc/, from the records that exist. Only the plots need matplotlib, so CI leaves it out.
record-packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib

plots: record-packages
	$(PYTHON) -m records.plots

# Results table of the datasheet and the README, from the last sign-off runs
datasheet-table:
	$(PYTHON) -m records.datasheet_table

# CPU seconds of every bench at every corner, recorded in doc/bench_cpu.csv
bench-cpu: all
	$(PYTHON) -m records.bench_cpu signoff/pbias.toml signoff/pb_core.toml signoff/pb_pdet.toml --jobs 4 --cores 2

# CPU time of one whole-circuit run (calibration and ring) at typical
time-top: all
	mkdir -p build/time
	/usr/bin/time -f "cpu_seconds = %U" -o build/time/top.cpu signoff sim $(CONFIG) top --corner tt --out build/time/top
	cat build/time/top.cpu

clean:
	rm -rf build
