# LOGIC
PYTHON ?= python3
RTL_SOURCES := $(shell cat rtl/sources.f)
RTL_BUILD ?= build/rtl
NO_LATCH := select -assert-none t:\$$_DLATCH* t:\$$dlatch* t:\$$adlatch* t:\$$_SR_* t:\$$sr

.PHONY: rtl-test rtl-synth rtl-calibration

rtl-test:
	RTL_BUILD=$(abspath $(RTL_BUILD)) $(PYTHON) -m pytest tests/test_rtl.py tests/test_logic_units.py tests/test_logic_measures.py tests/test_logic_bench.py

rtl-synth: $(RTL_SOURCES) rtl/calibration.svh
	mkdir -p $(RTL_BUILD)
	yosys -l $(RTL_BUILD)/synth.log -p "read_slang --top dtcpll_logic -I rtl $(RTL_SOURCES); synth -top dtcpll_logic; check -assert; \
	  $(NO_LATCH); stat; write_verilog -noattr $(RTL_BUILD)/dtcpll_logic.synth.v"
	yosys -l $(RTL_BUILD)/synth_core.log -p "read_slang --top dtcpll_core -I rtl $(RTL_SOURCES); synth -top dtcpll_core; check -assert; \
	  $(NO_LATCH); stat; write_verilog -noattr $(RTL_BUILD)/dtcpll_core.synth.v"

# The table comes from the cp deck's log at tt once the 6-bit pump prints it;
# until then rtl/calibration.svh holds the nominal law.
CP_LOG ?=
KVCO_GHZ_PER_V ?= 6.6
ICP_UA ?= 20

rtl-calibration:
	$(PYTHON) rtl/gen_calibration.py $(if $(CP_LOG),--log $(CP_LOG),--nominal) \
	  --kvco-ghz-per-v $(KVCO_GHZ_PER_V) --icp-ua $(ICP_UA)
