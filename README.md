# blerf8

blerf8 is a 16-word by 16-bit register file hard macro with one write port and one independent read port, for IHP SG13G2 on sg13_lv devices. It is built on the decoupled-read 8T bit cell, so a read never disturbs a stored bit. A power-down mode raises the array's source through a footer of two stacked diodes and cuts the periphery from the supply with a PMOS header, keeping every bit, and the macro then draws about 1.5 uA at 1.32 V, 125 C. It wakes from power-down to READY in two clock cycles, about 20.4 ns at 100 MHz.

Every block is a hand-written SPICE subcircuit simulated in ngspice on the kit's models. The column slice is drawn in Magic, and its extraction stands in for every column in the benches. The only logic, the power-down sequencer with its RD clamp gates, is SystemVerilog taken through the stock OpenROAD flow on sg13g2 standard cells, and its routed netlist is simulated on the kit's cell netlists. A timed SystemVerilog model (`model/blerf8.sv`) takes its delays, setup and hold and sleep current at each corner from block simulations, for chip simulations.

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

The figures come from the clean-clone sign-off run of 2026-12-26 at commit c17d53a (`.ci/run`, which calls `make test`). "Extracted" means that the drawn column slice, extracted with its wiring capacitance, stands in for every column, with the rest of the macro as SPICE netlists with estimated wire loads and the sequencer as its routed netlist. "Model" is the timed SystemVerilog model and the block simulations that give its figures. The datasheet (`doc/datasheet.md`) gives every figure by corner.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| read_access | at most 4.0 ns | 1.87 ns | ss, -40 C | extracted | met at every corner and both temperatures (stretch 3.0 ns met) |
| write_time (30 samples) | at most 2.0 ns | 0.20 ns | ss | extracted | met at every corner |
| retention_snm (30 samples) | at least 60 mV | 137 mV | sf | schematic cell halves at the extracted array's VSSA | met at every corner |
| macro_typical, macro | 512 bits | 512 bits | every corner | extracted | met at every corner |
| wake_up | at most 25 ns | 20.41 ns | ss | extracted | met at every corner |
| wake_first_read | 16 bits | 16 bits | every corner | extracted | met |
| sleep_current | at most 3.0 uA | 1.52 uA | ff | extracted | met at every corner (stretch 1.5 uA missed after four attempts, see below) |
| supply_power | at most 400 uW | 323 uW | tt | extracted | met |
| model_read_agreement | at most 15% | 1.26% | tt | model against extracted | met (1.8% at worst over the five corners in `make model-corners`) |
| sequencer_bench, sequencer_reset | 0 failures, 0 unknown outputs | 0 and 0 | RTL and routed netlist in Icarus | logic | met |
| flow_slack_slow, flow_slack_fast | slack at least 0 | 0.013 ns, 0.030 ns | slow and fast Liberty, PD at its 0.45 ns setup | routed sequencer | met |
| flow_violations | 0 | 0 | | routed sequencer | met |
| read_access on the slice alone (`blerf8_column`) | at most 4.0 ns | 1.87 ns | ss, -40 C | extracted | met |
| macro_addressing (own row) | 256 bits | 256 bits | tt | extracted | met |
| wake_entry_read, wake_ignored_write (own rows) | 16 bits each | 16 and 16 | every corner | extracted | met |
| wake_up_unpowered, wake_first_read_unpowered (own rows, from VDDP at 0 V) | at most 25 ns, 16 bits | 20.41 ns (ss), 16 bits | every corner | extracted | met at every corner |
| setup_function, setup_ready (own rows) | 96 bits, 2 samples | 96 and 2 | every corner | extracted | met |
| setup_function_hot, setup_ready_hot (own rows) | 96 bits, 2 samples | 96 and 2 | ss, 1.08 V, 125 C | extracted | met |
| Planted faults (two circuit, one layout, one logic) | each fails its check | 3 of 4 in that run; after the fix to the flow, each of the three macro faults moved its figure past its limit in a faults run stopped before its verdict | | | see the sign-off section and the datasheet |

