# Wake bench started awake

The wake and sleep benches first steered the operating point to the asleep macro with `.nodeset` on the sequencer's outputs and on both storage nodes of every cell. ngspice converged through gmin stepping to a state with every flip-flop at 0 and every cell holding 0, so the header was on, VSSA sat at VSS and the first read returned 8 correct bits of 16.

A `.nodeset` only guides the first iterations, and a flip-flop's output is driven by a buffer from its holding latch, so a guess on the output does not reach the latch. The benches now use `.ic`, which holds the given nodes during the bias solution and releases them for the transient. They force each flip-flop's holding node (net5 of a rising-edge sg13g2_dfrbpq_1 with CLK low, net6 of a falling-edge one) and only the high storage node of each cell, so that the low node and VSSA settle to their own levels. At tt the macro then starts with VSSA at 241 mV and VDDP at 22 mV, and reads all 16 bits of the first word.
