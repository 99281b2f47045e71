SHELL := /bin/bash
# The project's Python is a venv under build/, since a distribution's Python refuses pip.
# Its bin folder goes first on PATH, so the post scripts and commands that signoff starts
# as python3 run in it too.
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)
PACKAGES := numpy scipy pytest klayout matplotlib
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MODELS_CONFIG := signoff/lepbridgeamp.toml
ANALOG_CONFIGS := $(filter-out $(MODELS_CONFIG),$(CONFIGS))
BENCHES := top loop loop_test slew gain8 offset testbuf supply psrr noise icmr well_pnp chop clock null_loop nuller_input
TABLES := build/gmid/nfet_01v8_tt.npz
BLOCKS := ota ladder
LAYOUTS := $(addprefix build/gds/,$(addsuffix .gds,$(BLOCKS)))

.PHONY: all packages gmid sizing sequencer typical layout pictures datasheet operating-point crossings ladder-choice floor clock-floor top-floor power-up noise-point check test signoff clean

all: sizing typical

# PYTHON PACKAGES
packages: $(VENV)/installed

$(VENV)/installed:
	python3 -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 $(PYTHON) -m pip install --quiet $(PACKAGES)
	@touch $@

# GM/ID TABLES AND SIZING
gmid: $(TABLES)

$(TABLES): lepbridgeamp/gmid.py signoff/lepbridgeamp.limits.toml | packages
	$(PYTHON) -m lepbridgeamp.gmid

sizing: gmid
	$(PYTHON) -m lepbridgeamp.sizing

# SEQUENCER
# Yosys maps the RTL onto sky130_fd_sc_hd, then cellmap writes the transistor netlist that
# ngspice runs. abc needs a short writable TMPDIR.
SEQUENCER := build/sequencer/sequencer.spice
SEQUENCER_PORTS := CLK CHOP PD MON PHI SAMPLE EN

sequencer: $(SEQUENCER)

build/sequencer/sequencer.v: rtl/sequencer.sv rtl/synth.tcl
	@mkdir -p build/sequencer
	TMPDIR=/tmp yosys -q -c rtl/synth.tcl -l build/sequencer/synth.log

$(SEQUENCER): build/sequencer/sequencer.v lepbridgeamp/cellmap.py | packages
	$(PYTHON) -m lepbridgeamp.cellmap build/sequencer/sequencer.v $@ --ports "$(SEQUENCER_PORTS)"

# TYPICAL BENCHES
# One signoff sim a bench at tt, each in its own folder, then their rows as one table. A bench
# whose signoff sim fails, on a missed row or a run that gave no value, still leaves its status,
# so that every bench runs and the table shows them all before make fails with their names.
typical: $(addprefix build/typical/,$(addsuffix .done,$(BENCHES)))
	@$(PYTHON) -m lepbridgeamp.table $(addprefix build/typical/,$(BENCHES))
	@failed=$$(for bench in $(BENCHES); do \
		[ "$$(cat build/typical/$$bench.status 2>/dev/null)" = 0 ] || echo $$bench; done); \
	if [ -n "$$failed" ]; then echo "make: signoff sim failed at tt for" $$failed; exit 1; fi

build/typical/%.done: spice/*.spice benches/%.spice benches/include/*.spice lepbridgeamp/*.py signoff/lepbridgeamp.toml $(SEQUENCER) $(LAYOUTS)
	@mkdir -p build/typical
	signoff sim signoff/lepbridgeamp.toml $* --corner tt --out build/typical/$*; echo $$? > build/typical/$*.status
	@touch $@

# LAYOUT
# One klayout.db script a drawn block; the GDS stays in build/gds
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py | packages
	@mkdir -p build/gds
	$(PYTHON) layout/$*.py

pictures: layout
	$(PYTHON) layout/picture.py $(BLOCKS)

# DATASHEET
# The curves come from a whole sign-off run's folder, the tables from its values.csv in runs/
RUN ?= build/signoff/lepbridgeamp/spec
datasheet:
	$(PYTHON) -m lepbridgeamp.plots $(RUN)
	$(PYTHON) -m lepbridgeamp.datasheet --write --values $(RUN)/values.csv

# The noise bench's operating point against the top bench's at the same state, from a sign-off run.
# RUN_NAME names that run in the record, since a folder outside the tree may not last.
RUN_NAME ?= the sign-off run of `make check`
noise-point:
	$(PYTHON) -m lepbridgeamp.noise_point --run $(RUN) --name '$(RUN_NAME)'

# RECORDED SWEEPS
# Longer than CI wants; each writes its record in runs/
crossings: layout sequencer
	$(PYTHON) -m lepbridgeamp.crossings

ladder-choice: sequencer
	$(PYTHON) -m lepbridgeamp.ladder_choice

# Bench chop at tt and ss_hot at a tenth of its reltol and from the static preset over a long
# record, against its own, recorded in runs/chop-floor.md
floor: layout sequencer
	$(PYTHON) -m lepbridgeamp.floor --samples 10

# Bench clock at every corner at a tenth of its reltol, recorded in runs/clock-floor.md
clock-floor: layout sequencer
	$(PYTHON) -m lepbridgeamp.clock_floor

# The top bench at tt at its own reltol and at a tenth of it, recorded in runs/top-floor.md
top-floor: layout sequencer
	$(PYTHON) -m lepbridgeamp.top_floor

# The whole circuit powering up with CHOP tied to VDD and CLK running, at every corner, recorded in
# runs/power-up.md
power-up: layout sequencer
	$(PYTHON) -m lepbridgeamp.power_up

# The model bench at three corners leaves the extracted netlists that the table reads
OPERATING_CORNERS := tt ss_cold ff_hot
operating-point: layout sequencer
	for corner in $(OPERATING_CORNERS); do \
	  signoff sim signoff/lepbridgeamp.toml model --corner $$corner --out build/model/$$corner || exit 1; \
	done
	$(PYTHON) -m lepbridgeamp.operating_point $(foreach corner,$(OPERATING_CORNERS),build/model/$(corner)/spec/model/$(corner))
	$(PYTHON) -m lepbridgeamp.sizing

# CHECKS
# The README's table and the datasheet must agree with the run just made
check: layout sequencer test signoff
	$(PYTHON) -m lepbridgeamp.datasheet --check

test: packages gmid
	$(PYTHON) -m pytest -q tests

# The analog configurations run beside the models configuration, whose chopped runs take most of
# the time. The models configuration prints as it goes, so that a run stopped from outside still
# shows how far it came, and each analog log is printed whole once every run has ended.
signoff: packages sequencer $(LAYOUTS)
	@mkdir -p build
	@rm -f build/signoff-*.log build/signoff-*.status
	@for config in $(ANALOG_CONFIGS); do \
		( signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; \
		  echo $$? > build/signoff-$$(basename $$config .toml).status ) & \
	done; \
	signoff run $(MODELS_CONFIG); models=$$?; \
	wait; \
	failed=0; \
	if [ "$$models" != 0 ]; then echo "signoff run $(MODELS_CONFIG) ended with status $$models"; failed=$$models; fi; \
	for config in $(ANALOG_CONFIGS); do \
		name=$$(basename $$config .toml); \
		cat build/signoff-$$name.log; \
		status=$$(cat build/signoff-$$name.status); \
		if [ "$$status" != 0 ]; then echo "signoff run $$config ended with status $$status"; failed=$${status:-1}; fi; \
	done; \
	exit $$failed

clean:
	rm -rf build
