# LOGIC THROUGH OPENROAD
FLOW_BUILD ?= build/flow

.PHONY: flow flow-plot

flow:
	python3 flow/run --out $(FLOW_BUILD)

flow-plot:
	$(PYTHON_EXE) flow/plot_routed.py $(FLOW_BUILD)/orfs doc/plots/logic_routed.png
