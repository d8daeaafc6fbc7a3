# Sign-off time

Most of the sign-off's CPU time goes into ngspice's evaluation of the PSP transistor models, and the whole-macro benches dominate it. Each bench run is one ngspice thread, so the CPU time is the sum of the runs' times, and the wall time on N cores is bounded below by that sum divided by N and by the slowest single run. This page records what was changed to cut that time, and the comparison behind each change. A change stands only if it moves no figure by more than a tenth of its margin to the limit and turns no run into a "timestep too small" stop at any corner.

The README gives the run times of the last sign-off run by bench, from the run's own logs (`scripts/run_times.py`).

## Solver tolerance

The sign-off's `[spice]` options went from `method=gear reltol=1e-4` to `method=gear reltol=1e-3`. The tighter tolerance dates from a power bench that stopped in its power-up ramp (`doc/failures/power_bench_timestep.md`), before the whole-macro benches got their 8 ns supply ramp with breakpoints every 0.1 ns.

Before is the clean-clone sign-off run of 2026-12-26 at commit c17d53a, at 1e-4, as published in the datasheet of that run (two decimals). After is a sign-off run of commit 22d4ba2 (`make signoff` in a fresh clone, 2026-12-26), at 1e-3 for every bench. The design is the same in both.

In that run both wake benches stopped at ss with "timestep too small", the settled one at 100 ms where CLK restarts, the unpowered one 38.8 ns into its wake (`doc/failures/wake_restart_tolerance.md`). Both now set `option reltol=1e-4` in their control blocks and run as they did before, so their figures are the published ones and they take no part in the saving. At the four other corners they ran through at 1e-3 and gave the published figures to the printed digit.

### Read bench, extracted slice

Access, output hold, dip and CLK to RWL, in ns. The margin of the access to its 4.0 ns limit is at least 2.1 ns, so a tenth of it is 0.21 ns. The largest move is 0.013 ns.

| Corner | Access before / after | Hold before / after | Dip before / after | CLK to RWL before / after |
|---|---|---|---|---|
| tt, 1.2 V, -40 C | 1.07 / 1.078 | 0.55 / 0.550 | 0.70 / 0.708 | 0.34 / 0.353 |
| tt, 1.2 V, 125 C | 1.11 / 1.115 | 0.57 / 0.572 | 0.74 / 0.741 | 0.36 / 0.373 |
| ss, 1.08 V, -40 C | 1.87 / 1.878 | 0.92 / 0.924 | 1.25 / 1.248 | 0.56 / 0.560 |
| ss, 1.08 V, 125 C | 1.80 / 1.804 | 0.91 / 0.908 | 1.20 / 1.205 | 0.56 / 0.562 |
| ff, 1.32 V, -40 C | 0.69 / 0.697 | 0.36 / 0.358 | 0.44 / 0.453 | 0.23 / 0.244 |
| ff, 1.32 V, 125 C | 0.75 / 0.763 | 0.39 / 0.394 | 0.49 / 0.499 | 0.26 / 0.269 |
| sf, 1.08 V, -40 C | 1.43 / 1.436 | 0.71 / 0.717 | 0.91 / 0.915 | 0.43 / 0.442 |
| sf, 1.08 V, 125 C | 1.36 / 1.371 | 0.70 / 0.699 | 0.88 / 0.878 | 0.43 / 0.440 |
| fs, 1.08 V, -40 C | 1.41 / 1.418 | 0.71 / 0.713 | 0.94 / 0.948 | 0.45 / 0.459 |
| fs, 1.08 V, 125 C | 1.39 / 1.394 | 0.70 / 0.703 | 0.94 / 0.946 | 0.46 / 0.463 |

The slice's own configuration gave 1.87 / 1.870 ns at ss, -40 C and 1.79 / 1.794 ns at ss, 125 C. The model bench at tt, which composes the access from the same decks, gave a model error of 1.26% before and 1.49% after, against 15%.

### Other benches

| Bench and figure | Limit | Before | After |
|---|---|---|---|
| write, worst flip of 30 samples at ss (ns) | at most 2.0 | 0.20 | 0.198 |
| write, worst at sf (ns) | at most 2.0 | 0.15 | 0.150 |
| retention, worst margin of 30 samples, tt / ss / ff / sf / fs (mV) | at least 60 | 309 / 181 / 276 / 137 / 256 | 309 / 182 / 276 / 137 / 256 |
| retention, VSSA over the samples at sf (mV) | | 521 to 619 | 521 to 619 |
| macro, bits right at every corner | 512 | 512 | 512 |
| address, bits right at tt | 256 | 256 | 256 |
| setup, bits and READY samples at every corner and at ss, 125 C | 96 and 2 | 96 and 2 | 96 and 2 |
| sleep, supply current at ff (uA) | at most 3.0 | 1.52 | 1.521 |
| sleep, supply current at tt / ss / sf / fs (uA) | | 0.00812 / 0.000365 / 0.00158 / 0.307 | 0.00812 / 0.000365 / 0.00158 / 0.307 |
| sleep, ff at -40 C (uA) | | 0.0162 | 0.0162 |
| sleep, VSSA and VDDP at ff (mV) | | 532 and 14 | 532 and 14 |
| power at tt (uW) | at most 400 | 323 | 321.1 |

The power figure moved by 2 uW against a margin of 77 uW, the largest move relative to its margin of any figure (2.6%). The sleep and retention figures, which come from the 100 ms settled state, did not move.

The runs at 1e-3 took about half the time of those at 1e-4. In the run of commit 22d4ba2, with one run a core, the five macro runs took 98 minutes of solver time and the power run 11, where the run of commit c17d53a took 254 and 28 minutes of wall time added up on a machine that also carried other runs. The design review's RS5 measured the power bench alone, side by side on one machine, at 931 CPU-seconds for 1e-3 against 1,956 for 1e-4. The slowest run of the sign-off is now the macro bench at ss, 21.5 minutes.

## Planted faults on one-run rows

A fault reruns the row that it must fail at every corner where the row runs. The read latch fault failed read_access, ten read runs, and the header fault failed sleep_current, five sleep runs, so the faults check took 11.8 minutes after the rows in the run of commit aa65512. Two own rows now give each fault a single run at the point where it shows: read_access_typical (read access at tt, 1.2 V, 27 C, at most 4.0 ns) and sleep_current_hot (sleep current at ff, 1.32 V, 125 C, at most 3.0 uA). In the run of commit 22d4ba2 the faults check took 174 s, with each fault's figure past its limit:

| Fault | Row | Figure under the fault |
|---|---|---|
| read_latch_clock_swapped | read_access_typical | 99 ns (a wrong read counts as 99 ns) |
| header_minimum_length | sleep_current_hot | 3.44 uA at ff |
| sequencer_clamp_p1 | sequencer_bench | 12 failed checks |

## Leads not taken

- The whole-macro benches each run their own power-up and writes, because benches share no results.
- The macro bench's largest step of 1 ns also holds through its two 1 us sleeps. How much of its time falls there was not measured, and the step was left as it is.
- The retention bench settles the array for 100 ms. At ss, -40 C, VSSA still rises from 424 mV at 10 ms to 540 mV at 100 ms in the settled wake bench, so a shorter settle would sample the cells at a lower VSSA than the macro reaches, and it was left as it is.
