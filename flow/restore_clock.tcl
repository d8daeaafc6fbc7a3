# Clock and timing repair after the skipped tree

# Read the constraints again
if { ![info exists ::env(SEQUENCER_SDC)] || ![file readable $::env(SEQUENCER_SDC)] } {
  error "restore_clock: SEQUENCER_SDC is not set or cannot be read"
}
read_sdc $::env(SEQUENCER_SDC)
if { [llength [all_clocks]] != 1 } {
  error "restore_clock: expected one clock, found [llength [all_clocks]]"
}
set_propagated_clock [all_clocks]

# Repair setup and hold, as the stage would have with its clock
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
puts "restore_clock: clock restored and timing repaired"
