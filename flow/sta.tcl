# Sequencer timing at one corner

# Design and parasitics
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design sequencer
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Constraints and annotation
puts "== check_setup"
check_setup -verbose
puts "== annotation"
report_parasitic_annotation -report_unannotated

# List outputs left open (clock-tree dummy loads), which carry no parasitics
puts "== open outputs"
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin direction] eq "output" && [$pin net] eq "NULL"} {
    puts [get_full_name $pin]
  }
}

# Worst paths
puts "== paths"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

# Slew, capacitance and fanout beyond the limits
puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Slack
puts "== slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
