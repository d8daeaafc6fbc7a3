# blerf8 datasheet

blerf8 is a 16-word by 16-bit register file with one write port and one read port, for IHP SG13G2 with sg13_lv devices. Its array is made of decoupled-read 8T cells: a read only turns on a two-transistor stack below the storage node, so it never disturbs the stored bit, and a write and a read of different words complete in the same cycle. A power-down mode keeps the data at a raised array source while the periphery is cut from the supply, and the macro wakes in two clock cycles.

Every figure below names the run that made it and its source. "Extracted" means a transistor-level simulation in which the drawn column slice, extracted with its wiring capacitance, stands in for every column, with the rest of the macro as SPICE netlists with estimated wire loads and the sequencer as its routed netlist of kit cells. "Schematic" means the SPICE netlists alone. "Model" means the timed SystemVerilog model, or the block simulations that give it its figures. Unless a figure says otherwise, it comes from the clean-clone sign-off run of 2026-12-26 at commit 69b19fd (`.ci/run`), and it is extracted. That run gave `SIGNOFF PASS` on both configurations, with every row of the specification and the project's own rows met and every planted fault caught. It ran every bench except the two wake benches at the solver tolerance reltol 1e-3, where the run of commit c17d53a, on the same design, ran at 1e-4. `doc/signoff_time.md` compares every figure of the two runs, and none moved by more than 3% of its margin.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply VDD | 1.08 to 1.32 V |
| Temperature | -40 to 125 C |
| Clock CLK | 100 MHz, 50% duty |
| Devices | sg13_lv_nmos and sg13_lv_pmos only |

The corners below are tt (1.2 V, 27 C), ss (1.08 V, -40 C, worst wire capacitance), ff (1.32 V, 125 C, best wire capacitance), sf (1.08 V, -40 C) and fs (1.08 V, 125 C). The read figures are also given at the other end of the temperature range.

## Pins

| Pin | Direction | Capacitance | Description |
|---|---|---|---|
| CLK | input | 44.7 fF | Clock. Addresses, data and enables are captured at its rising edge. |
| WA[3:0], WD[15:0], WE | input | 1.77 fF each | Write address, data and enable. |
| RA[3:0], RE | input | 1.77 fF each | Read address and enable. |
| PD | input | 9.85 fF | Power-down request, synchronous to CLK. It is also the power-up reset. |
| RD[15:0] | output | 3.45 fF each, own | Read data. It holds the last word read outside read cycles, and the clamp holds it at 0 from the edge after PD is first seen high until READY rises. After a refused access, and from the rise of READY after a sleep, it carries no data until the next accepted read. The timed model drives X there. |
| READY | output | 2.93 fF, own | High while the macro accepts accesses. |
| VDD, VSS | supply | | The array and the sequencer run from VDD. The periphery runs from an internal rail behind the header. |

Each capacitance is the largest of the corners tt (1.2 V, 27 C), ss (1.08 V, -40 C) and ff (1.32 V, 125 C), and every input's is at ff (source: schematic with the routed sequencer, `make pin-capacitance`, run of 2026-12-26 on the design of commit 6855f5a). The pin capacitance bench holds the whole macro awake in transistors and drives every pin through a kit buffer. One pin at a time, it takes the charge that flows into the pin over an edge and divides it by the pin's swing, rising and falling, with CLK high (input latches closed) and with CLK low (latches transparent). The table gives the largest of these. Each address, data and enable pin drives only the first inverter of its own input latch, ahead of the clocked stage, so all 26 are the same circuit. The bench measures every one of them, and they agree within 0.01 fF, with less than 0.5% between edges and clock states.

CLK drives the first stage of the clock block, 11 um of gate, and the clock pins of the sequencer's flip-flops. Your clock tree must drive 39.7 fF at ss, 42.1 fF at tt and 44.7 fF at ff on this pin. PD drives the sequencer's first flip-flop and three of its gates, and its figure varies by about 3% between its edges. The top netlist carries no estimated wire on the pin nets, so add your route from the pin to these blocks.

An output's own capacitance is that of the sequencer's gate that drives it, and for READY also the flip-flop input that it feeds. It is the imaginary part of the output's admittance at 100 MHz in the bias solution, with RD high at tt and ss and low at ff (2.61 fF there) and READY low at every corner. Add your load to it.

## Access rules

