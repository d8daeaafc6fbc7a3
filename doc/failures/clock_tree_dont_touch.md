# Clock tree builder on a dont-touch clock net

The first attempt to leave CLK without a tree marked its net dont-touch ahead of the clock tree stage. The stage's `repair_clock_inverters` then stopped with ODB-0373, since it clones the one clock inverter of the falling-edge flip-flops onto CLK. With the inverter marked dont-touch as well, the cloning was skipped, but `clock_tree_synthesis` buffered the dont-touch net anyway and stopped with ODB-0372. The builder takes every net of a clock it finds and does not check dont-touch.

`flow/skip_clock_tree.tcl` now removes the clock before the builder runs, after checking that CLK drives at most 8 pins, so the builder finds no clock net and adds nothing. `flow/restore_clock.tcl` reads the constraints again after it and runs the stage's setup and hold repair itself, with SKIP_CTS_REPAIR_TIMING set so that the stage does not repair without a clock. The routed block lost its three clock buffers, and the clock inverter is no longer split in two.
