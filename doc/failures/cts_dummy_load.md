# Clock tree dummy load in the SPICE netlist

The clock tree builder added a dummy load, an sg13g2_inv_1 whose output is connected to nothing, to balance the tree. `scripts/sequencer_spice.py` refuses an unconnected pin, so the routed netlist could not be written as a subcircuit ("pin Y of clkload0 (sg13g2_inv_1) is not connected"). The tree is now built with `-dont_use_dummy_load` through CTS_ARGS in `flow/config.mk`. The clock skew of the routed block stays within 0.05 ns without it.
