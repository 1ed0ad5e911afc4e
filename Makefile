# ==============================================================================
# Makefile    alembic-filter build, benches and sign-off
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/alembic.toml
CORNER  ?= tt
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := $(basename $(notdir $(wildcard layout/*.tcl)))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all channel bench ccii layout crossings reach drift trim-crossings constants contributors model-thd model-grid trim-yield views plots results logic flow models register test pytest signoff clean

all: test

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

channel: models
	signoff sim $(CONFIG) channel --corner $(CORNER)

bench: models register
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Outside CI: the crossings that the ranges allow, recorded failures and all
CROSSING_BENCHES := channel thd noise tia_loop vcm_loop follower_loop startup ccii zstep trim_bank bias test_mux opamp

crossings: layout models
	-signoff sim crossings/alembic_crossings.toml $(CROSSING_BENCHES) --samples 0 --out build/crossings
	$(PYTHON) tools/record_crossings.py build/crossings runs/crossings.md

# Outside CI: both banks' reach at 27 C with 0 pF and 5 pF of source
reach: layout models
	-signoff sim crossings/alembic_reach.toml reach --samples 0 --out build/reach
	$(PYTHON) tools/record_crossings.py build/reach runs/bank_reach.md reach

# Outside CI: the corner's drift with the code held, at 1.8 V
drift: layout models
	mkdir -p build/drift
	signoff sim crossings/alembic_reach.toml channel --corner tt --at temp=-40,27,125 \
	    --samples 0 --out build/drift/tt > build/drift/run.log
	signoff sim crossings/alembic_reach.toml channel --corner ss_passives_high --at code=0 \
	    --at temp=-40,27,125 --samples 0 --out build/drift/ss >> build/drift/run.log
	signoff sim crossings/alembic_reach.toml channel --corner ff_passives_low --at code=31 \
	    --at temp=-40,27,125 --samples 0 --out build/drift/ff >> build/drift/run.log
	$(PYTHON) tools/record_drift.py build/drift/run.log runs/drift.md

# Outside CI: the production trim at the crossings, misses included
trim-crossings: layout models
	-signoff sim crossings/alembic_trim.toml trim --samples 0 --out build/trim_crossings
	$(PYTHON) tools/record_crossings.py build/trim_crossings runs/trim_crossings.md trim

# Outside CI: the procedure's constants from the extracted conveyors over the corners
constants: layout models
	$(PYTHON) tools/trim_constants.py

# Outside CI: the output noise's sources ranked at one corner and code
CODE ?= 0
contributors: layout models
	$(PYTHON) tools/noise_contributors.py --corner $(CORNER) --code $(CODE)

# Control register: its Icarus testbench and its run through the kit's flow
logic:
	sh tests/logic/run_logic.sh

flow:
	sh flow/run_flow.sh

# Verilog-A conveyor for OpenVAF, and the register compiled for d_cosim
models: build/models/ccii.osdi

build/models/ccii.osdi: models/ccii.va
	mkdir -p build/models
	openvaf models/ccii.va -o build/models/ccii.osdi

register: build/register/alembic_ctrl

build/register/alembic_ctrl: rtl/alembic_ctrl.sv
	mkdir -p build/register
	iverilog -g2012 -o build/register/alembic_ctrl rtl/alembic_ctrl.sv

# ------------------------------------------------------------------------------
# Model records, outside CI
# ------------------------------------------------------------------------------

# The channel on the fitted Verilog-A conveyors, misses and failed runs kept
model-thd: layout models
	$(PYTHON) tools/model_records.py thd
	$(PYTHON) tools/model_plots.py

model-grid: layout models
	$(PYTHON) tools/model_records.py grid

# The procedure on 200 fixed-seed virtual parts at each corner
trim-yield: layout models
	$(PYTHON) tools/model_records.py yield

# ------------------------------------------------------------------------------
# What CI runs
# ------------------------------------------------------------------------------

test: pytest layout models register signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, the drawn cells first
signoff: layout models register
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Drawn cells from their Magic scripts, into build/layout
layout:
	for cell in $(DRAWN); do $(MAGIC) layout/$$cell.tcl < /dev/null || exit 1; \
	    test -s build/layout/$$cell.gds || exit 1; done

ccii:
	$(PYTHON) tools/ccii_netlist.py > cells/ccii.spice

# Results tables of the README and the datasheet: schematic, extracted and model; run make model-thd first
RESULT_BENCHES := channel supply thd noise tia_loop vcm_loop follower_loop startup power ccii zstep

results: layout models
	-signoff sim $(CONFIG) $(RESULT_BENCHES) --schematic --samples 0 --out build/results/schematic
	-signoff sim $(CONFIG) $(RESULT_BENCHES) --samples 0 --out build/results/extracted
	-signoff sim $(CONFIG) model --corner tt,slow_cold,slow_hot,fast_hot --at code=13 --samples 0 \
	    --out build/results/model
	$(PYTHON) tools/results_table.py build/results/schematic/spec/values.csv \
	    build/results/extracted/spec/values.csv build/results/model runs/model_thd.md

# Datasheet curves from the extracted channel at tt, committed under doc/
plots: layout models
	$(PYTHON) tools/datasheet_plots.py --corner tt

# Layout pictures for the datasheet, committed under doc/
views: layout
	for cell in $(DRAWN); do $(PYTHON_EXE) tools/layout_view.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

clean:
	rm -rf build
