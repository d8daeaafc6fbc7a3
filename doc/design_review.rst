Design review
=============

The plan was read by reviewers who had no part in it, working concrete cases through it at the worst corner. Each finding below gives the failing case, its severity, the fix, and the test or run that covers it. "Covered" means that the named test runs in CI today; "open" means that the test is not built yet, and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - DR1
     - At ff, 1.32 V, -40 C a controller flop changes WA and WE about 0.2 ns after the capturing edge while an input latch clocked from the delayed clock is still open, so a write is lost or two wordlines pulse.
     - serious
     - The latches close from the first clock stage and open only on the delayed clock. The latch's input path is slower than its closing clock.
     - Every whole-macro bench changes its inputs at the clock source's edge (zero hold margin at the pins) at every corner. Covered by the macro bench.
   * - DR2
     - At ff, 1.32 V, -40 C the precharge lifts RBL past the sense trip in about 90 ps, faster than the read latch closes, so RD flips back after a correct access.
     - serious
     - The precharge turns on from the delayed clock, after both wordlines have fallen and the read latch has closed.
     - The read bench samples RD again at the next rising edge, at every corner at -40 C and 125 C. Covered.
   * - DR3
     - PD and RE rise together at edge n. The read was accepted, but a clamp acting right after edge n returned 0.
     - serious
     - The RD clamp and the read-latch pull-downs act at n+1.
     - The wake bench reads on the entry edge and checks RD before n+1 (own row wake_entry_read), and the sequencer bench checks the clamp's edge. Covered, except the wake bench at ss (see DR6).
   * - DR4
     - Reading and rewriting the same word in one cycle flips the cell before RBL reaches the sense trip, so about half the bits fail at fast corners.
     - serious
     - The macro bench reads word i while writing the inverse into word i-1.
     - Macro bench, every corner. Covered.
   * - DR5
     - With CLK running through both sleeps and whole-macro wake and sleep transients, CI needs about 111 minutes.
     - serious
     - CLK stops while asleep, the wake and sleep benches start from the settled sleep state and simulate under 100 ns, and the budgets come from a timed 20-cycle run.
     - The timed run and each bench's CPU time are in the README, and CI's wall time is recorded there. Covered.
   * - DR6
     - At ss, 1.08 V, -40 C VSSA rises by under 20 mV in 1 us, so a bench that sleeps for 1 us never sees the settled VSSA, and a weak bypass or a slow VDDP ramp passes.
     - serious
     - The wake and sleep benches start from the settled sleep state of their corner and print VSSA and VDDP when PD falls.
     - Wake and sleep benches at every corner. Covered, at ss, 1.08 V, -40 C through the transient entry into sleep (FC1).
   * - DR7
     - RD shows the previous value for up to 1.3 ns at the start of a read of a bit that discharges RBL twice in a row.
     - minor
     - The model drives X from the shortest to the longest CLK-to-RD delay, and the datasheet states both.
     - ``make model-test`` checks that RD is X exactly from RD_MIN_NS to RD_MAX_NS, and the model bench composes both delays from stages and agrees with the read bench within 1.4% at tt (model_read_agreement). Covered.
   * - DR8
     - A two-cycle PD pulse switched the header, and re-entry at m+1 both raised and lowered READY.
     - minor
     - Every output is a flip-flop of a stated function of PD and its two previous samples.
     - Sequencer bench with pulses of 1, 2 and 3 cycles and re-entry at m+1. Covered.
   * - DR9
     - A write ignored at m+1 could leave a runt pulse on its WWL while wordline_enable rises.
     - minor
     - The decoders take wordline_enable through the 27th input latch.
     - The wake bench writes at m+1 and reads the word back unchanged (own row wake_ignored_write). Covered, except at ss (see DR6).
   * - DR10
     - CLK stopped after n+1 leaves the header on, and VDD rising with CLK stopped leaves random state.
     - minor
     - READY is valid only after 3 rising edges with PD high, and CLK runs for 3 edges after PD rises and at least one before PD falls.
     - Sequencer reset test in Icarus and the macro bench's power-up with PD high. Covered.
   * - DR11
     - Asleep, the read-latch outputs sit between the rails and a synthesised clamp gate draws crowbar current in 16 bits.
     - minor
     - The clamp gates are instantiated kit cells, kept through the flow, and a VDD-gated NMOS holds each read-latch output at 0. They were AND cells with the clamp on the input at VSS, and are sg13g2_nor2b_1 cells since the sleep work, which the held output keeps free of crowbar current.
     - Sleep bench, ``idd_ua`` at every corner. Covered, except at ss (see DR6).
   * - DR12
     - The sleep budget left out the sequencer's leakage and the bench's driver cells.
     - minor
     - The budget is re-split from measured leakage, and the bench's cells run from their own supply.
     - Sleep bench and the recorded leakage figures in ``doc/device_figures.md``. Covered.
   * - DR13
     - The read bench left out the 150 um route to the clamp gate.
     - minor
     - The read bench carries the route and the clamp cell.
     - Read bench. Covered.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - R1
     - PD low at edge m and high again at m+1 released the clamp (next value p1) for a cycle while READY stayed low, so RD could show an arbitrary word. A PD pattern 1, 0, 1 from awake did the same.
     - serious
     - The clamp's next value is p1 or (PD and p2).
     - The sequencer bench runs both patterns with the read-latch inputs high and checks RD = 0 while READY is low. Covered.
   * - R2
     - No setup time covered the decoder. A late WA meets the latch's setup but not the decoder's settling before the wordline clock, so the old word is written.
     - serious
     - A setup time per input that includes decoder settling is budgeted and stated in the datasheet.
     - The setup bench writes and reads with every input changing exactly 0.4 ns (PD 0.45 ns) before its edge, at every corner and at ss, 125 C (own rows setup_function, setup_ready and their hot rows). Covered.
   * - R3
     - With a checkerboard, a write decoder gate wired to the wrong predecode line, or two swapped data bits of equal value, still passes all 512 bits.
     - serious
     - At typical the macro is also written with a walking one (word i holds only bit i) and read back.
     - The address bench at typical (own row macro_addressing), 256 of 256 bits in the sign-off run. Covered.
   * - R4
     - The model and the macro disagreed on writes around power-down: the write at edge n completes, and writes at m and m+1 are ignored.
     - serious
     - Writes are forbidden from the edge that first samples PD high until an edge that samples READY high. The model drives X on RD for all of them and stores only what the macro stores.
     - ``make model-test`` checks that a write while READY is low leaves its word and drives RD X, and two random records of 200000 cycles with about 24000 refused accesses each found no mismatch (``doc/model.md``). The wake bench checks the same write on transistors (own row wake_ignored_write). Covered.

