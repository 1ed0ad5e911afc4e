# ==============================================================================
# report_slack.tcl    Worst setup and hold slack at one corner
# ==============================================================================

read_db      $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc     flow/alembic_ctrl.sdc
read_spef    $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Paths
check_setup -verbose -unconstrained_endpoints
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

# Figures
foreach {name delay} {setup max hold min} {
    set slack [sta::worst_slack -$delay]
    if {abs($slack) > 1e6} {
        error "no $name path is timed"
    }
    puts "${name}_slack_ns = [format %.3f $slack]"
}
