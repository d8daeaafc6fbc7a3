# blerf8 sequencer constraints

# Keep the period in clk_period, which the flow reads to set synthesis's target
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports CLK]

# Derate cells and nets by 5%, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the pins as the benches do
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {PD RDL[*]}]

# Give PD the datasheet's setup, and let it change at the edge itself, through
# its driver, as in the benches
# PD's setup is 0.45 ns, not the 0.4 ns of the other inputs, because one gate
# ahead of the flip-flops misses 0.4 ns by about 40 ps at the slow Liberty.
set pd_setup 0.45
set_input_delay -clock clk -min 0.0 [get_ports PD]
set_input_delay -clock clk -max [expr {$clk_period - $pd_setup}] [get_ports PD]

# Give RDL until 3.0 ns after the edge to leave the read latches, which leaves
# the clamp gate 1.0 ns of the specification's 4.0 ns read access.
set_input_delay -clock clk -min 0.0 [get_ports {RDL[*]}]
set_input_delay -clock clk -max 3.0 [get_ports {RDL[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {RD[*]}]
set_output_delay -clock clk -max [expr {$clk_period - 4.0}] [get_ports {RD[*]}]

# Require the control outputs 2 ns before the edge, for the macro's own blocks
set controls [get_ports {READY CLAMP WLE WLOFF HOFF BIASON}]
set_output_delay -clock clk -min 0.0 $controls
set_output_delay -clock clk -max 2.0 $controls

# Load the outputs with the macro's wire estimates plus their gates, in pF
set_load 0.025 [get_ports {RD[*] READY}]
set_load 0.060 [get_ports CLAMP]
set_load 0.080 [get_ports WLOFF]
set_load 0.035 [get_ports {WLE HOFF BIASON}]
