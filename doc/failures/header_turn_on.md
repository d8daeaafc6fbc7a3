# Header turned on in 33 ns

The first header had a 0.15 um by 1 um pull-down on its gate and about 5 pF of MOS decoupling on VDDP. In `benches/blocks/header.sp` it took 33 ns to bring VDDP within 5% of VDD, and VDDP drooped by 88% under the periphery's clock-edge charge.

The pull-down was far too weak for the roughly 2 pF gate of the 300 um header, and 5 pF could not hold the charge that one clock edge draws. The pull-down is now 1.5 um by 0.13 um, which turns the header on in 3.7 ns at ff and 4.9 ns at ss while VDD sags by under 2%, and the decoupling is about 15 pF, which holds the droop to 4.3% at ss.
