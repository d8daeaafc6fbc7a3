# Wake and sleep runs stopped as the periphery collapsed

In the first clean-clone sign-off with the transient sleep, the wake and sleep benches stopped at ff (5.3 us into the sleep) and at fs (22 us) with "Timestep too small" at the supply pin. They passed at tt, ss and sf.

With the header off, VDDP decays through the periphery's leakage, within microseconds at the hot corners. Below threshold its MOS decoupling loses its channel, so the decay speeds up several times, and every read bitline follows it. The step had grown to about a fifth of the time slept (1 us at 4.6 us), and from there ngspice could not follow the collapse even at its smallest step, which is a fixed fraction of the bound on the step (100 us). A copy bounded at 100 ns ran through, and one bounded at 1 us stopped at the same instant, but a bound of 100 ns over the whole 100 ms sleep would cost a million steps.

The stopped clock's source now holds a breakpoint every 5% of the time slept, from 1 us to 200 us after CLK stops (`collapse_breakpoints` in `scripts/make_benches.py`), so the step stays near that share while the periphery collapses and grows freely afterwards. The sign-off's own sim of both benches then passed at ff and fs (2026-12-25, sleep current 2.343 uA at ff, READY 20.19 ns after PD falls), with the same sleep current at ff as the first cut's operating-point bench (2.34 uA).
