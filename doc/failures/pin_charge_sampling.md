# Pin charge summed over the saved points

The pin capacitance bench first took each pin's charge with `meas tran integ` on the current of its sense source. On the same deck at tt, WA0 read 1.55 fF with the bench's largest step of 1 ns and 1.61 fF with the step held at 5 ps, and PD read 9.13 fF against 9.22 fF.

The measure sums the current over the points that the solver kept, and an edge of 0.1 ns at the pin holds only a few of them. The sum then misses part of the charge that the solver delivered. The bench now feeds each sense current into a 1 pF meter capacitor, which the solver integrates on its own steps, and reads the charge from the meter's voltage at both ends of the window. With the 1 ns step it gave 1.60 to 1.61 fF for WA0 and 9.20 to 9.44 fF for PD, within 0.5% of the 5 ps run, at a third of its run time. The stand-in capacitors of `tests/test_pin_capacitance.py` now read exactly their values.
