# blerf8

blerf8 is a 16-word by 16-bit register file hard macro with one write port and one independent read port, for IHP SG13G2 on sg13_lv devices. It is built on the decoupled-read 8T bit cell, so a read never disturbs a stored bit. A power-down mode raises the array's source through a diode footer and cuts the periphery from the supply with a PMOS header, keeping every bit. The macro wakes from power-down to READY in two clock cycles, about 20.4 ns at 100 MHz.

Every block is a hand-written SPICE subcircuit simulated in ngspice on the kit's models. The column slice is drawn in Magic, and its extraction stands in for every column in the benches. The only logic, the power-down sequencer with its RD clamp gates, is SystemVerilog synthesised to sg13g2 standard cells and simulated on the kit's cell netlists.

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
 | 16 column slices (drawn)          |             +----v-+  |    | |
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

The figures come from @RUN@. "Extracted" means that the drawn column slice, extracted with its wiring capacitance, stands in for every column, with the rest of the macro as SPICE netlists with estimated wire loads. The datasheet (`doc/datasheet.md`) gives every figure by corner.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
@RESULTS_TABLE@

The column slice is 4.42 um by 51.70 um, @AREA@ from its LVS check, and is clean in DRC (`signoff/blerf8_column.toml`, `SIGNOFF PASS`).

![Column slice](doc/plots/column_layout.png)

## Commands

| Command | What it does |
|---|---|
| `make test` | What CI runs: builds everything (sequencer, top netlist, benches, the drawn slice), runs the unit tests, and `signoff run` on every configuration in `signoff/`. |
| `make layout` | Draws the column slice in Magic into `build/layout/`. |
| `make macro` | The whole-macro bench at typical on the schematic (`CORNER=ss` and so on for another corner). |
| `make blocks` | Each block's own bench at one corner, on the schematic. |
| `make crossings` | Each block's bench at the crossings of the specification's ranges, outside CI (`doc/crossings.md`). |
| `make leakage` | The device and kit-cell leakage figures that size the sleep budget. |

`.ci/run` installs what the build needs and calls `make test`.

The build uses the IHP SG13G2 kit under `$PDK_ROOT` (models, standard-cell SPICE and Verilog, Liberty, Magic's device generators), ngspice, Magic, netgen, KLayout, Yosys with its built-in `read_slang`, Icarus Verilog, Python 3 with NumPy and pytest, GNU time, and the `signoff` command. `scripts/plot_figures.py` and `scripts/plot_layout.py`, which draw the plots in `doc/plots/`, also need matplotlib and the klayout module, and are not part of CI.

## Sign-off

The project needs the `signoff` command, which judges every figure against the specification's limits at each corner and prints a verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason. `signoff/blerf8.toml` (the whole macro, kind models) includes the locked limits in `signoff/blerf8.limits.toml`, and `signoff/blerf8_column.toml` (the drawn slice, kind analog) includes `signoff/blerf8_column.limits.toml`.

Still open, in `signoff/pending`: the timed model and its agreement row, the sequencer's OpenROAD flow and its three rows, and the two planted circuit faults. The own script for the kit rules LU.b and wide-line spacing is not written: the project writes no check that the sign-off makes, and the sign-off's DRC check runs the kit's deck, which holds these rules.

## Run times

@TIMES@

Each bench run is one ngspice thread. These are the slowest runs of each bench in that sign-off run, wall time on a fully loaded machine, which set the benches' time-outs in `signoff/blerf8.toml` at twice or more.

| Bench | Rows | Runs | Slowest run |
|---|---|---|---|
@BENCH_TIMES@

## Documents

- `doc/datasheet.md`: ports, access rules, timing, power-down sequence, power and layout, with the figures by corner.
- `doc/design_review.rst`: the review findings and the tests that cover them.
- `doc/crossings.md`: each block's bench at the crossings of the specification's ranges, and the comparisons behind the benches' time steps.
- `doc/device_figures.md`: measured device and cell leakage, and the sleep budget split from it.
- `doc/failures/`: one short note for each design failure met, with its cause and fix.
