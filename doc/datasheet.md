# blerf8 datasheet

blerf8 is a 16-word by 16-bit register file with one write port and one read port, for IHP SG13G2 with sg13_lv devices. Its array is made of decoupled-read 8T cells: a read only turns on a two-transistor stack below the storage node, so it never disturbs the stored bit, and a write and a read of different words complete in the same cycle. A power-down mode keeps the data at a raised array source while the periphery is cut from the supply, and the macro wakes in two clock cycles.

Every figure below names the run that made it and its source. "Extracted" means a transistor-level simulation in which the drawn column slice, extracted with its wiring capacitance, stands in for every column, with the rest of the macro as SPICE netlists with estimated wire loads. "Schematic" means the SPICE netlists alone. There is no timed model yet. Unless a figure says otherwise, it comes from the clean-clone sign-off run of 2026-12-25 at commit 74ac561 (`.ci/run`, which calls `make test`).

## Operating conditions

| Parameter | Value |
|---|---|
| Supply VDD | 1.08 to 1.32 V |
| Temperature | -40 to 125 C |
| Clock CLK | 100 MHz, 50% duty |
| Devices | sg13_lv_nmos and sg13_lv_pmos only |

The corners below are tt (1.2 V, 27 C), ss (1.08 V, -40 C, worst wire capacitance), ff (1.32 V, 125 C, best wire capacitance), sf (1.08 V, -40 C) and fs (1.08 V, 125 C). The read figures are also given at the other end of the temperature range.

## Pins

| Pin | Direction | Description |
|---|---|---|
| CLK | input | Clock. Addresses, data and enables are captured at its rising edge. |
| WA[3:0], WD[15:0], WE | input | Write address, data and enable. |
| RA[3:0], RE | input | Read address and enable. |
| PD | input | Power-down request, synchronous to CLK. It is also the power-up reset. |
| RD[15:0] | output | Read data. It holds the last word read outside read cycles, and is 0 from the edge after PD is first seen high until READY rises. |
| READY | output | High while the macro accepts accesses. |
| VDD, VSS | supply | The array and the sequencer run from VDD. The periphery runs from an internal rail behind the header. |

Each input pin drives only transistor gates, so its load is a few femtofarads.

## Access rules

- An access is accepted at a rising edge of CLK only while READY is high. An access issued at the edge that first samples PD high (edge n) is still accepted and completes, and a read issued there is delivered on RD until edge n+1.
- Writes must not be issued from the edge after the one that first samples PD high until an edge that samples READY high. The macro ignores them, so the word keeps its old value, and a controller must not count on them.
- A write and a read of the same word in one cycle give an undefined RD. The write completes.
- RD is undefined from the rise of READY until the first read after wake, because the read latches lose their contents while the periphery is off.
- After VDD is up, PD must be high for at least 3 rising edges of CLK before READY is valid. CLK must keep running for 3 rising edges after PD rises before it stops, and must run for at least one rising edge before PD falls.

## Timing

Every input, PD included, must be stable 0.4 ns before the rising edge of CLK, with edges of about 0.1 ns at the pins. The setup bench writes and reads six words with WA, WD, WE, RA, RE and PD all changing exactly 0.4 ns before their capturing edges, and reads 96 of 96 bits right, with both READY samples, at every corner. Its sources change 0.4 ns before the clock source's edge, and CLK and the inputs pass through kit buffers (sg13g2_buf_4 and sg13g2_buf_1) with 100 ps edges at their inputs.

The input latches close from the first stage of the clock, so their hold time at the pins is negative at every corner, and every other bench changes the inputs at the clock source's edge. PD goes straight to a kit flip-flop (sg13g2_dfrbpq_1) in the sequencer, so its setup and hold are that cell's. The kit's Liberty gives these, worst over both data edges and over its slews of 0.019 to 2.5 ns:

| Liberty corner | PD setup (ns) | PD hold (ns) | PD hold at the fastest slews (ns) |
|---|---|---|---|
| fast, 1.32 V, -40 C | 0.404 | 0.158 | -0.022 |
| slow, 1.08 V, 125 C | 0.833 | 0.312 | -0.049 |
| typical, 1.2 V, 25 C | 0.604 | 0.212 | -0.034 |

