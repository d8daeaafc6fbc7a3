# Clamp gates left without supplies

Marking the 16 RD clamp gates dont-touch at the start of the flow kept them out of the power connections: the power grid step warned ODB-0383 for each gate ("is marked do not touch and will be skipped in global connections"), so their VDD and VSS pins would have stayed off the supply nets. `flow/keep_clamps.tcl` now connects VDD and VSS to every instance before it marks the gates.
