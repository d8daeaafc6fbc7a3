# Model block simulations

The timed model of blerf8 takes its input setup and hold, its PD setup and hold, its READY and clamp delays and its sleep current at each corner from four ngspice decks in `benches/model/`. Each deck simulates one block, or the few blocks that set a figure, with the loads that the block sees in the macro. A corner therefore needs about three minutes of one core instead of a whole-macro run. The read access comes from other decks of the model bench and is described with the model (the blerf8 timed model).

The decks follow the project's bench conventions (the blerf8 architecture, section Benches). VDD comes through 2 ohm with 20 pF at the pins, CLK is driven through a kit sg13g2_buf_4 and every other input through an sg13g2_buf_1, each fed with 100 ps edges, and every output is loaded with 20 fF and a kit sg13g2_inv_1. The drivers and loads run from a bench supply of their own. Times are judged where the pins (the buffer outputs) cross half the supply. Each deck prints its figures once each as `name = value`, and it stops with `quit 1` after a line that begins with `Error:` when a measure fails, a run ends early or one of its checks does not hold.

## Running a deck

A deck expects three files in its own folder.

| File | Contents |
|---|---|
| header.spice | The corner's model libraries, `.temp`, `.option seed=1 method=gear reltol=1e-4` and `.param vdd` |
| netlist.spice | The nine cells as the sign-off gives them, with the extracted column slice as blerf8_column |
| stdcells.spice | The kit's standard cells (sg13g2_stdcell.spice) that netlist.spice does not define already |

The model bench writes them from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. To get them by hand, use a configuration of kind models whose bench lists the nine cells in `cell` and whose command copies both files into `$SIGNOFF_DIR`, run `signoff sim CONFIG BENCH --corner X`, and copy the two files out before the next run empties the folder. The folder also needs a `.spiceinit` that sets `num_threads=1` and loads the kit's OSDI models. Under the sign-off, `SPICE_USERINIT_DIR` points ngspice at the sign-off's own, so you need one only for runs by hand. Then run the deck on one thread:

```
ngspice -b latch_setup.sp
```

In the extracted column the cells' inner nodes are flat, so a storage node is `xcol3.x7_q`, not `xcol3.x7.q`.

## Input setup and hold

`latch_setup.sp` holds one blerf8_latch on a write address pin. All 26 input pins (WA, WD, WE, RA, RE) use the same latch on the same clocks, so one latch stands for all of them. The CLK pin drives the blerf8_clock block, as in the macro, and the latch clocks LE and LEB carry their 40 fF wires and the other latches. The read enable latch is a full instance, because its output REQ gates the read latch clock. The other 25 latches are represented by the gate area of their clocked devices on LE and LEB, since their inputs do not move in this deck and full instances made each run four times slower. The clock's other outputs carry the gates and wires of the decoders, precharge devices and read latches, the CLK pin also carries the sequencer's clock inputs, and the header supplies VDDP.

Each run changes the data pin once, from its old level to its new one, at a chosen time against the clock source's edge. The latch output is checked 4.5 ns after the edge, late in the high phase and before the delayed clock reopens the latch.

| Figure | Definition |
|---|---|
| setup_rise_ns, setup_fall_ns | The latest change of the data pin before the CLK pin's half point for which the output is within 10% of the supply of the new level at the check, for rising and falling data |
| hold_rise_ns, hold_fall_ns | The earliest change after the CLK pin's half point (negative when it is before) for which the output stays within 10% of the supply of the old level from the CLK pin's half point to the check |
| setup_ns, hold_ns | The larger of the two polarities |

Each boundary is found by a bisection of fixed count. The change is moved within a bracket of -0.8 ns to +0.4 ns from the clock source's edge, which is halved 10 times, so the step is 1.2 ps. Each figure is the pin offset of the last run on its passing side, so it lies within one step of the boundary on that side. When a bracket end never moves, the boundary lies outside the bracket or within one step of its end, and the deck stops. The latches close from the first stage of the clock, so their hold at the pins is below zero at every corner (the blerf8 architecture, section Access timing), and the deck stops if hold_ns is not below zero.

## PD setup and hold

