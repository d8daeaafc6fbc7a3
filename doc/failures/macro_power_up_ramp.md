# Whole-macro bench stopped in the power-up ramp at ss

At ss, 1.08 V, -40 C the macro bench stopped 1.45 ns into the run with "Timestep too small" at the supply pin, while VDD ramped from 0 to 1.08 V in 2 ns through the 2 ohm source. Every transistor of the macro crosses its subthreshold region in that ramp at once, and at the slow, cold corner the solver could not follow. The bench still counted bits on what little it had simulated and printed 256 of 512, but the solver's error fails the run, so no figure from it was ever taken as a pass.

The whole-macro benches (macro, address, power) now ramp VDD over 8 ns, still ahead of the first clock edge at 10 ns. The ramp then runs through at ss, and the macro reaches the wake sequence as at the other corners.
