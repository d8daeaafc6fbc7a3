# Clock without a tree

# Check that CLK can drive its loads alone
# CLK drives the five rising-edge flip-flops and the clock inverter of the two
# falling-edge ones, within the Liberty's fanout limit of 8.
set clock_loads [get_pins -of_objects [get_nets CLK] -filter "direction == input"]
if { [llength $clock_loads] == 0 || [llength $clock_loads] > 8 } {
  error "skip_clock_tree: CLK drives [llength $clock_loads] pins, expected 1 to 8"
}

# Hide the clock from the tree builder
# The builder buffers every clock net it finds, dont-touch or not, so the clock
# is removed here and restore_clock.tcl reads the constraints again after it.
delete_clock [all_clocks]
puts "skip_clock_tree: CLK drives [llength $clock_loads] pins, no clock tree is built"