`pd_setup.sp` uses the same bisection for PD, which goes straight to the first flip-flop of the gate-level blerf8_sequencer. The CLK pin drives the sequencer and the clock block as in the macro, with the latch clocks loaded by the gate area of the 27 latches and their wires. The flip-flop's output, pd_1, is copied to the node `sample` by a unity controlled source that takes no current. Every flip-flop starts at the state that PD's old level leaves, set by `.ic` on its holding node. The check comes 1.5 ns after the edge, since the flip-flop settles within its clock-to-output delay. The bracket is -0.6 ns to +0.4 ns, halved 9 times, so the step is 2 ps.

The figures are pd_setup_rise_ns, pd_setup_fall_ns, pd_hold_rise_ns and pd_hold_fall_ns, defined as for the latch, and pd_setup_ns and pd_hold_ns, the larger of each pair. Every bench of the project changes PD at the clock source's edge, so the flip-flop must keep the old PD when PD changes there, and the deck stops if it does not.

## READY and clamp delays

`sequencer.sp` takes the gate-level blerf8_sequencer through a power-down entry and exit with the loads that each of its outputs has in the macro.

| Output | Load |
|---|---|
| READY | 20 fF and an sg13g2_inv_1 on the bench supply |
| RD[15:0] | 20 fF and an sg13g2_inv_1 each, on the bench supply |
| CLAMP | The clamp gates of the 16 read latches (64 um of PMOS and 4.8 um of NMOS) and 42.8 fF of wire |
| WLOFF | The clamps of the 32 wordlines (9.6 um of NMOS) and 49.2 fF of wire |
| WLE | The input of the wordline enable latch and 30 fF of wire |
| HOFF, BIASON | The first stage of the header's and the footer's gate driver, and 30 fF of wire each |

The RDL inputs are held high, so RD is high while the macro is awake. CLK drives the clock block as in the other decks. The sequencer starts awake, with its flip-flops set by `.ic`, and PD is first seen high at the edge at 20 ns (n) and first seen low at the edge at 50 ns (m). Before any figure is taken, the deck checks READY, RD0 and RD15 at 18, 28, 38, 58 and 64 ns against the sequence of the blerf8 architecture (section Power-down sequence).

| Figure | Definition |
|---|---|
| ready_fall_ns, ready_rise_ns | CLK pin at half to READY at half, falling at edge n and rising at edge m+1 |
| ready_ns | The slower of the two |
| clamp_ns | CLK pin at half at edge n+1 to the slowest of the 16 RD bits falling to half as the clamp acts |
| release_ns | CLK pin at half at edge m+1 to the slowest RD bit rising to half as the clamp releases |

## Sleep current

`sleep.sp` composes the macro's sleep current from three parts, each on its own supply through 2 ohm with 20 pF, in one transient of 100 ms. The asleep array has no operating point at ss, -40 C (failure note "No sleep operating point at ss, 1.08 V, -40 C"), so the run starts from known node voltages with `uic`.

The array part holds the 16 extracted columns and the footer. BIASON is high from a bench driver, so the bypass is open, and VDDP, every wordline, PCHB and D are at 0 V. Each cell starts with both storage nodes set to the checkerboard and VSSA starts at VSS, so VSSA floats up to the footer diode's voltage. The step is bounded at 2 ms, since ngspice's smallest step is a fixed share of the largest. The deck stops if VSSA moves by more than 1 mV over the last 10 ms or if any cell has lost the checkerboard at the end.

The header part holds the blerf8_header with HOFF high from a bench driver and VDDP held at 0 V. In the macro the collapsed periphery sits at or above 0 V, so the header's current here is an upper bound.

The sequencer part holds the blerf8_sequencer and its clamp gates on their own supply, with PD high and the RDL inputs low. Three clock edges at the start flush every flip-flop to its sleep state, and then CLK stops low. The loads are those of `sequencer.sp`, with the gates that sit in the periphery tied to 0 V, and the header and footer driver inputs tied to the bench supply, so that only the current that the sequencer's outputs drive into them is counted. The deck checks that READY and RD are low and CLAMP, HOFF and BIASON high at the end.

| Figure | Definition |
|---|---|
| sleep_array_ua | Supply current of the array part, averaged over the last 10 ms |
| sleep_header_ua | Supply current of the header part over the same window |
| sleep_sequencer_ua | Supply current of the sequencer part over the same window |
| sleep_ua | The sum of the three |
| vssa_mv, vssa_tenth_mv | VSSA at 100 ms and at 10 ms |

## Results

The figures below come from `make model-corners` at commit c17d53a (the design of this sign-off), which runs the model bench of the sign-off at every corner (the extracted column slice, the routed sequencer of `build/blerf8_sequencer.spice`).

