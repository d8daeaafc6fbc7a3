# No sleep operating point at ss, 1.08 V, -40 C

The wake and sleep benches start from the asleep macro's operating point, and the retention bench from the asleep array's. At ss, 1.08 V, -40 C ngspice finds no operating point for the wake and sleep benches, nor for the retention bench once a mismatch seed is set. Newton iteration, dynamic and true gmin stepping and source stepping all fail, the node voltages end as NaN, and the transient fallback stops with "Timestep too small" at the supply node. The same benches converge at tt, ff, sf and fs, and the retention bench converges at ss without a seed (VSSA 299.6 mV) and with a seed when the array is cut to 8 columns (VSSA 290.9 mV).

These attempts were recorded, each at ss, 1.08 V, -40 C, in run folders outside the project:

1. A longer Newton run (`itl1=1000`), with and without KLU, with `.nodeset` on both storage nodes of every cell and on VSSA. It failed with every seed tried.
2. `.ic` on each cell's high node and on every flip-flop's holding node, which holds them through the bias solution, with VSSA forced as well, and then with `gminsteps=200`, `srcsteps=200 noopiter`, `gmin=1e-13` and `rshunt=1e15`. Each failed, also with VSSA held at 0.3 V, so VSSA's picoampere balance is not the cause.
3. Continuation in temperature (`dc temp 25 -40 -5`) converged down to -25 C (VSSA 242 mV there) and failed at -30 C. A transient started with `uic` from the same initial conditions stopped at its first time point, and ngspice's transient operating point (`optran`) converged but ignored the initial conditions, so the flip-flops and half of the cells lost their state.

4. On the sleep bench, `gmin=1e-14` and, separately, `rshunt=1e13` (a shunt that would add well under 1 nA of supply current). Both failed in the same way.

Cutting ngspice's transient fallback to 1 us (`optran 1 1 1 100n 1u 0`) made the retention bench finish at ss in about a minute instead of several. With seed 2 it then found the asleep array (VSSA 277.6 mV, margin 362 mV), and with seeds 3 and 4 the bias solution fell back to the transient, which ignores the initial conditions, so the array lost its data (128 cells) and VSSA read a false 431 to 454 mV. The bench now counts the cells that lost their data and stops with an error when any did, so no margin is ever taken at such a rail.

The rows that need this state at ss (wake_up, wake_first_read, the two own wake rows, sleep_current and retention_snm) are listed in `signoff/pending` with this reason. The whole-macro bench, which powers up, sleeps and wakes in one transient, passes at ss.

## Fix

The benches no longer ask for an asleep operating point. The wake and sleep benches start from the awake macro, whose operating point converges at every corner with the flip-flops' holding nodes and each cell's high node set by `.ic`. They write a word, raise PD, let the sequencer enter sleep, stop CLK and sleep for 100 ms with the step bounded at 100 us, since ngspice's smallest step is 1e-11 of the largest. The retention bench starts its array from known node voltages (each cell's two nodes, VSS on VSSA, the bypass closed) without an operating point, since some mismatch draws at ss, -40 C defeat even the awake array's, then opens the bypass at 1 ns and lets VSSA float up for 100 ms with the step bounded at 500 us. Each bench prints VSSA (and VDDP) at the end of the sleep and at a tenth of it. At ss, 1.08 V, -40 C (`scripts/run_deck.py`, schematic) the sleep bench read VSSA 299.6 mV at 10 ms and 299.5 mV at 100 ms, and the retention bench with seed 3 read 299.8 mV at both, with no cell lost. A rule that stops when VSSA moves by less than 1 mV/us was not used, because VSSA is flat in the first microseconds.