The worst setup needs the slowest PD edge and the worst hold the slowest CLK edge. With edges of about 0.1 ns, as in the benches, PD may change at the edge and needs the 0.4 ns setup above. Where PD or CLK reaches the macro with slower edges, allow the Liberty's figures, 0.83 ns of setup and 0.32 ns of hold at worst. With the benches' drivers at ff, 1.32 V, -40 C the flip-flop still captured the old PD with PD 57 ps ahead of CLK (crossing runs, `doc/crossings.md`).

Read access is the time from CLK at 50% to RD valid at 50%, the slower of RD rising and RD falling. The output hold is the shortest time from CLK to RD leaving its old level (90% falling or 10% rising) over every read. RD can change twice in a read: the read latch opens while the sense output still shows the precharged bitline, so a read of a 1 after a 1 dips towards 0 for the time given as the dip. Treat RD as unknown from the output hold to the access time. The read bench reads each word with the other 15 cells of its column holding the opposite value, on the extracted slice with 14 further columns as loads on the read wordline, and checks RD again at the next rising edge.

| Corner | Access (ns) | RD rising (ns) | RD falling (ns) | Output hold (ns) | Dip (ns) | CLK to RWL at 90% (ns) |
|---|---|---|---|---|---|---|
| tt, 1.2 V, -40 C | 1.00 | 1.00 | 0.60 | 0.56 | 0.48 | 0.34 |
| tt, 1.2 V, 125 C | 1.03 | 1.03 | 0.63 | 0.58 | 0.50 | 0.37 |
| ss, 1.08 V, -40 C | 1.74 | 1.74 | 1.00 | 0.94 | 0.88 | 0.56 |
| ss, 1.08 V, 125 C | 1.67 | 1.67 | 0.99 | 0.93 | 0.82 | 0.56 |
| ff, 1.32 V, -40 C | 0.65 | 0.65 | 0.39 | 0.37 | 0.31 | 0.23 |
| ff, 1.32 V, 125 C | 0.71 | 0.71 | 0.43 | 0.40 | 0.35 | 0.26 |
| sf, 1.08 V, -40 C | 1.36 | 1.36 | 0.78 | 0.73 | 0.69 | 0.43 |
| sf, 1.08 V, 125 C | 1.30 | 1.30 | 0.76 | 0.71 | 0.64 | 0.44 |
| fs, 1.08 V, -40 C | 1.30 | 1.30 | 0.77 | 0.73 | 0.64 | 0.45 |
| fs, 1.08 V, 125 C | 1.28 | 1.28 | 0.77 | 0.72 | 0.63 | 0.46 |

The access time is at most 1.74 ns against the specification's limit of 4.0 ns (stretch 3.0 ns). On the drawn slice alone, with the read bench at ss, 1.08 V, the column's own sign-off gives 1.73 ns at -40 C and 1.66 ns at 125 C (extracted).

Write: the stored node crosses its complement at most 0.20 ns (ss) after the write wordline reaches 50%, worst of 30 mismatch samples at each corner (write bench, extracted), against the limit of 2.0 ns. The wordline is high for the 5 ns high phase.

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

The wake bench starts the macro awake with a checkerboard stored, writes a word, reads on the entry edge, lets the sequencer enter sleep and stops CLK for 100 ms, so that VSSA and VDDP settle. It then restarts CLK, lowers PD just after edge m-1, issues a write at m+1 (which must be ignored) and reads three different words in turn. VSSA and VDDP are given when PD falls and at a tenth of the sleep.

