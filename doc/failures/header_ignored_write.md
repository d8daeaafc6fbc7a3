# Narrower header let the ignored write through at fs

With the header switch at 170 um and 22 pF of decoupling, the macro slept at 1.48 uA at ff, under the stretch figure of 1.5 uA. In the settled wake bench at fs, 1.08 V, 125 C, VDDP then took 8.4 ns after the header turned on to come within 5% of VDD, and the write issued at m+1, which the macro must ignore, was carried out: word 5 read back the written 0x0F0F, 8 of 16 bits of wake_ignored_write. The same bench at ss, -40 C stopped with "Timestep too small" as CLK restarted. The 200 um switch with 21 pF gave 16 of 16 at fs and ran through at ss.

The input latches and the wordline-enable latch are still coming up when the edge at m+1 captures the write, so their state is not yet what the sequencer asks for. The switch is back at 200 um with 21 pF, and the sleep current at ff is 1.52 uA, above the stretch figure. A header that turns on faster at the same width would need a stronger gate pull-down, which leaks more asleep.