- An access is accepted at a rising edge of CLK only while READY is high. An access issued at the edge that first samples PD high (edge n) is still accepted and completes, and a read issued there is delivered on RD until edge n+1.
- Writes must not be issued from the edge after the one that first samples PD high until an edge that samples READY high. The macro ignores them, so the word keeps its old value, and a controller must not count on them.
- A read or write issued while READY is low is refused, and RD then carries no data until the next accepted read. The macro holds RD at 0 while READY is low, and the timed model drives X on RD from the refused edge until that read delivers, also through a later sleep.
- A write and a read of the same word in one cycle give an undefined RD. The write completes.
- RD is undefined from the rise of READY until the first read after wake, because the read latches lose their contents while the periphery is off. The timed model drives X on RD from the clamp's release, with READY rising, until that read delivers.
- After VDD is up, PD must be high for at least 3 rising edges of CLK before READY is valid. CLK must keep running for 3 rising edges after PD rises before it stops, and must run for at least one rising edge before PD falls. Until PD has been sampled high at 3 rising edges in a row, the timed model drives READY and RD X, refuses every access, makes the word of any write X and prints one warning.

## Timing

Every input except PD must be stable 0.4 ns before the rising edge of CLK, and PD 0.45 ns, with edges of about 0.1 ns at the pins. The setup bench writes and reads six words with WA, WD, WE, RA and RE changing exactly 0.4 ns and PD 0.45 ns before their capturing edges, and reads 96 of 96 bits right, with both READY samples, at every corner and at ss, 1.08 V, 125 C. Its sources change that long before the clock source's edge, and CLK and the inputs pass through kit buffers (sg13g2_buf_4 and sg13g2_buf_1) with 100 ps edges at their inputs.

The input latches close from the first stage of the clock, so their hold time at the pins is negative at every corner, and every other bench changes the inputs at the clock source's edge. PD goes straight to a kit flip-flop (sg13g2_dfrbpq_1), and through one gate to three more. The setup and hold that the model bench finds by bisection on one input latch and on that flip-flop, each with the macro's clock and loads, are these (source: model, `make model-corners` on the design of commit 98f2d26):

| Corner | Input setup (ns) | Input hold (ns) | PD setup (ns) | PD hold (ns) |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.23 | -0.11 | 0.10 | -0.08 |
| ss, 1.08 V, -40 C | 0.33 | -0.14 | 0.17 | -0.14 |
| ff, 1.32 V, 125 C | 0.20 | -0.09 | 0.08 | -0.05 |
| sf, 1.08 V, -40 C | 0.29 | -0.11 | 0.14 | -0.09 |
| fs, 1.08 V, 125 C | 0.30 | -0.15 | 0.13 | -0.11 |

Every setup lies inside the setup asked above, and every hold is below zero, so an input may change at the edge itself, as it does in every bench. The flow constrains PD at its published setup, and OpenSTA on the routed sequencer meets 0.45 ns with 13 ps to spare at the kit's slow Liberty (1.08 V, 125 C), while 0.4 ns misses there by about 40 ps through the gates ahead of BIASON and CLAMP (`doc/flow.md`). Where PD or CLK reaches the macro with edges much slower than 0.1 ns, allow more.

Read access is the time from CLK at 50% to RD valid at 50%, the slower of RD rising and RD falling. The output hold is the shortest time from CLK to RD leaving its old level (90% falling or 10% rising) over every read. RD can change twice in a read: the read latch opens while the sense output still shows the precharged bitline, so a read of a 1 after a 1 dips towards 0 for the time given as the dip. Treat RD as unknown from the output hold to the access time. The read bench reads each word with the other 15 cells of its column holding the opposite value, on the extracted slice with 14 further columns as estimated gate and wire loads on the read wordline, and checks RD again at the next rising edge. The table was made with each RD driving 20 fF and one sg13g2_inv_1 input, and with VDD fed through 2 ohm with 20 pF on it.

