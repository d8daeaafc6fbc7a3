# blerf8 datasheet

blerf8 is a 16-word by 16-bit register file with one write port and one read port, for IHP SG13G2 with sg13_lv devices. Its array is made of decoupled-read 8T cells: a read only turns on a two-transistor stack below the storage node, so it never disturbs the stored bit, and a write and a read of different words complete in the same cycle. A power-down mode keeps the data at a raised array source while the periphery is cut from the supply, and the macro wakes in two clock cycles.

Every figure below names its source: "schematic" for a transistor-level simulation of the SPICE netlists with estimated wire loads, and the corner and bench that made it. No figure comes from an extracted layout yet, and there is no timed model yet.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply VDD | 1.08 to 1.32 V |
| Temperature | -40 to 125 C |
| Clock CLK | 100 MHz, 50% duty |
| Devices | sg13_lv_nmos and sg13_lv_pmos only |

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

The input latches close from the first stage of the clock, so the hold time at the pins is negative at every corner, and the benches change every input at the clock source's edge. The read is valid on RD within the access time after the rising edge. RD can show the previous value until then, because the read latch opens while the sense output still shows the precharged bitline.

Read access, CLK pin to RD at 50%, the slower of RD rising and RD falling, from the read bench in the sign-off run of 2026-12-25 (schematic). The read bench reads each word with the other 15 cells of its column holding the opposite value, and checks RD again at the next rising edge.

| Corner | RD rising (ns) | RD falling (ns) | CLK to RWL at 90% (ns) |
|---|---|---|---|
| tt, 1.2 V, -40 C | 1.01 | 0.60 | 0.34 |
| tt, 1.2 V, 125 C | 1.05 | 0.63 | 0.36 |
| ss, 1.08 V, -40 C | 1.80 | 1.00 | 0.56 |
| ss, 1.08 V, 125 C | 1.71 | 0.99 | 0.56 |
| ff, 1.32 V, -40 C | 0.65 | 0.39 | 0.23 |
| ff, 1.32 V, 125 C | 0.71 | 0.43 | 0.26 |
| sf, 1.08 V, -40 C | 1.39 | 0.78 | 0.43 |
| sf, 1.08 V, 125 C | 1.32 | 0.76 | 0.43 |
| fs, 1.08 V, -40 C | 1.32 | 0.77 | 0.45 |
| fs, 1.08 V, 125 C | 1.30 | 0.77 | 0.46 |

The access time is at most 1.80 ns against the limit of 4.0 ns. The shortest CLK-to-RD delay is not reported yet. Until it is, treat RD as unknown from the rising edge to the access time.

Setup and hold at the pins, from the input latch bench (`benches/blocks/latch.sp`, schematic, bisection on the data offset over both data edges). The address setup includes the decoder's settling, so that the old row gets no pulse above 10% of VDD and the new row reaches 90%.

| Corner | Data setup (ns) | Address setup (ns) | Hold (ns) |
|---|---|---|---|
| tt, 1.2 V, 27 C | 0.23 | 0.26 | -0.10 |
| ss, 1.08 V, -40 C | 0.34 | 0.39 | -0.13 |
| ff, 1.32 V, -40 C | 0.16 | 0.18 | -0.07 |
| ff, 1.32 V, 125 C | 0.20 | 0.22 | -0.08 |
| sf, 1.08 V, -40 C | 0.30 | 0.33 | -0.10 |
| fs, 1.08 V, 125 C | 0.31 | 0.34 | -0.15 |

A whole-macro run with the inputs changing exactly one address setup time before the edge has not been made yet, so the address setup is a block-level figure.

Write: the stored node crosses its complement at most 0.18 ns after the write wordline reaches 50% (ss, worst of 30 mismatch samples, write bench in the sign-off run), against the limit of 2.0 ns. The wordline is high for the 5 ns high phase.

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

From the settled sleep state, wake bench in the sign-off run of 2026-12-25 (schematic). VSSA and VDDP are their levels when PD falls.

| Corner | VSSA asleep (mV) | VDDP asleep (mV) | PD to READY (ns) | VSSA below 20 mV after the bypass closes (ns) | VDDP within 5% after the header turns on (ns) | VDD sag (%) |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 240 | 22 | 20.26 | 0.23 | 3.97 | 1.38 |
| ff, 1.32 V, 125 C | 313 | 21 | 20.18 | 0.23 | 3.76 | 1.56 |
| sf, 1.08 V, -40 C | 303 | 129 | 20.32 | 0.31 | 4.44 | 1.17 |
| fs, 1.08 V, 125 C | 246 | 38 | 20.33 | 0.33 | 5.92 | 1.05 |

The first read after READY, a write issued at m+1 (ignored) and a read issued on the entry edge return all 16 bits correctly at each of these corners. At ss, 1.08 V, -40 C ngspice finds no operating point for the asleep macro, so that corner has no wake figure yet (`doc/failures/cold_operating_point.md`). The whole-macro bench does sleep and wake at ss.

The hold margin of the cells at the sleep rail, with the source bias applied, is at least 280 mV (sf, worst of 30 samples) against the limit of 60 mV. VSSA settles between 199 and 358 mV over the samples at tt, ff, sf and fs.

## Power

Supply power at tt, 1.2 V, 27 C with one read and one write of random data to different words in every 10 ns cycle is 212 uW (2.1 pJ per cycle), against the limit of 400 uW (power bench in the sign-off run of 2026-12-25, averaged over 20 whole cycles, schematic).

Sleep current of the whole macro with CLK stopped, from the settled sleep state (sleep bench in the same run, schematic):

| Corner | Supply current | VSSA (mV) | VDDP (mV) |
|---|---|---|---|
| tt, 1.2 V, 27 C | 0.011 uA | 240 | 23 |
| ff, 1.32 V, 125 C | 2.34 uA | 313 | 21 |
| sf, 1.08 V, -40 C | 0.002 uA | 303 | 131 |
| fs, 1.08 V, 125 C | 0.38 uA | 246 | 39 |

The limit is 3.0 uA at ff, 1.32 V, 125 C, and the stretch goal of 1.5 uA is not met. The sequencer and its clamp gates account for 1.26 uA of the figure at ff. The ss corner has no figure yet, for the reason given under wake-up.

## Differences from the plan

- The PMOS n-wells of the input latches, clock, decoders, wordline drivers and read latches are tied to the periphery rail rather than to VDD, because these blocks have no VDD pin. They therefore get no reverse body bias while asleep. The header, which is tied to VDD, still sets the periphery's sleep current.
- The sequencer and its 16 clamp gates draw 1.26 uA at ff, 1.32 V, 125 C, against 0.75 uA in the plan's budget. The budget is split again in `doc/device_figures.md`.
