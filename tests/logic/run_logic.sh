#!/bin/sh
# ==============================================================================
# run_logic.sh    Control register testbench in Icarus
# ==============================================================================

set -eu

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/alembic_ctrl_tb.vvp" \
    rtl/alembic_ctrl.sv tests/logic/alembic_ctrl_model.sv tests/logic/alembic_ctrl_tb.sv
vvp -n "$work/alembic_ctrl_tb.vvp" > "$work/alembic_ctrl_tb.log"
cat "$work/alembic_ctrl_tb.log"

# A run cut short prints no totals, and must fail rather than read as clean
grep -q '^failures = [0-9]' "$work/alembic_ctrl_tb.log"
grep -q '^reset_unknowns = [0-9]' "$work/alembic_ctrl_tb.log"
