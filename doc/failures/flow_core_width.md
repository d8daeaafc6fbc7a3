# Power grid too wide for the sequencer's core

The first flow run stopped in the power grid with PDN-0185: the core was 43.7 um wide, and the platform's grid places its first TopMetal1 strap 13.6 um in, which left no room for the strap set. At 30% utilization the 31 synthesised cells give a core that narrow. `flow/config.mk` now sets CORE_UTILIZATION to 15, which gives a core of about 63 um and a die of 98.3 um.
