# dashcolumn

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
CORNER ?= tt

.PHONY: all test signoff pytest sim blocks logic transfer lock layout venv picture plots cosim flow crossings crossing-runs crossings-clean

# A failed recipe leaves no target behind that a second make would take as done.
.DELETE_ON_ERROR:

# The Python environment of the measurement scripts, the command benches and the model,
# made from the system's Python 3 (python3-venv). Every signoff call runs with it first
# on PATH, so that the benches' python3 finds numpy; pytest is installed for make test only.
VENV := build/venv
VENV_BASE ?= /usr/bin/python3
SIGNOFF := PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff

# main job: the whole column converts at one corner, with the logic in the loop, and prints its codes
all: layout cosim venv
	$(SIGNOFF) sim signoff/dashcolumn.toml column --corner $(CORNER)

# one bench at one corner while designing, e.g. make sim BENCH=trip CORNER=ff_hot
sim: layout cosim venv
	$(SIGNOFF) sim signoff/dashcolumn.toml $(BENCH) --corner $(CORNER)

# the block benches of the pixel and limiter, the sense stage, the ramp and the bias
blocks: layout venv
	@set -e; for bench in comparator sense_block ramp_block bias_dc; do \
	  $(SIGNOFF) sim signoff/dashcolumn.toml $$bench --corner $(CORNER); done

# the conversion logic's self-checking testbench and reset test in Icarus
logic: venv
	$(SIGNOFF) sim signoff/dashcolumn.toml logic --corner tt

# the slice's DC transfer at every CI corner, with its nonlinearity in LSB
transfer: layout venv
	@set -e; for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim signoff/dashcolumn.toml transfer --corner $$corner; done

# what CI runs: every configuration whole, then the measurement tests
test: signoff pytest

signoff: layout cosim venv
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

pytest: $(VENV)/pytest.stamp
	$(VENV)/bin/python -m pytest -q tests

venv: $(VENV)/numpy.stamp

$(VENV)/pyvenv.cfg:
	rm -rf $(VENV)
	$(VENV_BASE) -m venv $(VENV)

$(VENV)/numpy.stamp: $(VENV)/pyvenv.cfg
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy
	touch $@

$(VENV)/pytest.stamp: $(VENV)/numpy.stamp
	$(VENV)/bin/pip install -q --disable-pip-version-check pytest
	touch $@

lock:
	signoff lock

# the drawn slice and its leaf cells, GDS in build/layout, and the copies of their
# extracted netlists that the benches simulate (layout/extracted.py); redone when the
# drawing script, the schematics it is matched against or the configurations change
LAYOUT_FILES := $(addprefix build/layout/,slice.gds pixel.gds limiter.gds sense.gds slice.spice pixel.spice limiter.spice)
LAYOUT_SOURCES := layout/slice.tcl layout/extracted.py $(addprefix spice/,slice.spice pixel.spice limiter.spice sense.spice) \
  signoff/slice.toml signoff/slice.limits.toml signoff/dashcolumn.toml signoff/dashcolumn.limits.toml

layout: $(LAYOUT_FILES)

$(LAYOUT_FILES) &: $(LAYOUT_SOURCES)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/slice.tcl
	signoff extract signoff/slice.toml slice -D netlist=
	signoff extract signoff/dashcolumn.toml pixel limiter -D pixel_netlist= -D limiter_netlist=
	@set -e; for cell in slice pixel limiter; do \
	  $(PYTHON) layout/extracted.py build/extracted/$$cell.spice build/layout/$$cell.spice; done

# the conversion logic compiled by Verilator for d_cosim (ngspice's vlnggen script).
# vlnggen names its library after a .v source and writes .so without one, so the
# library is renamed; it builds in a folder of its own because stray headers in the
# working folder break it.
COSIM_SOURCES := benches/column_logic.sv $(wildcard rtl/*.sv)

cosim: build/cosim/column_logic.so

build/cosim/column_logic.so: $(COSIM_SOURCES)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- -Wall -Wno-UNUSEDSIGNAL --top-module column_logic \
	  $(addprefix $(CURDIR)/,$(COSIM_SOURCES)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# the datasheet's plots, from the logs of the last whole signoff run, e.g.
# make plots RUN="whole signoff run of commit 1234abc"; matplotlib is needed here only
plots:
	@test -n "$(RUN)" || { echo "make plots: name the run with RUN=..." >&2; exit 1; }
	$(PYTHON) doc/plots.py build/signoff/dashcolumn/spec doc --run "$(RUN)"

# doc/slice.png from the slice GDS
picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/slice.gds doc/slice.png

# the conversion logic through the stock OpenROAD flow on sky130_fd_sc_hd, RTL to GDS
# in build/flow, with its worst slack at the slow and fast corners
flow:
	flow/flow.sh build/flow

# Crossings of the specification's ranges, outside CI: each block's shortest bench once
# at each crossing corner of crossings/crossings.toml, two runs at a time. Each log
# keeps its command and exit status, and doc/crossings.md is written from the logs.
CROSSINGS := sf_cold fs_cold ff_hot_low fs_hot_low sf_hot ss_hot ff_cold ff_hot_rc_high ss_cold_rc_low
CROSSING_BENCHES := column transfer sense_block bias_dc margin read_port
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench)-$(corner).log))

crossings: layout cosim venv
	$(MAKE) -j2 crossing-runs
	$(PYTHON) crossings/collect.py --corners "$(CROSSINGS)" --benches "$(CROSSING_BENCHES)" build/crossings > build/crossings/table.md

crossing-runs: $(CROSSING_LOGS)

# A failed run is kept with its status, so the table shows it; crossings-clean redoes all.
build/crossings/%.log:
	@mkdir -p build/crossings
	@command="signoff sim -j 1 crossings/crossings.toml $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) --samples 0 --out build/crossings/$*"; \
	echo "$$command"; \
	{ echo "command: $$command"; PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $$command 2>&1; echo "status: $$?"; } > $@.part; \
	mv $@.part $@

crossings-clean:
	rm -rf build/crossings
