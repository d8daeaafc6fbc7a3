# PD hold after the clock tree

In the first routed runs PD missed hold by 0.16 ns at the slow corner, and the hold repair inserted nothing. The clock tree delays the flip-flops' clock by about 0.27 ns at the slow corner, while PD, which may change at the clock edge, reaches the first flip-flop through its driver alone. PD was constrained to the datasheet's 0.4 ns setup as well, and the gate ahead of BIASON left only 0.17 ns of setup slack on that path. The resizer places one hold buffer ahead of every load of a net that is short of the hold margin, and its delay cell (sg13g2_dlygate4sd3_1, about 0.5 ns at the slow corner) fitted in no path, so it gave up.

PD is now constrained as the benches drive it, changing at the clock edge, and the delay cells are dont-use, so the repair builds the delay from sg13g2_buf_1. Hold is met with 0.08 ns left at the fast corner. Timed against the datasheet's 0.4 ns setup, the routed sequencer misses by 0.11 ns at the slow corner (1.08 V, 125 C), where the synthesised netlist misses by 0.03 ns, and `doc/flow.md` gives both figures.
