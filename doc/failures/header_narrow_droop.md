# Halved header missed its droop target

The header switch was narrowed from 300 um to 150 um to halve its off leakage, which is 0.32 uA of the macro's 2.73 uA asleep at ff, 1.32 V, 125 C. In `benches/blocks/header.sp` at ss, 1.08 V, 125 C the narrower switch let VDDP droop by 6.06% under the periphery's clock-edge charge, against the bench's target of 5%, and turned on in 6.8 ns. The 300 um switch gave 4.84% there.

The droop comes mostly from the switch's on-resistance carrying the periphery's average current, so more decoupling alone helps little: 150 um with 21 pF still drooped by 5.09%. The switch is now 200 um with 21 pF of decoupling (MOS capacitor of 420 um by 4 um), which droops by 4.53% and turns on in 7.4 ns at ss, 125 C, and leaks 0.21 uA at ff.
