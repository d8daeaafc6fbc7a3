# Unpowered wake start lost its operating point at ss

The wake bench from VDDP at 0 V starts from an operating point of the asleep macro. The sequencer's flip-flops, the high node of every bit cell, VDDP and the nets between the periphery's blocks are forced by `.ic`, and VSSA is left free. With the one-diode footer this converged at ss, 1.08 V, -40 C and found VSSA at 295.6 mV, the level at which the wake bench's 100 ms sleep ends.

Once the footer had two diodes in series, VSSA's level at ss rose to about 0.54 V and the operating point failed there. Dynamic and true gmin stepping and source stepping all failed, and the transient fallback stopped with "Timestep too small", so the run ended with an error and gave no figure. Gmin stepping also failed with VSSA and the footer's middle node forced, and with both nodes of every cell forced as well. With the old footer and VSSA forced to 0.54 V it failed too, so the trouble came from VSSA's level and not from the footer's second diode.

The column's write driver is two inverters on VDDP. With VDDP at 0 V, WBL and WBLB float, and only the access devices of 16 cells connect them to the storage nodes. With a `.nodeset` of 0 V on them, or with RBL alone forced, gmin stepping still failed. The bench now forces WBL, WBLB and RBL of every column to 0 V, like the other nets that the periphery drives. The operating point then converges at ss with VSSA free at 539.8 mV, where the wake bench's 100 ms sleep ends at 540.4 mV.

Held at 0 V, the bitlines draw each cell's low node down through its access device. At the hot corners, where the access devices leak most, VSSA therefore starts lower than in the settled sleep: at fs the operating point with the bitlines free (it converges there) gives 381.6 mV, and with them forced 185.1 mV. The bench prints VSSA when PD falls, and the wake from the settled sleep state remains the figure for VSSA's recovery.
