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
- After VDD is up, PD must be high for at least 3 rising edges of CLK before READY is valid. CLK must keep running for 3 rising edges after PD rises before it stops, and must run for at least one rising edge before PD falls.

## Timing

The input latches close from the first stage of the clock, so the hold time at the pins is negative at every corner, and the benches change every input at the clock source's edge. The read is valid on RD within the access time after the rising edge. RD can show the previous value until then, because the read latch opens while the sense output still shows the precharged bitline.

TIMING_TABLE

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

WAKE_TABLE

## Power

POWER_TABLE

## Differences from the plan

- The PMOS n-wells of the input latches, clock, decoders, wordline drivers and read latches are tied to the periphery rail rather than to VDD, because these blocks have no VDD pin. They therefore get no reverse body bias while asleep. The header, which is tied to VDD, still sets the periphery's sleep current.
- The sequencer and its 16 clamp gates draw 1.26 uA at ff, 1.32 V, 125 C, against 0.75 uA in the plan's budget. The budget is split again in `doc/device_figures.md`.