| Corner | Access (ns) | RD rising (ns) | RD falling (ns) | Output hold (ns) | Dip (ns) | CLK to RWL at 90% (ns) |
|---|---|---|---|---|---|---|
| tt, 1.2 V, -40 C | 1.08 | 1.08 | 0.61 | 0.55 | 0.71 | 0.35 |
| tt, 1.2 V, 125 C | 1.11 | 1.11 | 0.64 | 0.57 | 0.74 | 0.37 |
| ss, 1.08 V, -40 C | 1.88 | 1.88 | 1.01 | 0.92 | 1.25 | 0.56 |
| ss, 1.08 V, 125 C | 1.80 | 1.80 | 1.00 | 0.91 | 1.20 | 0.56 |
| ff, 1.32 V, -40 C | 0.70 | 0.70 | 0.40 | 0.36 | 0.45 | 0.24 |
| ff, 1.32 V, 125 C | 0.76 | 0.76 | 0.44 | 0.39 | 0.50 | 0.27 |
| sf, 1.08 V, -40 C | 1.44 | 1.44 | 0.79 | 0.72 | 0.91 | 0.44 |
| sf, 1.08 V, 125 C | 1.37 | 1.37 | 0.78 | 0.70 | 0.88 | 0.44 |
| fs, 1.08 V, -40 C | 1.42 | 1.42 | 0.77 | 0.71 | 0.95 | 0.46 |
| fs, 1.08 V, 125 C | 1.39 | 1.39 | 0.77 | 0.70 | 0.95 | 0.46 |

The access time is at most 1.88 ns against the specification's limit of 4.0 ns (stretch 3.0 ns). It grew by about 0.13 ns at ss with the sg13g2_nor2b_1 clamp gate, whose output rises through two PMOS in series. On the drawn slice alone, with the read bench at ss, 1.08 V, the column's own sign-off gives 1.87 ns at -40 C and 1.79 ns at 125 C (extracted).

![Read of row 3 at ss, 1.08 V, -40 C](plots/read_ss.png)

The plot shows the read bench's run at ss, 1.08 V, -40 C in that sign-off run (extracted): RWL and the read latch clock rise about 0.5 ns after CLK, RD b falls as soon as the latch opens onto the precharged sense output, and RD a rises when the bitline has discharged, 1.88 ns after CLK. It is drawn by `scripts/plot_figures.py` (`make plots`) from the waveforms that the read bench writes.

Write: the stored node crosses its complement at most 0.20 ns (ss) after the write wordline reaches 50%, worst of 30 mismatch samples at each corner (write bench, extracted, the clean-clone sign-off run of 2026-12-26 at commit 69b19fd), against the limit of 2.0 ns. The wordline is high for the 5 ns high phase, and the longer cell pull-ups make the flip faster than before at sf (0.15 ns).

## Power-down and wake-up

The sequencer samples PD at each rising edge. Every output is a flip-flop whose next value is a function of PD and its two previous samples p1 and p2, so no output glitches and every state flushes to a known one after three edges.

| Output | Edge | Next value |
|---|---|---|
| READY | rise | not PD and not p1 |
| clamp (RD to 0, read latches held at 0) | rise | p1 or (PD and p2) |
| wordline_enable | fall | READY |
| header_off | fall | p1 and p2 after the rise |
| bias_on | rise | PD and p1 and p2 |

With PD first seen high at edge n, READY falls at n, the wordlines are clamped at the fall of n, RD is clamped at n+1, the header turns off at the fall of n+1, and the footer's bypass opens at n+2, so the array's source floats up to the footer diode's voltage. With PD first seen low at edge m, the bypass closes at m, the header turns on at the fall of m, READY rises and the clamp releases at m+1, and the wordlines are enabled at the fall of m+1. The first access is accepted at m+2. If PD rises again at m+1, the entry wins and the clamp stays on.

Two wake benches give the figures below, each at every corner (extracted, the clean-clone sign-off run of 2026-12-26 at commit 69b19fd).

The settled wake bench starts the macro awake with a checkerboard stored, writes a word, reads on the entry edge, lets the sequencer enter sleep and stops CLK for 100 ms. It then restarts CLK, lowers PD just after edge m-1, issues a write at m+1 (which must be ignored) and reads three different words in turn. Its figures come from the state that the transient reaches after 100 ms asleep. VSSA and VDDP are given at a tenth of the sleep and at its end, so that you can see how far they have settled. At ss and sf, -40 C, the periphery leaks so little that VDDP is still falling after 100 ms.

