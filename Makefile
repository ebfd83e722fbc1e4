CONFIG := signoff/dtcpll.toml
CORNER ?= tt

# The Python packages go in the project's own environment, since a system
# Python may refuse pip. Its bin comes first on PATH, so the benches that
# signoff starts as python3 run in it too.
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup main sheet model loop crossings check test signoff behavioural clean

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV) || { apt-get update && apt-get install -y python3-venv && python3 -m venv $(VENV); }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

# MAIN JOB
# The block decks and the model bench at one corner through the sign-off
# command, each in its own run folder, JOBS of them side by side with
# SIM_CORES cores each, then the datasheet's table and plots of that corner
# in build/datasheet/. The model bench runs alone after the decks because it
# keeps two simulations going by itself. A bench that fails or misses a row
# still leaves its figures for the table, and the job fails at its end.
# At 8cc6959 the job took 27.9 minutes and 39.0 core-minutes at tt with
# JOBS=2 on a shared machine (load 5 to 25 on 8 cores): 19.9 minutes of
# decks, 7.9 of the model bench and half a minute of table and plots.
JOBS ?= 2
SIM_CORES ?= 1
SHEET := build/datasheet
DECKS := vco dtc cp div sampler cp_pulse pfd hold bias
SIMS := $(DECKS) model

main: setup
	rm -rf $(SHEET) $(SIMS:%=build/signoff/dtcpll.sim.%)
	mkdir -p $(SHEET)
	status=0; \
	$(MAKE) --no-print-directory -k -j$(JOBS) $(DECKS:%=$(SHEET)/%.sim) || status=1; \
	$(MAKE) --no-print-directory $(SHEET)/model.sim || status=1; \
	$(MAKE) --no-print-directory sheet RUN="$(SIMS:%=build/signoff/dtcpll.sim.%)" OUT=$(SHEET) \
	  DESCRIPTION="the main job's signoff sim runs at $(CORNER), commit $(COMMIT), $(DATE)" || status=1; \
	exit $$status

$(SHEET)/%.sim:
	signoff sim -j $(SIM_CORES) $(CONFIG) $* --corner $(CORNER) > $(SHEET)/$*.log 2>&1 || { tail -5 $(SHEET)/$*.log; exit 1; }
	touch $@

# The datasheet's table and plots from a run: RUN is a check run's folder
# (build/signoff/dtcpll) or signoff sim folders, OUT the folder written.
# Without OUT the table goes into doc/datasheet.md and the plots into doc/plots.
RUN ?= build/signoff/dtcpll
OUT ?=
COMMIT ?= $(shell git describe --always --dirty --abbrev=7)
DATE ?= $(shell date -u +"%-d %B %Y")
DESCRIPTION ?= the run of commit $(COMMIT), $(DATE)

sheet: setup
	$(PYTHON) benches/datasheet.py --limits signoff/dtcpll.limits.toml --config $(CONFIG) --pending signoff/pending \
	  --run "$(DESCRIPTION)" $(if $(OUT),--out $(OUT)/results.md,--datasheet doc/datasheet.md) $(RUN)
	$(PYTHON) benches/plot_all.py --out $(or $(OUT),doc/plots) $(RUN)

# The model bench alone at one corner, and its phase noise by source.
model: setup
	signoff sim $(CONFIG) model --corner $(CORNER)
	mkdir -p $(SHEET)
	$(PYTHON) benches/plot_phase_noise.py build/signoff/dtcpll.sim.model/spec/model/$(CORNER)/model_xcheck_$(CORNER).json \
	  $(SHEET)/phase_noise_$(CORNER).png

# The closed loop at one corner, then its lock transient as a plot beside
# the main job's; the committed plots come from a check run (make sheet).
loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER)
	mkdir -p build/datasheet
	$(PYTHON) benches/plot_lock.py build/signoff/dtcpll.sim.loop/spec/loop/$(CORNER) build/datasheet/lock_$(CORNER).png

# Each block's shortest bench at the crossed corners, outside CI; the
# record of a run goes in doc/notes/crossings.md.
crossings: setup
	$(PYTHON) benches/crossings.py

# TESTS AND SIGN-OFF
check: setup test signoff

test:
	$(PYTHON) -m pytest -q tests

# The pending list is printed whatever the verdict, and the verdict's exit
# status is kept: FAIL and ERROR fail the target, OPEN and PASS do not.
signoff:
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

behavioural:
	mkdir -p build/behavioural
	iverilog -g2012 -s top_behavioural -o build/behavioural/loop_behavioural.vvp \
	  -I rtl $$(cat rtl/sources.f) tb/loop/*.sv
	cp benches/loop_behavioural.sp build/behavioural/
	printf 'set num_threads=1\n' > build/behavioural/.spiceinit
	cd build/behavioural && ngspice -b loop_behavioural.sp > loop_behavioural.log

clean:
	rm -rf build

include rtl/Makefile.inc
include flow/Makefile.inc

# The loop bench's ten transistor cycles at one corner with the DTC gain
# preset 20 % high and 20 % low, each run's signs summed into the LMS update
# that they would make; outside CI.
.PHONY: lms-transistor
lms-transistor: setup
	signoff sim benches/lms_transistor.toml lms_transistor --corner $(CORNER)
