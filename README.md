# blerf8

blerf8 is a 16-word by 16-bit register file hard macro with one write port and one independent read port, for IHP SG13G2 on sg13_lv devices. It is built on the decoupled-read 8T bit cell, so a read never disturbs a stored bit. A power-down mode raises the array's source through a diode footer and cuts the periphery from the supply with a PMOS header, keeping every bit. The macro wakes from power-down to READY in two clock cycles, about 20 ns at 100 MHz.

Every block is a hand-written SPICE subcircuit simulated in ngspice on the kit's models. The only logic, the power-down sequencer with its RD clamp gates, is SystemVerilog synthesised to sg13g2 standard cells and simulated on the kit's cell netlists.

## Block diagram

```
   CLK WA WD WE RA RE                                   CLK  PD
    |   |  |  |  |  |                                    |    |
 +--v---v--v--v--v--v-----------+                 +------v----v--------+
 | clock block, 27 input latches|                 | sequencer (VDD)    |--> READY
 +--+-----------+----------+----+                 | 16 RD clamp gates  |--> RD[15:0]
    |           |          |                      +--+----+----+----+--+
 write decoder read decoder write data               |    |    |    ^
 WWL drivers   RWL drivers    |           wordline_enable |  bias_on |
    |           |             |                 clamps  header_off| |
 +--v-----------v-------------v------+                  |    |    | |
 | 16 column slices                  |             +----v-+  |    | |
 |  16 8T cells each, precharge,     |--> 16 read ----------------+-+
 |  keeper, sense, write driver      |    latches  | header|     |
 +----------------+------------------+    (VDDP)   +--+----+     |
                  | VSSA                         VDD  | VDDP     |
             +----v----+                                         |
             | footer  |<----------------------------------------+
             +----+----+  diode NMOS with bypass switch
                  | VSS
```

The array and the sequencer run from VDD. The clock block, latches, decoders, drivers, write drivers and read latches run from VDDP behind the header. The array's cell sources sit on VSSA above the footer, while each cell's read stack returns to VSS.

## Results

RESULTS_TABLE

## Commands

| Command | What it does |
|---|---|
| `make macro` | The main job: builds the netlists and runs the whole-macro bench at typical (`CORNER=ss` and so on for another corner). |
| `make test` | What CI runs: the unit tests, the sequencer bench, and `signoff run` on every configuration in `signoff/`. |
| `make blocks` | Each block's own bench at one corner. |
| `make leakage` | The device and kit-cell leakage figures that size the sleep budget. |

`.ci/run` installs what the build needs and calls `make test`.

## Sign-off

The project needs the `signoff` command, which judges every figure against the specification's limits at each corner and prints a verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason. The configuration `signoff/blerf8.toml` includes the locked limits in `signoff/blerf8.limits.toml`.

BENCH_TIMES

## Documents

- `doc/datasheet.md`: ports, timing, power-down sequence and the figures by corner.
- `doc/design_review.rst`: the review findings and the tests that cover them.
- `doc/device_figures.md`: measured device and cell leakage, and the sleep budget split from it.
- `doc/failures/`: one short note for each design failure met, with its cause and fix.
