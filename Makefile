# dashcolumn

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
CORNER ?= tt

.PHONY: all test signoff pytest sim lock

# main job: the whole column converts at one corner and prints its codes
all:
	signoff sim signoff/dashcolumn.toml column --corner $(CORNER)

# one bench at one corner while designing, e.g. make sim BENCH=trip CORNER=ff_hot
sim:
	signoff sim signoff/dashcolumn.toml $(BENCH) --corner $(CORNER)

# what CI runs: every configuration whole, then the measurement tests
test: signoff pytest

signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

pytest:
	$(PYTHON) -m pytest -q tests

lock:
	signoff lock
