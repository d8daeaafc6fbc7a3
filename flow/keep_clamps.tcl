# RD clamp gates

# Find the sixteen gates
set clamps [get_cells gate*clamp_gate]
if { [llength $clamps] != 16 } {
  error "keep_clamps: found [llength $clamps] RD clamp gates, expected 16"
}
foreach clamp $clamps {
  set master [get_property $clamp ref_name]
  if { $master != "sg13g2_nor2b_1" } {
    error "keep_clamps: [get_full_name $clamp] is $master, expected sg13g2_nor2b_1"
  }
}

# Split the clamp net into two buffered halves of eight. The Liberty allows a
# fanout of 8, and the resizer stops when it must buffer ahead of dont-touch pins.
# Two buffers are the fewest for 16 gates and the CLAMP pin, and sg13g2_buf_1
# leaks less than larger ones while the clamp is a static level in every access.
set loads {}
foreach pin [get_pins gate*clamp_gate/A] {
  lappend loads [get_full_name $pin]
}
set loads [lsort -dictionary $loads]
set clamp_net [get_full_name [get_nets -of_objects [get_pins [lindex $loads 0]]]]
set buffers {}
foreach half {low high} first {0 8} {
  insert_buffer -buffer_cell sg13g2_buf_1 -net $clamp_net \
    -load_pins [get_pins [lrange $loads $first [expr {$first + 7}]]] \
    -buffer_name clamp_buffer_$half -net_name clamp_$half
  lappend buffers [get_cells clamp_buffer_$half*]
}

# Connect supplies before marking, because global_connect skips dont-touch instances
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# Keep gates, buffers and the RDL and RD nets as they are
# The read latches' outputs float while the macro sleeps, so each RDL must reach
# its clamp gate alone. A port buffer on RDL would draw crowbar current in sleep.
set_dont_touch $clamps
set_dont_touch $buffers
set_dont_touch [get_nets {RDL[*] RD[*]}]
puts "keep_clamps: 16 sg13g2_nor2b_1 gates behind 2 sg13g2_buf_1 are dont-touch with their RDL and RD nets"
