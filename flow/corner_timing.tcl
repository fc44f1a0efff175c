# One-corner timing of the final layout

set corner $::env(SEQUENCER_CORNER)
set libraries $::env(SEQUENCER_LIBERTY)

# Load the layout at one corner
foreach library $libraries {
  read_liberty $library
}
read_db $::env(SEQUENCER_ODB)
read_spef $::env(SEQUENCER_SPEF)

# Read the constraints against the built tree
# The SPEF is read again because a load set after it is timed wrongly.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEQUENCER_SPEF)

# Report the paths
puts "corner = $corner"
puts "liberty = [lmap library $libraries {file tail $library}]"
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4

# Print the worst slacks
puts [format "setup_slack_ns = %.4f" [sta::worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [sta::worst_slack -min]]
