# Timestep too small during the power-up ramp

With the default relative tolerance of 1e-3, KLU and a largest step of 1 ns, the power bench stopped at 1.68 ns with "Timestep too small" at the macro's supply pin, while VDD ramped up through the 2 ohm source.

The power-up ramp takes every node of the macro through the models' subthreshold region at once. A tolerance of 1e-4 (with gear integration) runs through the ramp, at 1.8 s of CPU time per simulated ns of the whole macro, so it is the project's setting in `signoff/blerf8.toml`.