| Corner | setup_ns | hold_ns | pd_setup_ns | pd_hold_ns | ready_ns | clamp_ns | release_ns |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.225 | -0.100 | 0.099 | -0.080 | 0.237 | 0.937 | 0.837 |
| ss, 1.08 V, -40 C | 0.326 | -0.136 | 0.166 | -0.135 | 0.379 | 1.527 | 1.391 |
| ff, 1.32 V, 125 C | 0.195 | -0.083 | 0.074 | -0.053 | 0.167 | 0.646 | 0.620 |
| sf, 1.08 V, -40 C | 0.282 | -0.101 | 0.136 | -0.089 | 0.292 | 1.140 | 1.092 |
| fs, 1.08 V, 125 C | 0.293 | -0.140 | 0.125 | -0.111 | 0.308 | 1.185 | 1.058 |

Rising data sets the input setup and falling data the input hold at every corner. The largest input setup, 0.33 ns at ss, lies inside the 0.4 ns that the datasheet asks, and PD's, 0.17 ns at ss, inside its 0.45 ns (the blerf8 datasheet, section Timing). PD now reaches the first flip-flop with no port or hold buffer, which halves its setup against the earlier routed netlist, and READY leaves its flip-flop with no output buffer. The RD clamp passes through a clamp-net buffer and an sg13g2_nor2b_1, whose two series PMOS make clamp_ns and release_ns longer than with the earlier AND gates.

| Corner | sleep_array_ua | sleep_header_ua | sleep_sequencer_ua | sleep_ua | VSSA (mV) | Whole macro (uA) |
|---|---|---|---|---|---|---|
| tt | 0.00174 | 0.000953 | 0.00547 | 0.00817 | 420.9 | 0.00812 |
| ss | 6.46e-05 | 2.86e-05 | 0.000288 | 0.000381 | 540.8 | 0.000365 |
| ff | 0.361 | 0.264 | 0.899 | 1.52 | 531.8 | 1.52 |
| sf | 0.000169 | 0.000196 | 0.00126 | 0.00163 | 565.1 | 0.00158 |
| fs | 0.11 | 0.0648 | 0.136 | 0.31 | 381.8 | 0.307 |

The last column is the whole macro's sleep current from the sleep bench in the clean-clone sign-off run of 2026-12-26 at commit c17d53a. The composed figure is within 5% of it at every corner, and 0.2% above it at ff, where the specification's limit applies. VSSA agrees with the whole-macro bench within 1 mV.

Run times of the decks on the synthesised sequencer, before the flow's netlist replaced it, wall clock on a shared machine with other jobs running:

| Deck | tt (s) | ss (s) |
|---|---|---|
| latch_setup.sp | 19 | 20 |
| pd_setup.sp | 60 | 84 |
| sequencer.sp | 16 | 22 |
| sleep.sp | 35 | 51 |
| All four | 130 | 176 |

At ff, sf and fs the four decks took 123, 135 and 108 s. Most of the time of `pd_setup.sp` goes into the sequencer's operating point, which needs gmin stepping at every run, and into its transient, since the gate-level sequencer holds 356 transistors.

## Tests

`tests/test_model_blocks.py` runs each deck's own control block, copied from the deck, on stand-in circuits whose answers are known, in about a second in all.

| Case | Stand-in | Expected |
|---|---|---|
| Bisection, both decks | A sample-and-hold latch on an RC input (tau 0.2 ns) with a comparator at 0.3 and at 0.7 of the supply | Every figure within one step above the analytic boundary, and the worse polarity picked in both orders |
| Boundary outside the bracket | The same latch with tau 5 ns | The deck stops |
| Missing output | The latch without its `sample` node | The deck stops |
| Known answer | A latch that closes on a clock delayed by 0.2 ns, so its hold is positive | Both decks stop |
| Sequencer delays | Sources with known delays, the slowest RD bit and the slower READY edge in both orders | Delays within 1 ps |
| Sequencer faults | An RD bit that never clamps, READY falling one edge late | The deck stops |
| Sleep averaging | Currents that ramp over the last 10 ms, with averages of 2, 0.25 and 0.4 uA | Each part within 0.2%, and the sum |
| Sleep faults | VSSA still rising, one cell lost, CLAMP low, a missing supply | The deck stops |
