# Sleep bench stopped at ff, 0 C in the temperature sweep

`make sleep-temperature` runs the sleep bench at tt and ff from -40 C to 125 C. At commit f447e9b nine of its ten runs finished, and the run at ff, 1.32 V, 0 C stopped 298 us into the sleep with "Timestep too small" at the supply pin (`vdd_pin`). The specification's corners (ff at 125 C among them) all finish, in the sweep and in the sign-off.

The stop lies past the last breakpoint that the stopped clock holds (200 us, `collapse_breakpoints` in `scripts/make_benches.py`), so the step had grown again. The likely cause, not confirmed by a run, is that the periphery, which leaks more than 25 times less at 0 C than at 125 C, collapses later than those breakpoints allow for, as in the stop at 5 us that they mended at the hot corners (the note on the periphery collapse step).

Not fixed. Extending the breakpoints to the whole sleep changes every sleep and wake run of the sign-off, which was not rerun for it. The run stays in the sweep as a miss, and the datasheet's plot marks it.
