# ==============================================================================
# alembic_ctrl.sdc    Timing constraints for the control register
# ==============================================================================

current_design alembic_ctrl

set period    50.0
set io_share  0.2

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# le is given sclk's period and phase. The tester raises it only after the last
# sclk edge of a word, so timing the load against a full sclk period, and the
# count's restart against the next sclk edge, is the tightest real case.
create_clock -name sclk -period $period [get_ports sclk]
create_clock -name le   -period $period [get_ports le]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_input_delay  [expr {$period * $io_share}] -clock sclk [get_ports {sdi rst_n}]
set_output_delay [expr {$period * $io_share}] -clock sclk [get_ports sdo]
set_output_delay [expr {$period * $io_share}] -clock le   [get_ports {code1[*] code2[*] test tsel[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {sdi rst_n}]
set_load 0.02 [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
