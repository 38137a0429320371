# Routed logic timing at one corner

# Load the routed design at one corner
foreach library $::env(TIMING_LIBS) {
  read_liberty $library
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# Record the constraints as the tool holds them
write_sdc -no_timestamp $::env(TIMING_FOLDER)/applied.sdc

# Report units, slack, cells and area
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_design_area
report_cell_usage

# Keep the worst paths for reading
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  > $::env(TIMING_FOLDER)/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  > $::env(TIMING_FOLDER)/hold.rpt

puts "timing done"
