# Planted sequencer fault stopped the flow

In the clean-clone sign-off of commit c17d53a the faults check failed on `tests/faults/sequencer_clamp_p1.patch`. The patched RTL sets CLAMP from pd_1 alone, so synthesis drops one gate. The flow sized its die from a core utilization of 15%, so the die shrank with the netlist, and the power grid stopped with "PDN-0185 Insufficient width (52.92 um) to add straps on layer TopMetal2". The sequencer bench then gave no value, and the sign-off counts only a bench that fails by its figure.

The unpatched netlist had fitted with less than a micron to spare once the flow dropped its clock tree and buffers. The die and core are now given outright in `flow/config.mk`, at the 96.235 um square that 15% utilization gave the 32 cells. The routed netlist of the macro's sequencer is the same to the cell, with the same slacks (0.013 ns slow, 0.030 ns fast), and the patched copy routes and fails 12 of the sequencer bench's 1793 checks.
