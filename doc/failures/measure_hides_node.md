# Extracted columns unreachable from the whole-macro benches

The first sign-off run with the drawn slice failed every wake, sleep and setup run at once with ".ic syntax error". These benches set each cell's high node with `.ic v(xdut.xcol0.x0.q)`, through the macro's subcircuit. The sign-off maps a probe onto the extracted slice (`x0.q` becomes `x0_q`) where the column is an instance at the deck's top level, as in the read and retention benches, and left this deeper name as it was, which the extracted column does not have.

These three benches now hold the macro's own instances at the deck's top level (`flat_macro` in `scripts/make_benches.py`, from the same function that writes the `blerf8` subcircuit), so the columns are top-level instances and the names map. The macro, address and power benches set no inner node and still instantiate the subcircuit. `tests/test_make_benches.py` checks that the flat lines equal the subcircuit's, pin for pin.

The next run then stopped with "out of interval" on the rail measures. A measure named `vssa`, started at a sentinel with `let`, replaced the node's own vector, which is named `vssa` once the macro is flat, so `v(vssa)` held a single point. The measures are now named apart from every node (`vssa_level`), and a test compares the control vectors of these benches with the macro's nets.
