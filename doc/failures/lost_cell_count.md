# Lost-cell count that never counted

`benches/model/sleep.sp` counts the cells that lost the checkerboard at the end of its sleep, and its first version ran clean at tt and ss. Its stand-in test in `tests/test_model_blocks.py`, with one cell tied to the wrong level, then ran through with no error. The count compared each cell with `({$column} + {$row}) % 2`. ngspice expands `{$name}` where it joins a word, as in the node name `v(xcol{$column}.x{$row}_q)`, but leaves it as `{15}` in an expression, so the comparison only gave the warning "vector {15} is not available", the condition never held and the count stayed at 0.

The parity is now `($column + $row) % 2`. The stand-in with one wrong cell stops the deck with "1 cells lost the checkerboard", and the five corners were run again, with no cell lost at any of them.
