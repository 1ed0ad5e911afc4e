# ==============================================================================
# Makefile    alembic-filter build, benches and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/alembic.toml
CORNER  ?= tt

.PHONY: all channel bench test pytest signoff lock clean

all: test

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

channel:
	$(SIGNOFF) sim $(CONFIG) channel --corner $(CORNER)

bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# What CI runs
# ------------------------------------------------------------------------------

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
