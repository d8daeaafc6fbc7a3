# Butterfly from a transient sweep gave no margin

The retention bench now sweeps the two cell halves with a slow ramp inside the same transient that settles the array, because a DC sweep re-solves the asleep array at every point and finds no solution at ss, -40 C. The first run at ss with seed 3 printed a margin of 0 mV for a butterfly with two open lobes of about 350 mV.

`scripts/snm.py` keeps the region between the outer crossings of the two rotated curves and counted an end of their shared span as a crossing only within 1e-9 of the sweep. A DC sweep met that at the corners, but a transient closes them only to the solver's tolerance, 60 nV apart here, so the script found one crossing and returned 0. The touch band is now 1e-5 of the sweep (11 uV at 1.08 V), still far below any lobe, and `tests/test_snm.py` holds a butterfly whose corners miss by 60 nV of either sign. The same run then gave 349.7 mV.

The ramp first had a breakpoint at every point, 10 ns apart. ngspice merges breakpoints that lie closer than a share of the largest step, so the sweep began at 31 mV, and it shortens its step after every breakpoint, which cost four steps a point. The ramp is now one straight segment of 50 ms, so the bound on the step (500 us) gives the points.
