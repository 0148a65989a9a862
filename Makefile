# dashcolumn

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
CORNER ?= tt

.PHONY: all test signoff pytest sim blocks lock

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

# what CI runs: every configuration whole, then the measurement tests
test: signoff pytest

signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

pytest:
	$(PYTHON) -m pytest -q tests

lock:
	signoff lock
