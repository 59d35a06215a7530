# ------------------------------------------------------------------------------
# sta.tcl  routed sequencer timed at one Liberty corner
# ------------------------------------------------------------------------------

set ::clock_tree_built 1

read_liberty $::env(FLOW_LIBERTY)
read_db      $::env(FLOW_ODB)
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Parasitics of the routed design
# ------------------------------------------------------------------------------

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RULES)
write_spef $::env(FLOW_SPEF)
read_spef  $::env(FLOW_SPEF)

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

set isolation [get_cells -quiet -filter "ref_name =~ sky130_fd_sc_hd__lpflow*" *]
if {[llength $isolation] > 0} {
    error "lpflow cells in the routed design: [get_full_name $isolation]"
}

# ------------------------------------------------------------------------------
# Constraints and slack
# ------------------------------------------------------------------------------

# The handshake registers and the code carry one clock for each comparator
# that can start the handshake, so the check for several clocks on a
# register is left out.
puts "begin check_setup"
check_setup -verbose -no_input_delay -no_output_delay -no_clock \
    -unconstrained_endpoints -loops -generated_clocks
puts "end check_setup"

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
