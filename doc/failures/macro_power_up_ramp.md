# Whole-macro bench stopped in the power-up ramp at ss

At ss, 1.08 V, -40 C the macro bench stopped 1.45 ns into the run with "Timestep too small" at the supply pin, while VDD ramped from 0 to 1.08 V in 2 ns through the 2 ohm source. Every transistor of the macro crosses its subthreshold region in that ramp at once, and at the slow, cold corner the solver could not follow. The bench still counted bits on what little it had simulated and printed 256 of 512, but the solver's error fails the run, so no figure from it was ever taken as a pass.

A first mend stretched the ramp to 8 ns. The macro then passed at ss (512 of 512 bits, `scripts/run_deck.py` at ss), but stopped at sf, 6.7 ns into the ramp, in the same way. The solver had been free to take steps of up to 1 ns through the ramp. The ramp is now a straight 8 ns line with a corner every 0.1 ns, and each corner is a breakpoint that keeps the steps short while the macro powers up. A 60 ns start of the macro bench with that ramp ran through the power-up and wake at both ss and sf (run folders outside the project, 2026-12-25), and the whole bench is checked at every corner by the sign-off run.
