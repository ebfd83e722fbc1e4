# LOGIC
PYTHON ?= python3
RTL_SOURCES := rtl/modulator.sv rtl/dtc_code.sv rtl/dtcpll_core.sv
RTL_BUILD ?= build/rtl

.PHONY: rtl-test rtl-synth

rtl-test:
	RTL_BUILD=$(abspath $(RTL_BUILD)) $(PYTHON) -m pytest tests/test_rtl.py

rtl-synth: $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	yosys -l $(RTL_BUILD)/synth.log -p "read_slang $(RTL_SOURCES); synth -top dtcpll_core; check -assert; \
	  select -assert-none t:\$$_DLATCH* t:\$$dlatch* t:\$$adlatch* t:\$$_SR_* t:\$$sr; \
	  stat; write_verilog -noattr $(RTL_BUILD)/dtcpll_core.synth.v"
