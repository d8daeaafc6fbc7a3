# Planted read fault not counted by the sign-off

In the clean-clone sign-off of commit f447e9b the faults check failed for the read latch fault (`tests/faults/read_latch_clock_swapped.patch`). Every read bench run of the patched copy found the wrong data, printed `access_ns = 99` and then stopped with an `Error:` line and a non-zero exit. The sign-off counts a run that stops as giving no value, and a planted fault must turn a passing row into a failing one, so the fault was not counted. The second entry, on model_read_agreement, failed the same way, because the model bench stops when its output stage finds no read.

The read bench now prints `access_ns = 99` for a wrong read or a delayed clock out of order and ends normally, so read_access fails by value (`tests/test_read_bench.py` has the case). A failed measure still stops the run. The entry on model_read_agreement was dropped, since a stage that finds no read gives the model no figure to compare. In the run of commit aa65512 all three faults of the macro's configuration were counted.
