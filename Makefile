# dashcolumn

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
CORNER ?= tt

.PHONY: all test signoff pytest sim blocks transfer lock layout picture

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
# extracted netlists that the benches simulate (model/extracted.py)
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/slice.tcl
	signoff extract signoff/slice.toml slice -D netlist=
	signoff extract signoff/dashcolumn.toml pixel limiter -D pixel_netlist= -D limiter_netlist=
	@set -e; for cell in slice pixel limiter; do \
	  $(PYTHON) model/extracted.py build/extracted/$$cell.spice build/layout/$$cell.spice; done

# doc/slice.png from the slice GDS
picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/slice.gds doc/slice.png
