# Placement stopped at the clamp net

With the clamp gates dont-touch, timing-driven global placement stopped with RSZ-3006. The inverted clamp drives all 16 clamp gates, twice the Liberty's fanout limit of 8, and the resizer may not insert a buffer ahead of a dont-touch pin. `flow/keep_clamps.tcl` now splits the net before it marks the gates, with two sg13g2_buf_2 that drive eight gates each, and marks the two buffers dont-touch so that placement does not remove them.
