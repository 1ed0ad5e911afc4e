#!/bin/sh
# ==============================================================================
# run_flow.sh    Control register through the kit's OpenROAD flow
# ==============================================================================

set -eu

root=$(pwd)
work=$root/build/flow
results=$work/results/sky130hd/alembic_ctrl/base
logs=$work/logs/sky130hd/alembic_ctrl/base
reports=$work/reports/sky130hd/alembic_ctrl/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
    WORK_HOME="$work" > "$work/flow.log" 2>&1 || {
    tail -40 "$work/flow.log"
    exit 1
}

# ------------------------------------------------------------------------------
# Slack, one corner at a time
# ------------------------------------------------------------------------------

for corner in slow fast; do
    case $corner in
        slow) lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    RESULTS="$results" LIBERTY="$lib" openroad -no_init -no_splash -exit \
        flow/report_slack.tcl > "$work/slack_$corner.log" 2>&1
    grep -q '^setup_slack_ns = -*[0-9]' "$work/slack_$corner.log"
    grep -q '^hold_slack_ns = -*[0-9]' "$work/slack_$corner.log"
done

setup=$(sed -n 's/^setup_slack_ns = //p' "$work"/slack_*.log | sort -g | head -1)
hold=$(sed -n 's/^hold_slack_ns = //p' "$work"/slack_*.log | sort -g | head -1)

# ------------------------------------------------------------------------------
# Router's violations
# ------------------------------------------------------------------------------

# The last count in the route log is the router's final one, and the DRC report
# must agree with it.
violations=$(sed -n 's/.*[Nn]umber of violations = \([0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -1)
test -n "$violations"
reported=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
test "$reported" = "$violations"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
