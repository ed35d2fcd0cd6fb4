# pb_sar logic: feed table, Icarus benches, synthesis to kit cells and the d_cosim image

PYTHON ?= python3
RTL_BUILD := build/rtl
RTL_KIT_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
                  $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
RTL_SOURCES := rtl/pb_sar.sv rtl/pb_feed_table.svh

.PHONY: rtl rtl-logic rtl-logic-netlist rtl-check rtl-check-n rtl-check-skew rtl-test

rtl: $(RTL_BUILD)/pb_sar_cells.spice $(RTL_BUILD)/pb_sar_cosim.vvp

rtl/pb_feed_table.svh: rtl/feed_table.py
	$(PYTHON) -m rtl.feed_table $@

# Synthesis
$(RTL_BUILD)/pb_sar.json $(RTL_BUILD)/pb_sar_synth.v &: $(RTL_SOURCES) rtl/synth_pb_sar.tcl
	mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/synth.log -c rtl/synth_pb_sar.tcl

$(RTL_BUILD)/pb_sar_cells.spice: $(RTL_BUILD)/pb_sar.json rtl/netlist_spice.py
	$(PYTHON) -m rtl.netlist_spice $< $@

# d_cosim image, with pb_sar as the only top module
$(RTL_BUILD)/pb_sar_cosim.vvp: $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -I rtl -s pb_sar -o $@ rtl/pb_sar.sv $(RTL_KIT_VERILOG) 2> $(RTL_BUILD)/pb_sar_cosim.log

# Benches
rtl-logic: rtl/pb_feed_table.svh
	$(PYTHON) -m rtl.logic_bench

rtl-logic-netlist: $(RTL_BUILD)/pb_sar_synth.v
	$(PYTHON) -m rtl.logic_bench --netlist

rtl-test: $(RTL_BUILD)/pb_sar_cells.spice
	$(PYTHON) -m pytest -q tests/test_synth.py tests/test_feed_table.py

# Transistor-level cells beside the d_cosim RTL, once in each mode, about 14 and 24 minutes of one ngspice thread
RTL_CHECK_FIGURES := '^(skew_mode|logic_idd|en_|done_|ring_en_|cycles_|dac_settle|code_|codep_|feed_)[a-z_]* = '

rtl-check: rtl-check-n rtl-check-skew

rtl-check-n rtl-check-skew: rtl-check-%: $(RTL_BUILD)/pb_sar_cells.spice $(RTL_BUILD)/pb_sar_cosim.vvp
	mkdir -p $(RTL_BUILD)/check/$*
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(RTL_BUILD)/pb_sar_cells.spice $(RTL_BUILD)/check/$*/
	sed 's/^.param skew_mode = 0$$/.param skew_mode = $(if $(filter skew,$*),1,0)/' rtl/pb_sar_check.spice > $(RTL_BUILD)/check/$*/pb_sar_check.spice
	sed 's#$$ROOT#$(CURDIR)#' benches/pb_sar_cosim.spice > $(RTL_BUILD)/check/$*/pb_sar_cosim.spice
	cd $(RTL_BUILD)/check/$* && PDK=ihp-sg13g2 ngspice -b pb_sar_check.spice > check.log 2>&1
	grep -E $(RTL_CHECK_FIGURES) $(RTL_BUILD)/check/$*/check.log
