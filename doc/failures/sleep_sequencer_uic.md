# Sequencer woke from its initial conditions

To save the clock edges in the long sleep run, a draft of `benches/model/sleep.sp` started the sequencer in its sleep state from `.ic` on every flip-flop's holding nodes, clock phases and outputs, together with the pin drivers' inner nodes, and no clock edge. The run starts with `uic`, since the asleep array has no operating point at ss, -40 C. After 100 ms CLAMP and BIASON read 0 V at tt, so the deck stopped with "the sequencer is not in its sleep state". Within the first picosecond the storage nodes of CLAMP's flip-flop had already moved from 1.2 V to 0.54 V and its inverted clock from 1.2 V to 0.22 V. With `uic` every node without an initial condition starts at 0 V, and the given levels did not hold through the first steps.

The deck now holds PD high through three clock edges at the start of the run, which flush every flip-flop to its sleep state whatever it started from, and then stops CLK low. It checks READY, CLAMP, HOFF, BIASON and RD at the end of the run and stops with an error if any of them is not at its sleep level. At tt, with the step then bounded at 500 us, the edges took the run from about 25 s to about 50 s, which is the price of a sleep state that does not depend on the initial conditions.