| Corner | VSSA at 10 ms / 100 ms (mV) | VDDP at 10 ms / 100 ms (mV) | PD to READY (ns) | VSSA below 20 mV after the bypass closes (ns) | VDDP within 5% after the header turns on (ns) | VDD sag (%) |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 422 / 422 | 15 / 15 | 20.26 | 0.54 | 5.89 | 1.30 |
| ss, 1.08 V, -40 C | 424 / 540 | 334 / 225 | 20.41 | 0.90 | 6.22 | 1.04 |
| ff, 1.32 V, 125 C | 532 / 532 | 14 / 14 | 20.19 | 0.54 | 5.80 | 1.44 |
| sf, 1.08 V, -40 C | 564 / 565 | 149 / 107 | 20.31 | 0.79 | 6.02 | 1.20 |
| fs, 1.08 V, 125 C | 385 / 385 | 27 / 27 | 20.33 | 0.70 | 7.41 | 0.96 |

The unpowered wake bench starts asleep without the 100 ms sleep, with VDDP, every net between the periphery's blocks and every bitline at 0 V, the sequencer's flip-flops in their asleep state and the cells holding the same words. VSSA and the blocks' inner nodes start from the operating point. This is the longest recharge of the periphery that any sleep can leave, and it bounds the settled bench's start at the cold corners. It then runs the same wake and reads.

| Corner | VSSA when PD falls (mV) | VDDP when PD falls (mV) | PD to READY (ns) | VSSA below 20 mV after the bypass closes (ns) | VDDP within 5% after the header turns on (ns) | VDD sag (%) |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 338 | -0.4 | 20.26 | 0.50 | 5.89 | 1.30 |
| ss, 1.08 V, -40 C | 540 | -0.3 | 20.41 | 0.88 | 6.40 | 1.06 |
| ff, 1.32 V, 125 C | 331 | 0.5 | 20.19 | 0.45 | 5.79 | 1.45 |
| sf, 1.08 V, -40 C | 564 | -0.4 | 20.31 | 0.79 | 6.05 | 1.21 |
| fs, 1.08 V, 125 C | 185 | 0.0 | 20.33 | 0.53 | 7.43 | 0.96 |

The bitlines are held at 0 V at the start, because the operating point fails at ss, -40 C with them floating. Held there, they draw each cell's low node down through its access device, so at tt, ff and fs VSSA starts lower than after the settled sleep (338, 331 and 185 mV against 422, 532 and 385 mV). At those corners the settled bench's VDDP has fallen to 14 to 27 mV, so the settled bench gives the wake from the true VSSA with VDDP near 0 V. At ss and sf the two starts share VSSA within 2 mV.

In both benches the first read after READY returns the word written before the sleep, the write issued at m+1 leaves its word unchanged, and in the settled bench the read issued on the entry edge is delivered, all 16 bits of each at every corner. READY does not wait for VDDP, since the sequencer runs from VDD, so PD to READY is the same from either state. VDDP is back within 5% of VDD at least 6 ns before the first access is accepted at m+2.

![Wake-up at tt](plots/wake_tt.png)

The plot shows the settled wake bench's run at tt in that sign-off run (extracted), from PD falling after 100 ms asleep. The bypass closes at the next edge and VSSA returns to VSS within 0.6 ns, the header turns on at the falling edge after it and VDDP is back within 6 ns, READY rises 20.26 ns after PD falls, and RD[3] carries the reads of the three words after it. RD changes once before the first read, because the read latches lost their contents asleep.

The hold margin of the cells at the sleep rail, with the source bias applied, is 137 mV at sf in the worst of 30 mismatch samples (retention bench, 30 samples at each corner, the clean-clone sign-off run of 2026-12-26 at commit 69b19fd), against the limit of 60 mV. Each sample settles the extracted array for 100 ms with the bypass open and sweeps one draw of the two schematic cell halves, each half with its own mismatch, at that array's own VSSA. The cells of one array share its VSSA, so the weakest cell of an array with a high VSSA has less margin than this figure. The two footer diodes in series raise VSSA to 0.35 to 0.62 V over the corners, which cut the array's leakage at ff and took the margin down from the 281 mV that one diode left.

| Corner | Smallest margin (mV) | VSSA over the samples (mV) |
|---|---|---|
| tt, 1.2 V, 27 C | 309 | 383 to 469 |
| ss, 1.08 V, -40 C | 181 | 505 to 580 |
| ff, 1.32 V, 125 C | 276 | 486 to 590 |
| sf, 1.08 V, -40 C | 137 | 521 to 619 |
| fs, 1.08 V, 125 C | 256 | 354 to 414 |

![Butterfly of the worst sample](plots/butterfly_worst.png)

