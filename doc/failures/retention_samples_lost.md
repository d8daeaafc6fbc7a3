# Retention samples lost at ss and sf

The first transient retention bench started its array from the awake operating point with the bypass closed, and set the halves' rail to the settled VSSA between a stop and a resume of the transient. Under `signoff sim` with the extracted slice, 8 of 8 mismatch samples at ss, -40 C found no operating point even awake (PSP's noise node went singular in gmin stepping), and after that was mended, one sample at sf and one at fs stopped with "Timestep too small" at the resume.

The array's start needs no operating point, since every node is known: both nodes of each cell, VSSA at VSS, the bypass gate high and the periphery collapsed. The transient now starts from those values (`uic`). The halves' rail is a unity controlled copy of VSSA for the whole run, part of the measurement only, so nothing is switched mid-run and the halves' crowbar current never loads the array's rail. A run without the stop and the resume went through for the sample that had failed there, and the full row of 150 samples then passed (`signoff sim signoff/blerf8.toml retention`, 2026-12-25, worst 281.9 mV at sf).
