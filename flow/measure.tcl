# Final timing and checks

# Each result goes out as "figure NAME VALUE" for the flow script to read.
proc figure {name value} {
  puts "figure $name $value"
}

# Corners and the routed design
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# Constraints on the built tree
# The derate is set here as well, so that the figures keep it whatever the SDC holds.
set ::clock_tree_built 1
source $::env(PATTERN_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Parasitics
report_parasitic_annotation -report_unannotated

# Slack at each corner
foreach corner {slow fast} {
  figure setup_slack_$corner [sta::worst_slack -corner $corner -max]
  figure hold_slack_$corner  [sta::worst_slack -corner $corner -min]
}

# Worst paths
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -fields {fanout slew cap}
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -fields {fanout slew cap}

# Electrical limits over both corners
report_check_types -max_slew -max_capacitance -max_fanout -violators
figure max_slew [sta::max_slew_violation_count]
figure max_capacitance [sta::max_capacitance_violation_count]
figure max_fanout [sta::max_fanout_violation_count]

# Antennas on the final layout
figure antenna [check_antennas]
