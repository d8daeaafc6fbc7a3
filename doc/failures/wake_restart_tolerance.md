# Wake benches stop at ss at a looser tolerance

With the sign-off's tolerance loosened from reltol 1e-4 to 1e-3, the settled wake bench at ss, 1.08 V, -40 C stopped with "Timestep too small" at 100 ms, the first CLK edge after the sleep, with the step at 1.25e-16 s at the macro's supply pin. The other four corners ran through and gave the same figures as before.

At 100 ms a step of 1e-16 s is within a few units of the last place of the simulated time, so the solver has no room left to resolve the 0.1 ns clock edge. Why the looser tolerance drives the step down there, and at no other corner, was not analysed further. The unpowered wake bench stopped the same way at ss, at 38.8 ns into its wake, with the step at 1.25e-21 s. Both wake benches now set `option reltol=1e-4` in their control blocks, ahead of the transient, and so run exactly as before. Every other bench runs at the sign-off's 1e-3, which ran through at every corner.