| Corner | VSSA asleep (mV) | VSSA at 10 ms (mV) | VDDP asleep (mV) | PD to READY (ns) | VSSA below 20 mV after the bypass closes (ns) | VDDP within 5% after the header turns on (ns) | VDD sag (%) |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 239 | 239 | 22 | 20.26 | 0.40 | 4.08 | 1.38 |
| ss, 1.08 V, -40 C | 296 | 295 | 247 | 20.41 | 0.63 | 5.07 | 1.03 |
| ff, 1.32 V, 125 C | 313 | 313 | 21 | 20.19 | 0.39 | 3.82 | 1.56 |
| sf, 1.08 V, -40 C | 299 | 299 | 131 | 20.31 | 0.53 | 4.62 | 1.17 |
| fs, 1.08 V, 125 C | 246 | 246 | 39 | 20.33 | 0.54 | 6.00 | 1.05 |

The first read after READY returns the word written before the sleep, the write issued at m+1 leaves its word unchanged, and the read issued on the entry edge is delivered, all 16 bits of each at every corner. VDDP collapses slowly at ss and sf, -40 C, where the periphery leaks least, and its level there is harmless.

The hold margin of the cells at the sleep rail, with the source bias applied, is at least 281 mV, at sf (worst of 30 mismatch samples at each corner, retention bench), against the limit of 60 mV. Each sample settles the extracted array for 100 ms with the bypass open and sweeps two schematic cell halves, each with its own mismatch draw, at that VSSA.

| Corner | Smallest margin (mV) | VSSA over the samples (mV) |
|---|---|---|
| tt, 1.2 V, 27 C | 391 | 197 to 280 |
| ss, 1.08 V, -40 C | 319 | 253 to 334 |
| ff, 1.32 V, 125 C | 346 | 269 to 358 |
| sf, 1.08 V, -40 C | 281 | 254 to 340 |
| fs, 1.08 V, 125 C | 300 | 209 to 284 |

## Power

Supply power at tt, 1.2 V, 27 C with one read and one write of random data to different words in every 10 ns cycle is 325 uW (3.2 pJ per cycle, 320 of 320 read bits correct) against the limit of 400 uW (power bench, averaged over 20 whole cycles after every word has been written, extracted).

Sleep current of the whole macro with CLK stopped, after 100 ms asleep (sleep bench, extracted):

| Corner | Supply current | VSSA (mV) | VDDP (mV) |
|---|---|---|---|
| tt, 1.2 V, 27 C | 0.0108 uA | 239 | 23 |
| ss, 1.08 V, -40 C | 0.000418 uA | 296 | 248 |
| ff, 1.32 V, 125 C | 2.34 uA | 313 | 22 |
| sf, 1.08 V, -40 C | 0.00201 uA | 299 | 132 |
| fs, 1.08 V, 125 C | 0.38 uA | 246 | 40 |

The limit is 3.0 uA at ff, 1.32 V, 125 C. The stretch goal of 1.5 uA is not met (2.34 uA). The sequencer and its clamp gates account for 1.26 uA of the figure at ff (`doc/device_figures.md`).

## Layout

![Column slice](plots/column_layout.png)

The column slice holds sixteen 8T cells in mirrored pairs of rows that share their VSSA rail and contact, the read precharge and keeper, the sense inverter and the write driver. It is drawn by `layout/blerf8_column.tcl` from the kit's device generators in Magic. It measures 4.42 um by 51.70 um, 228.51 um2 from the LVS check, about 10.7 um2 a bit with the row pitch of 2.42 um. It is clean in the kit's KLayout DRC and matches its schematic in netgen (the column's own sign-off in the same run, `SIGNOFF PASS`). Every n-well has a well tie to VDD and substrate ties on VSS lie in three rows, so every N+ area is within 20 um of one. The figure is made by `scripts/plot_layout.py` from that build, turned on its side.

## Differences from the plan

- The PMOS n-wells of the input latches, clock, decoders, wordline drivers and read latches are tied to the periphery rail rather than to VDD, because these blocks have no VDD pin. They therefore get no reverse body bias while asleep. The header, which is tied to VDD, still sets the periphery's sleep current.
- The sequencer and its 16 clamp gates draw 1.26 uA at ff, 1.32 V, 125 C, against 0.75 uA in the plan's budget. The budget is split again in `doc/device_figures.md`.
- Supply power rose from 212 uW to about 325 uW once the top netlist carried an estimated wire load on every net (0.2 fF/um) and the power bench wrote every word before its window.