Review of the first cut
-----------------------

The landed netlists and benches were read, and each case below was run at one corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - FC1
     - The wake, sleep and retention benches started from the asleep operating point, which ngspice does not find at ss, 1.08 V, -40 C, so six rows stood unproven there.
     - serious
     - The wake and sleep benches start awake, enter sleep through the sequencer and sleep 100 ms with CLK stopped and the step bounded at 100 us, with breakpoints 5% of the time slept apart while the periphery collapses. The retention bench starts its array from known node voltages without an operating point, opens the bypass and settles for 100 ms. Each prints VSSA (and VDDP) at the end of the sleep and at a tenth of it.
     - Wake, sleep and retention rows at all five corners. Covered.
   * - FC2
     - The top netlist had no clock or control wire loads, so the macro's latch clocks ran faster than the block benches' and the power row missed about 9%.
     - serious
     - ``scripts/make_top.py`` puts an estimated wire load (0.2 fF/um over a planned length) on every top-level signal net, 126 in all.
     - Macro, address, wake, sleep, setup and power rows. Covered.
   * - FC3
     - The power bench read words that were never written.
     - minor
     - The power bench fills all 16 words with seeded random data first, then reads and writes different words in every cycle, and counts the bits it reads back.
     - Power row, and ``tests/test_make_benches.py``, which replays the program against a plain array. Covered.
   * - FC4
     - The ignored-write check read a word holding the same value as the word read before it, so a read that never happened passed.
     - serious
     - The wake bench reads the word written before the sleep, then the word of the ignored write, then a third word, each different from the one before.
     - Own row wake_ignored_write, and a test that checks the expected words differ in turn. Covered.
   * - FC5
     - RD returns to 0 inside every read of a 1 that follows a 1, and the output hold was neither measured nor stated.
     - minor
     - The read bench reads row 3 twice in a row and prints hold_ns, the shortest CLK-to-RD delay over every read, and dip_ns. A dip below half of VDD delays access_ns to the end of the dip.
     - Read bench at every corner and both temperatures. Covered; the model's use of it waits for the model.
   * - FC6
     - PD goes straight to a kit flip-flop whose Liberty hold at fast, -40 C reaches 0.158 ns with slow edges, and no corner was fast and cold.
     - minor
     - The crossing at ff, 1.32 V, -40 C, and PD's setup and hold in the datasheet.
     - ``make crossings``, recorded in ``doc/crossings.md``. Run once, outside CI.
   * - FC7
     - ngspice aborted in the power-up ramp and the bench's own "run ended early" line did not fire.
     - minor
     - Every bench measures a supply at its last planned point from a sentinel and stops with an error when that measure fails.
     - ``tests/test_make_benches.py`` runs the check on transients that stop at 50% and 99% of their end and on one that completes. Covered.
   * - FC8
     - Five whole-macro runs set the sign-off's floor of about 40 minutes on 8 cores.
     - minor
     - The write bench steps at 20 ps, the retention butterfly is one ramp inside the settling transient with the step bounded at 500 us, each after a recorded comparison, and the sign-off runs on every core.
     - The README records the wall and CPU time of each sign-off run from its own logs. Covered.

