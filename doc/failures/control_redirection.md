# Comparison in a let read as a redirection

The first run of `benches/model/latch_setup.sp` at tt stopped at its first step with "polarity 0 criterion 0 fails at the early end of the bracket", although the latch output sat at 1.19998 V against a new level of 1.2 V. The judgement was written `let early_side = abs(sample_end - new_level) < band`. In a `let` line ngspice's control language takes `<` and `>` as redirections of the command's input and output, so the comparison never reached the expression and `early_side` stayed at 0. Inside an `if` condition the same signs are compared as expected.

Every comparison that a `let` assigns is now written with `lt` and `gt`, in the model block decks and in the stand-in tests of `tests/test_model_blocks.py`, which check that the bisection finds a known boundary.