The plot is the butterfly of the worst sample, sf sample 10 of that sign-off run, at a VSSA of 617 mV with 1.08 V on the cells.

## Power

Supply power at tt, 1.2 V, 27 C with one read and one write of random data to different words in every 10 ns cycle is 321 uW (3.2 pJ per cycle, 320 of 320 read bits correct) against the limit of 400 uW (power bench, averaged over 20 whole cycles after every word has been written, extracted, the clean-clone sign-off run of 2026-12-26 at commit 69b19fd). It fell from 335 uW with the smaller routed sequencer, and reads 2 uW lower at the sign-off's looser solver tolerance than the 323 uW of the run of commit c17d53a (`doc/signoff_time.md`).

Sleep current of the whole macro with CLK stopped, after 100 ms asleep (sleep bench, extracted, the clean-clone sign-off run of 2026-12-26 at commit 69b19fd), and the sum of the model bench's three block figures at the same corner (source: model, `make model-corners` on the design of commit 98f2d26):

| Corner | Supply current (uA) | VSSA (mV) | VDDP (mV) | Model: array, header, sequencer (uA) | Model sum (uA) |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.00812 | 422 | 15 | 0.00174, 0.000953, 0.00547 | 0.00817 |
| ss, 1.08 V, -40 C | 0.000365 | 540 | 226 | 6.46e-05, 2.86e-05, 0.000288 | 0.000381 |
| ff, 1.32 V, 125 C | 1.52 | 532 | 14 | 0.361, 0.264, 0.899 | 1.52 |
| sf, 1.08 V, -40 C | 0.00158 | 565 | 108 | 0.000169, 0.000196, 0.00126 | 0.00163 |
| fs, 1.08 V, 125 C | 0.307 | 385 | 27 | 0.11, 0.0648, 0.136 | 0.31 |
| ff, 1.32 V, -40 C | 0.0162 | 474 | 36 | not run by the model bench | |

The limit is 3.0 uA at ff, 1.32 V, 125 C, met with 1.52 uA. The stretch goal of 1.5 uA is missed there by 0.02 uA after four recorded attempts, and the split and the attempts below show why. The model's header figure holds VDDP at 0 V, so it is an upper bound.

