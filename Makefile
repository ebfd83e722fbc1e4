CONFIG := signoff/dtcpll.toml
CORNER ?= tt

# The Python packages go in the project's own environment, since a system
# Python may refuse pip. Its bin comes first on PATH, so the benches that
# signoff starts as python3 run in it too.
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup model loop crossings check test signoff behavioural clean

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV) || { apt-get update && apt-get install -y python3-venv && python3 -m venv $(VENV); }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

# MAIN JOB
# The model bench at one corner through the sign-off command (block decks,
# noise, the sampled model and the cold start through the RTL), then the
# phase noise by source as a plot.
model: setup
	signoff sim $(CONFIG) model --corner $(CORNER)
	$(PYTHON) benches/noise.py --corner $(CORNER) --plot doc/plots/phase_noise_$(CORNER).png

# The closed loop at one corner, then its lock transient as a plot.
loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) benches/plot_lock.py build/signoff/dtcpll.sim.loop/spec/loop/$(CORNER) doc/plots/lock_$(CORNER).png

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