Review of the drawn slice, the corners, the model and the sleep plan
--------------------------------------------------------------------

The landed project was read, and single-corner runs, an extraction of two abutted slices and a testbench of the timed model were run. The plan for the sleep work and the drawn blocks was read against the landed project and its run times. The findings that the sleep work, the model's repairs and the sign-off's time cuts cover are below. DM1, IR2, IR3 and IR5 are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - DM2
     - The flow gave PD an input delay of 0 ns, so its slack never checked the datasheet's 0.4 ns setup, which the kit's slow Liberty (1.08 V, 125 C) misses by about 0.1 ns.
     - serious
     - PD is constrained at its published setup in ``flow/constraint.sdc`` (input delay of the period less the setup, 0 ns at the earliest). It still misses 0.4 ns by about 40 ps through the gates ahead of BIASON and CLAMP, so PD's published setup is 0.45 ns, where the slow Liberty leaves 13 ps. The setup bench changes PD 0.45 ns and every other input 0.4 ns before the edge.
     - flow_slack_slow and flow_slack_fast with PD so constrained, and the own rows setup_function_hot and setup_ready_hot, which run the setup bench at ss, 1.08 V, 125 C beside its five corners. Covered.
   * - DM3
     - At ss, 1.08 V, -40 C VDDP is still falling after 100 ms asleep, so the wake bench starts from a partly powered periphery and never sees the longest recharge.
     - minor
     - A second wake bench starts asleep with VDDP and the periphery at 0 V, without the 100 ms sleep. The settled wake bench prints VDDP and VSSA at a tenth of its sleep and at its end, and the datasheet says which state each wake figure comes from.
     - Own rows wake_up_unpowered and wake_first_read_unpowered at every corner. Covered.
   * - DM4
     - The datasheet gave the input pins' load as a few femtofarads, while CLK drives some 20 to 30 fF of gates.
     - minor
     - Every pin's capacitance is measured in transistors on the awake macro, each input rising and falling with CLK high and low, and the datasheet's pin table gives the worst of three corners. CLK measures 44.7 fF at ff, more than the case's estimate, since it now drives the sequencer's flip-flops without a clock tree.
     - ``make pin-capacitance``, outside CI, with tests of its measure on known capacitors in ``tests/``. Run once and recorded in the datasheet.
   * - DM5
     - After READY rose and before the first read, the model gave RD = 0 while the datasheet called RD undefined and the read latches showed their old contents, so a controller that used RD before its first read passed in simulation, and so did the planted clamp fault.
     - serious
     - No change to the circuit. The model drives X on RD from the clamp's release, at the lesser of READY_NS and CLAMP_NS after the edge that raises READY, until the first accepted read delivers, also through a sleep without a read. The datasheet's pin table and access rules and ``doc/model.md`` say the same.
     - The case "RD unknown from the wake to the first read" in ``tests/model_tb.sv`` with both round sets, and the reference of ``tests/model_tb_random.sv``, in ``make model-test``. Covered.
   * - DM6
     - With PD never high, or high for two edges only, the model raised a clean READY and served a write and a read, while the datasheet makes READY valid only after PD has been high for 3 edges.
     - serious
     - Until PD has been sampled high at 3 rising edges in a row from time 0, READY and RD are X and every access is refused pessimistically, a write with WE high or unknown making its word X, or every word with WA unknown. The first edge with PD low or an access before then prints one warning per instance.
     - ``tests/model_tb_reset.sv`` (PD never high, PD high for two edges, a read before the reset), whose warning lines the target checks word for word, and the case "power-up with PD high" in ``tests/model_tb.sv``, in ``make model-test``. Covered.
   * - DM7
     - A CLK pulse of 0 to X to 0 counted as a rising edge, WD at Z was stored and returned as Z on RD, the sleep current read 0 with the bias state unknown, and an input change between the corner's bisected setup and the published 0.4 ns gave a clean result and no message.
     - serious
     - A CLK change that may be a rising edge makes RD and READY X, the word being written X (every word with WA unknown) and each sequencer flip-flop X where a real edge would change it, with a warning. Z on any input is taken as X. A flag ``sleep_current_known`` goes to 0, with a warning, while bias_on is unknown. The checks use the published windows (0.4 ns, PD 0.45 ns, hold 0 ns) and keep the bisected figures as information, and the elaboration stops on a corner whose bisected setup or hold lies outside them.
     - The cases "unknown CLK edges", "Z on the inputs taken as X", "sleep current unknown while the bias state is unknown" and the four window cases in ``tests/model_tb.sv``, and compiles with each bisected figure 0.01 ns outside the published one, in ``make model-test``. Covered.
   * - DM8
     - The model's RD window was narrower than the transistors' at every corner, X up to 13 ps after the read bench's output hold and clean up to 28 ps before its access (ss: 0.93 to 1.84 ns against 0.92 to 1.87 ns).
     - minor
     - ``scripts/model_bench.py`` widens the composed window by a guard of 5% at both ends, prints ``model_hold_margin_ns`` and ``model_access_margin_ns`` against the read bench and fails if either is below 0. ``scripts/make_model_corners.py`` prints both margins of every corner and writes the corner file only if all are at least 0. ``model.read_error_pct`` compares the guarded access, within the specification's 15%.
     - ``tests/test_model_bench.py`` (guard and margins with known answers, both orders, a missing figure, and the model compiled with guarded and unguarded figures), in ``make model-test``, and the sign-off's model bench at tt. The corner file waits for a run of ``make model-corners``.
   * - DM9
     - The datasheet's pin table said RD is 0 until READY rises, while its model section said X after a refused access.
     - minor
     - One rule in the datasheet's pin table and access rules and in ``doc/model.md``: RD carries no data after a refused access until the next accepted read. The macro shows 0 while READY is low, and the model drives X from the refused edge (at the lesser of RD_MIN_NS and CLAMP_NS on the clamp edge) until that read delivers, also through a later clamp.
     - The cases "RD unknown after a refused read until the next accepted read" and "write while READY is low" in ``tests/model_tb.sv``, and the read before the reset in ``tests/model_tb_reset.sv``, in ``make model-test``. Covered.
   * - IR4
     - A stretch row gates nothing, so once the sleep current met 1.5 uA a later change could raise it unseen, and a drawn header would no longer be moved by a fault that patches only its schematic.
     - minor
     - A gating row of the project's own at 1.5 uA at ff, 1.32 V, 125 C comes with the change that meets the stretch figure. The sleep work reached 1.52 uA, so that row is not added yet, and the stretch row prints the figure. The header's fault is re-planted on the changed switch, and is to be re-planted in the layout script with the drawn header.
     - The fault header_minimum_length on the own row sleep_current_hot, the specification's sleep point at ff, 1.32 V, 125 C in one run. Covered for the schematic header. The gating row waits for a design under 1.5 uA, and since a missed stretch row fails nothing, nothing stands in ``signoff/pending`` for it.
   * - IR1
     - The sign-off took 401.7 CPU-minutes and 62.1 minutes on 8 cores in the run of commit aa65512, and 593.7 CPU-minutes and 92.7 minutes with the sleep work's runs in the run of commit c17d53a. The whole-macro decks already used KLU, the slowest macro run took up to 55 minutes, and the planted faults added 11.8 minutes after the rows.
     - serious
     - The solver's tolerance is reltol 1e-3 instead of 1e-4 for every bench except the two wake benches, which stopped at ss at 1e-3 and keep 1e-4 in their control blocks. Every figure was compared before and after at every corner (``doc/signoff_time.md``), and none moved by more than 3% of its margin. The read latch and header faults are aimed at own rows that run once (read_access_typical at tt, sleep_current_hot at ff). Every deck prints ngspice's analysis time and the model bench its simulations' CPU time, and ``scripts/run_times.py`` sums them by bench at the end of CI. ``make macro`` prints its progress and a last line with its verdict.
     - ``.ci/run``'s own log of each sign-off run, recorded in the README by bench. ``tests/test_run_times.py`` and ``tests/test_run_deck.py``. Covered.
   * - DM10
     - The documents called the model never cleaner than the macro and the asleep hold margin at least 137 mV, more than their benches show.
     - minor
     - Datasheet, model notes and README narrowed to what benches show.
     - Documents only; no test.