The split comes from `make sleep-split CORNER=ff` (run of 2026-12-26 on the design of commit c17d53a, schematic column, 1.522 uA against the extracted slice's 1.52 uA). It runs the sleep bench and reads, at the end of the sleep, the drain current of every transistor that draws from VDD, summed by group, and of the array's off devices.

| Group | Devices | Current at ff (uA) |
|---|---|---|
| Sequencer flip-flops | 7 sg13g2_dfrbpq_1 | 0.598 |
| RD clamp gates | 16 sg13g2_nor2b_1 | 0.140 |
| Sequencer logic | 4 gates and 2 inverters | 0.105 |
| Clamp-net buffers | 2 sg13g2_buf_1 | 0.040 |
| Tie cell | 1 sg13g2_tiehi | 0.003 |
| Clock tree, port and hold buffers | none in the routed netlist | 0 |
| Header switch | 200 um pmos, VDDP collapsed to 12 mV | 0.215 |
| Header driver | its two pmos on VDD | 0.018 |
| Footer driver | its pmos on VDD | 0.015 |
| Cell pull-ups that are off | 256 | 0.151 |
| Cell pull-ups that are on, feeding the leakage below | 256 | 0.177 |
| Sum of the devices that draw from VDD | | 1.461 |
| Supply current of the same run | | 1.522 |

The rest of the supply current, 0.061 uA, is junction current of the n-wells and drains, which the split leaves out. Within the array, the on pull-ups feed the off pull-downs (0.065 uA), the access devices (0.160 uA, into the floating write bitlines) and the read stacks (0.002 uA). The footer's diodes carry 0.129 uA and its bypass 0.032 uA, and the write drivers and precharge devices carry 0.166 uA from the bitlines to VSS.

Four changes, made in this order on the working tree of 2026-12-26 and each measured at ff with the sleep bench, took the sleep current at ff from 2.73 uA down to 1.48 uA. The last of them met the stretch goal but broke a wake row, so it was taken back, and the design stands at 1.52 uA:

| Change | Sleep current at ff after it (uA) | Cost |
|---|---|---|
| None (the design of commit aaac702, clean-clone sign-off) | 2.73 | |
| Cell pull-ups at L = 0.4 um instead of 0.2 um, header switch 200 um instead of 300 um with 21 pF instead of 15 pF of decoupling (split run, schematic column) | 2.41 | header turn-on 7.4 ns instead of 5.9 ns at ss, 125 C |
| RD clamp gates from sg13g2_and2_2 to sg13g2_nor2b_1, and no clock tree, port buffers or hold buffers in the routed sequencer, which shrank from 53 to 32 cells (`signoff sim`, extracted) | 1.63 | read access 0.13 ns slower at ss, PD setup 0.45 ns instead of 0.4 ns |
| Two footer diodes in series, which raise VSSA at ff from 0.28 to 0.53 V (`signoff sim`, extracted) | 1.52 | retention margin at sf from about 300 to 137 mV, worst of 30 samples |
| Header switch 170 um with 22 pF (`signoff sim`, extracted) | 1.48 | VDDP 8.4 ns to recover at fs, and the write issued at m+1 was carried out there (8 of 16 bits of wake_ignored_write), so the switch went back to 200 um |

The seven kit flip-flops now draw the largest share, 0.6 uA, and the kit has none that leaks less. The header's width is bounded from below twice: by its droop target of 5% under the periphery's clock-edge charge at ss, 125 C (`doc/failures/header_narrow_droop.md`), and by the recovery of VDDP before the write that must be ignored at m+1 (`doc/failures/header_ignored_write.md`). A third footer diode would raise VSSA above 0.8 V at ff and leave the cells too little supply at sf, -40 C. What is left is a few small lines of 10 to 40 nA each (the footer and header drivers, the clamp-net buffers), together short of the 0.02 uA needed only with little margin, so the figure stands at 1.52 uA.

The sleep bench also runs at ff, 1.32 V, -40 C in every sign-off, as a printed row, so that the table above gives the sleep current at both ends of the temperature range at the fast corner: 0.0162 uA at -40 C against 1.52 uA at 125 C, and 0.00812 uA at tt, 1.2 V, 27 C. The finer sweep of `make sleep-temperature` (-40, 0, 27, 85 and 125 C at tt and ff) and its plot were made on the design before the sleep work, with 2.73 uA at ff, 125 C, and have not been run again on this design.


## Timed model

`model/blerf8.sv` is a timed SystemVerilog model of the macro for chip simulations, with the same pins. It stores the 16 words and follows the sequencer's equations. It drives RD unknown between the shortest and the longest CLK-to-RD delay of its block simulations, and drives X wherever the access rules leave the macro's result undefined. Its read window encloses the read bench's, with RD loaded with 20 fF and one sg13g2_inv_1 input. In the whole macro, RD settles after RD_MAX_NS, the model's access, at every corner, and later still with a heavier load on RD, so RD_MAX_NS is not a bound on the macro's access. This comes from a transistor run of the whole macro that is not one of the project's benches, and no bench of the project times RD in the whole macro: the macro bench checks the words read, not when they arrive.

| Case | Model |
|---|---|
| Before PD has been sampled high at 3 rising edges in a row after time 0 | READY and RD X, every access refused and the word of any write X, one warning |
| A read or write while READY is low | RD X from that edge until the next accepted read delivers |
| READY rising after a sleep | RD X from the clamp's release until the first accepted read delivers |
| A read and a write of the same word in one cycle | RD X until the next read delivers |
| An input change inside the published setup window (0.4 ns, PD 0.45 ns, hold 0 ns) | A setup violation, with the affected words, RD or sequencer state X |
| A CLK change that may be a rising edge (0 to X, X to 1, Z) | RD and READY X, the word being written X, a warning |
| Z on any input | Taken as X |
| bias_on unknown | The sleep current flagged unknown, with a warning |

It reports its sleep current while asleep. `doc/model.md` tells you how to compile it and what it checks.

Its parameters at each corner come from the model bench, which simulates blocks on their own with their real loads and never reads another bench's output. The read access is composed of three stages: CLK through the clock block, read decoder and wordline driver to RWL, RWL through the extracted column slice to the sense output, and the sense output through the read latch, the route and the clamp gate into the output load. A 0 read after a 1 is timed from CLK through the read latch clock instead, since RD falls as soon as the latch opens onto the precharged sense output. Input and PD setup and hold come from bisections on one input latch and on the sequencer's first flip-flop, READY and the clamp from the routed sequencer with its loads, and the sleep current from the array with its footer, the header and the sequencer, each settled 100 ms (`doc/model_blocks.md`). The bench widens the composed read window by a guard of 5% at both ends, so that the model's shortest CLK-to-RD is the composed one times 0.95 and its access the composed one times 1.05. It then runs the model in Icarus with these figures, measures its CLK-to-RD and compares it with the read bench on transistors at the same corner. It prints how far the model's window reaches beyond the read bench's at each end, as model_hold_margin_ns and model_access_margin_ns, and fails if either is below 0, so the model's RD is X wherever the read bench's may still move. The bisected setup and hold are kept in the model for information only. Its checks use the published windows, and it stops in elaboration if a corner's bisected figure lies outside them.

The table is the committed corner file (`model/blerf8_corners.svh`), made by `make model-corners` on the design of commit 98f2d26, with the guard and at the sign-off's tolerance. Every figure in it is from the model bench's block simulations (source: model, with the extracted slice in the column stage and the routed sequencer). The last four columns compare the model's window with the whole read path on transistors in the same runs: the read bench's output hold and access, and how far the model's window reaches beyond each.

| Corner | Shortest CLK to RD (ns) | Access (ns) | CLK to READY (ns) | CLK to RD clamped (ns) | Input setup (ns) | Input hold (ns) | PD setup (ns) | PD hold (ns) | Sleep (uA) | Hold and access on transistors (ns) | Margins at hold and access (ps) | Model error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.538 | 1.124 | 0.24 | 0.96 | 0.23 | -0.11 | 0.10 | -0.08 | 0.00817 | 0.557, 1.087 | 19, 37 | 3.4 |
| ss, 1.08 V, -40 C | 0.888 | 1.937 | 0.39 | 1.55 | 0.33 | -0.14 | 0.17 | -0.14 | 0.000381 | 0.924, 1.878 | 36, 59 | 3.2 |
| ff, 1.32 V, 125 C | 0.381 | 0.788 | 0.17 | 0.66 | 0.20 | -0.09 | 0.08 | -0.05 | 1.52 | 0.394, 0.763 | 13, 25 | 3.3 |
| sf, 1.08 V, -40 C | 0.687 | 1.479 | 0.30 | 1.17 | 0.29 | -0.11 | 0.14 | -0.09 | 0.00163 | 0.717, 1.436 | 30, 43 | 3.0 |
| fs, 1.08 V, 125 C | 0.681 | 1.439 | 0.32 | 1.19 | 0.30 | -0.15 | 0.13 | -0.11 | 0.31 | 0.703, 1.394 | 22, 45 | 3.3 |

Without the guard the model's window was up to 13 ps late on the read bench's output hold and up to 28 ps early on its access, so it was narrower than the read bench's. With the guard of 5% it encloses the read bench's window at every corner by at least 13 ps at the hold and 25 ps at the access, and the model's access lies 3.0 to 3.4% above the read bench's, against the specification's 15% at typical. The sign-off's own model bench, which runs at typical only, gave 3.39% in the clean-clone sign-off run of 2026-12-26 at commit 69b19fd (model_read_agreement). The model's PD setup and hold are the flip-flop's own, found by bisection, and lie well inside the published 0.45 ns, which the flow checks at the slow Liberty.

Two records run on the model with the rules above outside CI, `make model-random` with seeds 1 and 2, each 200000 cycles of random reads, writes and PD pulses against a reference array, found no mismatch (`doc/model.md`).

## Sequencer place and route

The sequencer and its 16 RD clamp gates are taken through the stock OpenROAD flow for ihp-sg13g2 by `scripts/flow_sequencer.sh`, with a 100 MHz clock, 5% derates and repair at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. PD is constrained at its published setup of 0.45 ns. In the clean-clone sign-off run of 2026-12-26 at commit 69b19fd the worst slack, of setup and hold, is 0.013 ns at the slow corner (setup, PD to BIASON) and 0.030 ns at the fast one (hold, PD to the first flip-flop), and the router left no violation. The routed block holds 32 cells on a die of 96.2 um square, each of which leaks while the macro sleeps:

| Routed cells | Count |
|---|---|
| sg13g2_dfrbpq_1 | 7 |
| sg13g2_nor2b_1, the RD clamp gates | 16 |
| sg13g2_buf_1, splitting the clamp net | 2 |
| sg13g2_nor2_1, sg13g2_a21o_1, sg13g2_and3_1, sg13g2_and2_1 | 4 |
| sg13g2_inv_1 (WLOFF and the falling-edge clock) | 2 |
| sg13g2_tiehi | 1 |

CLK drives its six loads within the Liberty's fanout limit, so the flow builds no clock tree, adds no port buffers and needs no hold buffer. The benches simulate the routed netlist all the same (`doc/flow.md`).

## Planted faults

The sign-off applies each of these patches to a copy of the project and requires the named check to fail. Each patch is a slip that a designer could make, and its first lines say that it is a deliberate test bug.

| Fault | Patch | Fails |
|---|---|---|
| The read latch's clocked input devices take each other's clock phase, so the latch passes the precharged sense output and the read data is lost | `tests/faults/read_latch_clock_swapped.patch` | read_access_typical, the read bench once at tt, which counts a wrong read as 99 ns. The model bench stops on it too, since its output stage finds no read. |
| The header switch is drawn at the kit's minimum channel length instead of 0.5 um, so its off-state leakage at ff is about eight times larger | `tests/faults/header_minimum_length.patch` | sleep_current_hot, the sleep bench once at ff, 1.32 V, 125 C, against 3.0 uA |
| The layout leaves out the VSS via of the read stacks | `tests/faults/layout_read_source_via.patch` | LVS of the column slice |
| The sequencer sets the RD clamp from the last PD sample alone | `tests/faults/sequencer_clamp_p1.patch` | sequencer_bench (Icarus) |

Each fault is aimed at a row that runs once, so that the faults check reruns four runs in all. In the clean-clone sign-off run of 2026-12-26 at commit 69b19fd every fault failed its check: the read latch's fault gave 99 ns at tt, the header's 3.44 uA at ff, the sequencer's 12 failed checks of 1793, and the layout fault failed LVS. The faults check of the macro took 142 s. The sequencer's patched RTL routes on the flow's fixed die (`flow/config.mk`, `doc/failures/flow_die_fault.md`).

## Layout

![Column slice](plots/column_layout.png)

The column slice holds sixteen 8T cells in mirrored pairs of rows that share their VSSA rail and contact, the read precharge and keeper, the sense inverter and the write driver. It is drawn by `layout/blerf8_column.tcl` from the kit's device generators in Magic. It measures 4.42 um by 51.70 um, 228.51 um2 from the LVS check, about 10.7 um2 a bit with the row pitch of 2.42 um. It is clean in the kit's KLayout DRC and matches its schematic in netgen (the column's own sign-off in the same run, `SIGNOFF PASS`). Every n-well has a well tie to VDD and substrate ties on VSS lie in three rows, so every N+ area is within 20 um of one. The cell pull-ups are drawn at a channel length of 0.4 um, which cuts their leakage asleep by more than half and leaves the slice's outline unchanged. The figure is made by `scripts/plot_layout.py` from the build of commit c17d53a, turned on its side.

## Differences from the plan

- The PMOS n-wells of the input latches, clock, decoders, wordline drivers and read latches are tied to the periphery rail rather than to VDD, because these blocks have no VDD pin. They therefore get no reverse body bias while asleep. The header, which is tied to VDD, still sets the periphery's sleep current.
- The routed sequencer and its 16 clamp gates draw 0.90 uA at ff, 1.32 V, 125 C (model bench, `make model-corners` on the design of commit 98f2d26), against 0.75 uA in the plan's budget. The clamp gates are sg13g2_nor2b_1 cells rather than AND cells, since RD = RDL and not CLAMP is exactly that cell and it leaks a quarter of an sg13g2_and2_2 asleep.
- Two footer diodes in series set VSSA near 0.53 V at ff and 0.57 V at sf asleep, above the plan's 0.2 to 0.45 V, to cut the array's leakage. The cells keep a retention margin above the specification's 60 mV at every corner.
- PD's setup is 0.45 ns rather than the 0.4 ns of the other inputs, because the gates ahead of two of the sequencer's flip-flops miss 0.4 ns by about 40 ps at the kit's slow Liberty.
- Supply power rose from 212 uW to about 325 uW once the top netlist carried an estimated wire load on every net (0.2 fF/um) and the power bench wrote every word before its window, and to 335 uW with the routed sequencer's clock tree and buffers. Without them it is 323 uW.
