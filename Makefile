# ==============================================================================
# Makefile    alembic-filter build, benches and sign-off
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/alembic.toml
CORNER  ?= tt

.PHONY: all channel bench ccii test pytest signoff clean

all: test

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

channel:
	signoff sim $(CONFIG) channel --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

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