The sleep current at ff, 1.32 V, 125 C came down from 2.73 uA to 1.52 uA through cuts in the sequencer, the cell pull-ups, the header and the footer, and misses the stretch figure of 1.5 uA by 0.02 uA. A fourth attempt reached 1.48 uA with a narrower header, which let a write that must be ignored through at fs, and was taken back. The seven kit flip-flops of the sequencer now draw 0.6 uA of it, and the header's width is held up by its droop target and by the wake. The split by device group, the attempts and this analysis are in the datasheet's power section (`doc/datasheet.md`) and in `doc/failures/sleep_stretch_attempts.md`.

The column slice is 4.42 um by 51.70 um, 228.51 um2 from its LVS check, and is clean in DRC (`signoff/blerf8_column.toml`, `SIGNOFF PASS`).

![Column slice](doc/plots/column_layout.png)

## Commands

| Command | What it does |
|---|---|
| `make test` | What CI runs: builds everything (the sequencer through the OpenROAD flow, top netlist, benches, the drawn slice), runs the unit tests and the model's Icarus tests, and `signoff run` on every configuration in `signoff/`. |
| `make layout` | Draws the column slice in Magic into `build/layout/`. |
| `make flow` | Takes the sequencer through the stock OpenROAD flow into `build/flow` and prints its slack and routing figures (`doc/flow.md`). |
| `make model-test` | The timed model's tests in Icarus, each with a known answer (`doc/model.md`). |
| `make model-random` | A 200000-cycle random run of the model against a reference array, outside CI (`MODEL_SEED=N`). |
| `make model-corners` | Runs the model bench at every corner and writes `model/blerf8_corners.svh`. |
| `make sleep-temperature` | The sleep bench at tt and ff from -40 C to 125 C, outside CI. |
| `make plots` | Draws the datasheet's plots from a sign-off run (`RUN=`, `BUTTERFLY=`) and the sleep sweep. |
| `make macro` | The whole-macro bench at typical on the schematic (`CORNER=ss` and so on for another corner). It takes about 30 minutes at tt and 40 to 55 minutes at ss on one core, prints its progress every 5% and ends with a line that says PASS or FAIL and names the run folder. |
| `make blocks` | Each block's own bench at one corner, on the schematic. |
| `make crossings` | Each block's bench at the crossings of the specification's ranges, outside CI (`doc/crossings.md`). |
| `make leakage` | The device and kit-cell leakage figures that size the sleep budget. |
| `make sleep-split` | The sleep bench with every block and group of sequencer cells on its own sensed supply branch, and the current of each group of array devices, on the schematic column, outside CI (`CORNER=ff` for the datasheet's split). |
| `make pin-capacitance` | Measures every pin's capacitance on the awake macro at tt, ss and ff, on the schematic with the routed sequencer, and prints the pin table, outside CI (about 22 to 24 minutes a corner, `make -j2` runs two at once). |

`.ci/run` installs what the build needs and calls `make test`. The targets other than `make test` run the schematics through `scripts/run_deck.py`, and the schematic bit cell carries no wire loads now that the drawn slice has taken its place, so their read and write figures are slightly optimistic. The sign-off simulates the extracted slice.

The build uses the IHP SG13G2 kit under `$PDK_ROOT` (models, standard-cell SPICE and Verilog, Liberty, Magic's device generators), the stock OpenROAD flow under `$FLOW_HOME` with OpenROAD and Yosys (its built-in `read_slang`), ngspice, Magic, netgen, KLayout, Icarus Verilog, Python 3 with NumPy and pytest, GNU time, and the `signoff` command. `scripts/plot_figures.py` and `scripts/plot_layout.py`, which draw the plots in `doc/plots/`, also need matplotlib and the klayout module, and are not part of CI.

## Sign-off

The project needs the `signoff` command, which judges every figure against the specification's limits at each corner and prints a verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason. `signoff/blerf8.toml` (the whole macro, kind models) includes the locked limits in `signoff/blerf8.limits.toml`, and `signoff/blerf8_column.toml` (the drawn slice, kind analog) includes `signoff/blerf8_column.limits.toml`.

In the clean-clone sign-off run of 2026-12-26 at commit c17d53a the configurations gave `SIGNOFF PASS` for the column, and `SIGNOFF FAIL` for the macro: its spec check passed 24 of 24 rows, and its faults check failed on the sequencer's fault, whose patched copy no longer routed. The flow's die is now fixed at the same size, which routes that copy and leaves the macro's routed netlist unchanged (see `doc/failures/flow_die_fault.md`). The one item left in `signoff/pending` is the project's own key `layout_rules`, which the sign-off does not judge: the own script for the kit rules LU.b and wide-line spacing on the drawn slice is not written, because the project writes no check that the sign-off makes, and the sign-off's DRC check runs the kit's deck, which holds these rules. The stretch rows read_access_stretch (met) and sleep_current_stretch (missed at ff by 0.02 uA) are printed and gate nothing, so neither stands in the pending list.

## Run times

In the clean-clone sign-off run of 2026-12-26 at commit c17d53a, on this project's 8-core machine, `signoff/blerf8_column.toml` took 1.8 min of wall time and 3.9 min of CPU time and `signoff/blerf8.toml` took 92.7 min of wall time and 593.7 min of CPU time, from the times that `make signoff` logs. The whole `.ci/run`, with the build and the unit tests, took 96 min and stopped at the failed faults check described above. For its first 35 minutes the machine also ran a few runs of its own outside CI (the sleep split, two wake runs and `make model-corners`, at most five ngspice threads), so these times are a little long.

That is over the aim of 30 minutes for CI, within CI's 120, and the CPU time grew from 402 minutes in the run of commit aa65512. About 45 CPU-minutes are the runs that the sleep work added, and most of the rest is the macro bench, whose five runs took 254 minutes against about 200 before, partly because of the extra load. The five runs of the macro bench, each 40 to 55 minutes, and the address and power runs at typical set its length. The runs that the sleep work added are short: the unpowered wake bench at five corners, the setup bench at ss, 125 C and the sleep bench at ff, -40 C. The header's fault now moves the sleep row, which reruns the sleep bench at each corner.

Each bench run is one ngspice thread. The table gives, for each bench in that run, its runs, their wall times added up, which bounds their CPU time from above since each run is one thread, and its slowest run. They are taken from the times at which each run's folder was written. Every time-out in `signoff/blerf8.toml` is at least twice the slowest run.

| Bench | Rows | Runs | Wall time added up (min) | Slowest run (min) |
|---|---|---|---|---|
| macro | macro_typical, macro | 5 | 254.1 | 55.5 (ss) |
| retention | retention_snm | 150 | 81.8 | 0.7 (fs sample 15) |
| wake | wake_up, wake_first_read, wake_entry_read, wake_ignored_write | 5 | 58.7 | 13.3 (ss) |
| setup | setup_function, setup_ready and their hot rows | 6 | 47.5 | 8.9 (ss) |
| sleep | sleep_current and its stretch and printed rows | 6 | 36.3 | 6.5 (sf) |
| power | supply_power | 1 | 27.9 | 27.9 (tt) |
| wake_unpowered | wake_up_unpowered, wake_first_read_unpowered | 5 | 26.2 | 6.1 (ss) |
| address | macro_addressing | 1 | 24.2 | 24.2 (tt) |
| write | write_time | 150 | 20.8 | 0.2 (ss sample 24) |
| read | read_access | 10 | 19.4 | 2.9 (tt, -40) |
| model | model_read_agreement | 1 | 7.5 | 7.5 (tt) |
| flow | flow_slack_slow, flow_slack_fast, flow_violations | 1 | 1.0 | 1.0 (tt) |
| sequencer | sequencer_bench, sequencer_reset | 1 | under 0.1 | under 0.1 |

The macro bench's time-out is now 115 minutes, the power bench's 60 and the address bench's 50, each at least twice its slowest run here. The macro runs took 55 minutes, against 40 in the run of commit aa65512, because for their first 35 minutes the machine also carried up to five threads of runs outside CI.

## Documents

- `doc/datasheet.md`: ports, access rules, timing, power-down sequence, power, the timed model, the sequencer's flow, the planted faults and layout, with the figures by corner.
- `doc/model.md`: how to compile the timed model, what it checks, and its random record.
- `doc/model_blocks.md`: the block simulations that give the model its setup, hold, READY, clamp and sleep figures.
- `doc/flow.md`: the sequencer's OpenROAD flow, its constraints and settings.
- `doc/design_review.rst`: the review findings and the tests that cover them.
- `doc/crossings.md`: each block's bench at the crossings of the specification's ranges, and the comparisons behind the benches' time steps.
- `doc/device_figures.md`: measured device and cell leakage, and the sleep budget split from it.
- `doc/failures/`: one short note for each design failure met, with its cause and fix.
