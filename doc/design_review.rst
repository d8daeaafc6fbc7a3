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
     - Wake and sleep benches at every corner. Covered at tt, ff, sf and fs. At ss, 1.08 V, -40 C ngspice finds no asleep operating point, so that corner is open and listed in ``signoff/pending``.
   * - DR7
     - RD shows the previous value for up to 1.3 ns at the start of a read of a bit that discharges RBL twice in a row.
     - minor
     - The model drives X from the shortest to the longest CLK-to-RD delay, and the datasheet states both.
     - Model bench. Open, the model is not built yet.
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
     - The clamp gates are instantiated kit AND cells with the clamp on the input at VSS, and a VDD-gated NMOS holds each read-latch output at 0.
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
     - A whole-macro write and read with inputs changing that long before the edge, at each corner. Open, listed in ``signoff/pending``.
   * - R3
     - With a checkerboard, a write decoder gate wired to the wrong predecode line, or two swapped data bits of equal value, still passes all 512 bits.
     - serious
     - At typical the macro is also written with a walking one (word i holds only bit i) and read back.
     - The address bench at typical (own row macro_addressing), 256 of 256 bits in the sign-off run. Covered.
   * - R4
     - The model and the macro disagreed on writes around power-down: the write at edge n completes, and writes at m and m+1 are ignored.
     - serious
     - Writes are forbidden from the edge that first samples PD high until an edge that samples READY high. The model drives X on RD for all of them and stores only what the macro stores.
     - Model bench. Open, the model is not built yet. The rule is in the port table of the datasheet.
