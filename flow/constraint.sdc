# Pattern logic constraints

# Word clock
create_clock -name clk -period 2.0 [get_ports clk]

set ports_in  [all_inputs -no_clocks]
set ports_out [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $ports_in
set_load 0.01 $ports_out

# Port budgets
# The serialiser and deserialiser registers on the far side of the word
# ports hang on the same clock tree as the register that drives tx_word[0].
# Once the tree is built, the budgets therefore count from that register's
# clock pin instead of the clock port. rx_word and the controls arrive 0.1 to
# 0.5 ns after the edge (clock to output and wire). tx_word must be there
# 0.5 ns before the next edge and must hold for 0.05 ns (setup, hold, wire).
set reference {}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
  set launch [get_fanin -to [get_ports {tx_word[0]}] -startpoints_only -flat]
  if {[llength $launch] != 1} {
    error "tx_word\[0\] has [llength $launch] launching registers, not one"
  }
  set reference [list -reference_pin $launch]
}
set_input_delay  -clock clk -max 0.5  {*}$reference $ports_in
set_input_delay  -clock clk -min 0.1  {*}$reference $ports_in
set_output_delay -clock clk -max 0.5  {*}$reference $ports_out
set_output_delay -clock clk -min 0.05 {*}$reference $ports_out
