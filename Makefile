# dashcolumn

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
CORNER ?= tt

.PHONY: all test signoff pytest sim blocks transfer lock layout picture flow crossings crossing-runs crossings-clean

# main job: the whole column converts at one corner and prints its codes
all:
	signoff sim signoff/dashcolumn.toml column --corner $(CORNER)

# one bench at one corner while designing, e.g. make sim BENCH=trip CORNER=ff_hot
sim:
	signoff sim signoff/dashcolumn.toml $(BENCH) --corner $(CORNER)

# the block benches of the pixel and limiter, the sense stage, the ramp and the bias
blocks:
	@set -e; for bench in comparator sense_block ramp_block bias_dc; do \
	  signoff sim signoff/dashcolumn.toml $$bench --corner $(CORNER); done

# the slice's DC transfer at every CI corner, with its nonlinearity in LSB
transfer: layout
	@set -e; for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/dashcolumn.toml transfer --corner $$corner; done

# what CI runs: every configuration whole, then the measurement tests
test: signoff pytest

signoff: layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

pytest:
	$(PYTHON) -m pytest -q tests

lock:
	signoff lock

# the drawn slice and its leaf cells, GDS in build/layout, and the copies of their
# extracted netlists that the benches simulate (layout/extracted.py)
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/slice.tcl
	signoff extract signoff/slice.toml slice -D netlist=
	signoff extract signoff/dashcolumn.toml pixel limiter -D pixel_netlist= -D limiter_netlist=
	@set -e; for cell in slice pixel limiter; do \
	  $(PYTHON) layout/extracted.py build/extracted/$$cell.spice build/layout/$$cell.spice; done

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

crossings: layout
	$(MAKE) -j2 crossing-runs
	$(PYTHON) crossings/collect.py --corners "$(CROSSINGS)" --benches "$(CROSSING_BENCHES)" build/crossings > build/crossings/table.md

crossing-runs: $(CROSSING_LOGS)

# A failed run is kept with its status, so the table shows it; crossings-clean redoes all.
build/crossings/%.log:
	@mkdir -p build/crossings
	@command="signoff sim -j 1 crossings/crossings.toml $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) --samples 0 --out build/crossings/$*"; \
	echo "$$command"; \
	{ echo "command: $$command"; $$command 2>&1; echo "status: $$?"; } > $@.part; \
	mv $@.part $@

crossings-clean:
	rm -rf build/crossings
