# Routed sequencer timing at one corner

# Check the settings and files
foreach name {FLOW_CORNER FLOW_LIBERTY FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_REPORT} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    error "report_slack: $name is not set"
  }
}
foreach name {FLOW_LIBERTY FLOW_ODB FLOW_SPEF FLOW_SDC} {
  if { ![file readable $::env($name)] } {
    error "report_slack: cannot read $::env($name)"
  }
}

# Load the routed design with this corner's Liberty alone
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# Check that each clamp gate is still the kit cell between RDL and RD
for {set bit 0} {$bit < 16} {incr bit} {
  set clamp [get_cells "gate\\\[$bit\\\].clamp_gate"]
  if { [llength $clamp] != 1 || [get_property $clamp ref_name] != "sg13g2_nor2b_1" } {
    error "report_slack: RD clamp gate $bit is missing or no longer sg13g2_nor2b_1"
  }
  set input [get_full_name [get_nets -of_objects [get_pins -of_objects $clamp -filter "name == B_N"]]]
  set output [get_full_name [get_nets -of_objects [get_pins -of_objects $clamp -filter "name == Y"]]]
  if { $input != "RDL\[$bit\]" || $output != "RD\[$bit\]" } {
    error "report_slack: RD clamp gate $bit sits between $input and $output"
  }
}

# Write the paths and the worst slacks
set report [open $::env(FLOW_REPORT) w]
puts $report "corner $::env(FLOW_CORNER)"
puts $report "liberty $::env(FLOW_LIBERTY)"
close $report
report_checks -path_delay max -group_path_count 5 -format end >> $::env(FLOW_REPORT)
report_checks -path_delay min -group_path_count 5 -format end >> $::env(FLOW_REPORT)
report_checks -path_delay max -fields {slew cap} -digits 3 >> $::env(FLOW_REPORT)
report_checks -path_delay min -fields {slew cap} -digits 3 >> $::env(FLOW_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(FLOW_REPORT)
report_worst_slack -max -digits 4 >> $::env(FLOW_REPORT)
report_worst_slack -min -digits 4 >> $::env(FLOW_REPORT)
puts "report_slack: wrote $::env(FLOW_REPORT)"
