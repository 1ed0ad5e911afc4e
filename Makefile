# ==============================================================================
# Makefile    alembic-filter build, benches and sign-off
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/alembic.toml
CORNER  ?= tt

.PHONY: all channel bench ccii crossings test pytest signoff clean

all: test

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

channel:
	signoff sim $(CONFIG) channel --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Outside CI: the crossings that the ranges allow, recorded failures and all
CROSSING_BENCHES := channel thd noise tia_loop vcm_loop follower_loop startup ccii trim_bank bias test_mux opamp

crossings:
	-signoff sim crossings/alembic_crossings.toml $(CROSSING_BENCHES) --samples 0 --out build/crossings
	$(PYTHON) tools/record_crossings.py build/crossings runs/crossings.md

# ------------------------------------------------------------------------------
# What CI runs
# ------------------------------------------------------------------------------

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/alembic.toml

ccii:
	$(PYTHON) tools/ccii_netlist.py > cells/ccii.spice

clean:
	rm -rf build
