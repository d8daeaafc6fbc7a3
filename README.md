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

The figures come from the clean-clone sign-off run of 2026-12-26 at commit 69b19fd (`.ci/run`, which runs `make test`'s three parts). "Extracted" means that the drawn column slice, extracted with its wiring capacitance, stands in for every column, with the rest of the macro as SPICE netlists with estimated wire loads and the sequencer as its routed netlist. "Model" is the timed SystemVerilog model and the block simulations that give its figures. The datasheet (`doc/datasheet.md`) gives every figure by corner.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| read_access | at most 4.0 ns | 1.88 ns | ss, -40 C | extracted | met at every corner and both temperatures (stretch 3.0 ns met) |
| write_time (30 samples) | at most 2.0 ns | 0.20 ns | ss | extracted | met at every corner |
| retention_snm (30 samples) | at least 60 mV | 137 mV | sf | schematic cell halves at the extracted array's VSSA | met at every corner |
| macro_typical, macro | 512 bits | 512 bits | every corner | extracted | met at every corner |
| wake_up | at most 25 ns | 20.41 ns | ss | extracted | met at every corner |
| wake_first_read | 16 bits | 16 bits | every corner | extracted | met |
| sleep_current | at most 3.0 uA | 1.52 uA | ff | extracted | met at every corner (stretch 1.5 uA missed after four attempts, see below) |
| supply_power | at most 400 uW | 321 uW | tt | extracted | met |
| model_read_agreement | at most 15% | 3.39% | tt | model against extracted | met (3.0 to 3.4% over the five corners in `make model-corners`, with the model's RD window widened by 5% to enclose the read bench's) |
| sequencer_bench, sequencer_reset | 0 failures, 0 unknown outputs | 0 and 0 | RTL and routed netlist in Icarus | logic | met |
| flow_slack_slow, flow_slack_fast | slack at least 0 | 0.013 ns, 0.030 ns | slow and fast Liberty, PD at its 0.45 ns setup | routed sequencer | met |
| flow_violations | 0 | 0 | | routed sequencer | met |
| read_access on the slice alone (`blerf8_column`) | at most 4.0 ns | 1.87 ns | ss, -40 C | extracted | met |
| read_access_typical, sleep_current_hot (own rows, one run each, on which the planted faults are aimed) | at most 4.0 ns, at most 3.0 uA | 1.09 ns, 1.52 uA | tt, ff | extracted | met |
| macro_addressing (own row) | 256 bits | 256 bits | tt | extracted | met |
| wake_entry_read, wake_ignored_write (own rows) | 16 bits each | 16 and 16 | every corner | extracted | met |
| wake_up_unpowered, wake_first_read_unpowered (own rows, from VDDP at 0 V) | at most 25 ns, 16 bits | 20.41 ns (ss), 16 bits | every corner | extracted | met at every corner |
| setup_function, setup_ready (own rows) | 96 bits, 2 samples | 96 and 2 | every corner | extracted | met |
| setup_function_hot, setup_ready_hot (own rows) | 96 bits, 2 samples | 96 and 2 | ss, 1.08 V, 125 C | extracted | met |
| Planted faults (two circuit, one layout, one logic) | each fails its check | 4 of 4 | | | met |

The sleep current at ff, 1.32 V, 125 C came down from 2.73 uA (clean-clone run of commit aaac702) to 1.52 uA (clean-clone run of commit 69b19fd) through cuts in the sequencer, the cell pull-ups, the header and the footer, and misses the stretch figure of 1.5 uA by 0.02 uA. A fourth attempt reached 1.48 uA with a narrower header (`signoff sim` on the working tree, recorded in the datasheet), which let a write that must be ignored through at fs, and was taken back. The seven kit flip-flops of the sequencer draw 0.6 uA of it (`make sleep-split CORNER=ff` on the design of commit c17d53a, which is the design signed off here), and the header's width is held up by its droop target and by the wake. The split by device group, the attempts and this analysis are in the datasheet's power section (`doc/datasheet.md`) and in `doc/failures/sleep_stretch_attempts.md`.

The column slice is 4.42 um by 51.70 um, 228.51 um2 from its LVS check, and is clean in DRC (`signoff/blerf8_column.toml`, `SIGNOFF PASS` in the clean-clone run of commit 69b19fd).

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
| `make macro` | The whole-macro bench at typical on the schematic (`CORNER=ss` and so on for another corner). It takes about 20 minutes at tt and 22 minutes at ss on one core, prints its progress every 5% and ends with a line that says PASS or FAIL and names the run folder. |
| `make blocks` | Each block's own bench at one corner, on the schematic. |
| `make crossings` | Each block's bench at the crossings of the specification's ranges, outside CI (`doc/crossings.md`). |
| `make leakage` | The device and kit-cell leakage figures that size the sleep budget. |
| `make sleep-split` | The sleep bench with every block and group of sequencer cells on its own sensed supply branch, and the current of each group of array devices, on the schematic column, outside CI (`CORNER=ff` for the datasheet's split). |
| `make pin-capacitance` | Measures every pin's capacitance on the awake macro at tt, ss and ff, on the schematic with the routed sequencer, and prints the pin table, outside CI (about 22 to 24 minutes a corner, `make -j2` runs two at once). |

`.ci/run` installs what the build needs and runs the three parts of `make test` (`make build`, `make unit` and `make signoff`), timing each, prints the open items of `signoff/pending` before the sign-off (and stops if that file is missing), and then prints the time of every sign-off bench from its runs' logs (`scripts/run_times.py`). The targets other than `make test` run the schematics through `scripts/run_deck.py`, and the schematic bit cell carries no wire loads now that the drawn slice has taken its place, so their read and write figures are slightly optimistic. The sign-off simulates the extracted slice.

The build uses the IHP SG13G2 kit under `$PDK_ROOT` (models, standard-cell SPICE and Verilog, Liberty, Magic's device generators), the stock OpenROAD flow under `$FLOW_HOME` with OpenROAD and Yosys (its built-in `read_slang`), ngspice, Magic, netgen, KLayout, Icarus Verilog, Python 3 with NumPy and pytest, GNU time, and the `signoff` command. `scripts/plot_figures.py` and `scripts/plot_layout.py`, which draw the plots in `doc/plots/`, also need matplotlib and the klayout module, and are not part of CI.

## Sign-off

The project needs the `signoff` command, which judges every figure against the specification's limits at each corner and prints a verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason. `signoff/blerf8.toml` (the whole macro, kind models) includes the locked limits in `signoff/blerf8.limits.toml`, and `signoff/blerf8_column.toml` (the drawn slice, kind analog) includes `signoff/blerf8_column.limits.toml`.

In the clean-clone sign-off run of 2026-12-26 at commit 69b19fd both configurations gave `SIGNOFF PASS`: the column's with its read rows, DRC, LVS and layout fault, and the macro's with 26 of 26 spec items and 3 of 3 planted faults, each fault caught on a row that runs once (`doc/datasheet.md`, Planted faults). The one item left in `signoff/pending` is the project's own key `layout_rules`, which the sign-off does not judge: the own script for the kit rules LU.b and wide-line spacing on the drawn slice is not written, because the project writes no check that the sign-off makes, and the sign-off's DRC check runs the kit's deck, which holds these rules. The stretch rows read_access_stretch (met) and sleep_current_stretch (missed at ff by 0.02 uA) are printed and gate nothing, so neither stands in the pending list.

## Run times

The clean-clone run of `.ci/run` of 2026-12-26 at commit 69b19fd, on this project's 8-core machine with an empty HOME and nothing else running, took 37.9 minutes (2275 s) and about 263 CPU-minutes. The times below are from its own log: GNU time for `make build`, `make unit` and each `signoff run`, and `scripts/run_times.py` for the benches.

| Part | Wall time (min) | CPU time (min) |
|---|---|---|
| `make build` (flow, netlists, benches, layout) | 0.9 | 1.0 |
| `make unit` (model tests, pytest) | 0.3 | 0.4 |
| `signoff/blerf8_column.toml` | 0.9 | 1.8 |
| `signoff/blerf8.toml` | 35.9 | 259.6 |
| Whole `.ci/run` | 37.9 | 262.8 |

Each bench run is one ngspice thread, and `signoff run -j 8` gives every run a core of its own, so a run's time as ngspice reports it (its analysis time, measured on the wall clock) is its CPU time. Every deck prints that time, the model bench prints the CPU time of its simulations and the flow its own, and `scripts/run_times.py` adds them up by bench at the end of `.ci/run`:

| Bench | Rows | Runs | CPU time, all runs (min) | Slowest run (min) |
|---|---|---|---|---|
| macro | macro_typical, macro | 5 | 86.6 | 18.8 (ss) |
| wake | wake_up, wake_first_read, wake_entry_read, wake_ignored_write | 5 | 35.8 | 7.6 (sf) |
| retention | retention_snm | 150 | 31.0 | 0.3 (fs sample 3) |
| sleep | sleep_current and its own, stretch and printed rows | 6 | 17.4 | 3.5 (tt) |
| wake_unpowered | wake_up_unpowered, wake_first_read_unpowered | 5 | 17.1 | 3.9 (ss) |
| setup | setup_function, setup_ready and their hot rows | 6 | 16.2 | 3.0 (ss) |
| power | supply_power | 1 | 9.4 | 9.4 (tt) |
| address | macro_addressing | 1 | 7.9 | 7.9 (tt) |
| read | read_access, read_access_typical | 11 | 7.7 | 0.9 (ff, -40 C) |
| write | write_time | 150 | 6.9 | 0.1 |
| model | model_read_agreement | 1 | 2.4 | 2.4 (tt) |
| flow | flow_slack_slow, flow_slack_fast, flow_violations | 1 | 0.8 | 0.8 |
| sequencer | sequencer_bench, sequencer_reset | 1 | not timed (Icarus, which prints no CPU time) | |
| Planted faults | header on sleep_current_hot, read latch on read_access_typical, sequencer on sequencer_bench | 3 | 3.5 | 2.2 (header, ff) |

The benches add up to 242.7 CPU-minutes, and the rest of the sign-off's 259.6, about 17 minutes, is its own extraction, netlisting and copies of the project for the faults. The slowest run, the macro bench at ss, takes 18.8 minutes, and the wall time of 35.9 minutes is set by the order in which the sign-off starts the runs, the rows of the specification first. Every time-out in `signoff/blerf8.toml` is at least twice the slowest run of its bench: the macro bench's 115 minutes, the power bench's 60, the address bench's 50 and the default 30 for the rest.

The sign-off took 593.7 CPU-minutes and 92.7 minutes in the run of commit c17d53a. Two changes took it here, each compared figure by figure before and after in `doc/signoff_time.md`. Every bench except the two wake benches runs at the solver tolerance reltol 1e-3 instead of 1e-4, which about halves each run, and the read latch and header faults are aimed at rows that run once, which cut the faults check from 11.8 minutes in the run of commit aa65512 to 2.4. CI took 37.9 minutes on 8 cores in the run of 69b19fd, and 50.8 and 52.0 minutes in the two later runs below, over the specification's aim of 30 minutes and within CI's 120.

A machine with 2 cores gives CI's 120 minutes about 240 CPU-minutes. This run's 262.8 CPU-minutes are 23 over that, so on 2 cores `.ci/run` would take at least 131 minutes. The wake benches at 1e-4 (53 CPU-minutes), the macro bench (87) and the retention bench's 150 settles of 100 ms (31) are where the rest would have to come from.

Run times move between runs of one design. Two later clean-clone runs of `.ci/run` of 2026-12-26, on the same design and the same 8-core machine with an empty HOME and no other run of this project, took 36 and 39% more CPU time. Commit 16e5cdf changed documents only from 69b19fd, and commit 0a26239, the last run, also makes `.ci/run` print `signoff/pending`. Both gave `SIGNOFF PASS` on both configurations with every planted fault caught, and the last run's report gives the same fault figures as that of 69b19fd (99 ns, 3.44 uA, 12 failed checks). The figures are from each run's own log, GNU time and `scripts/run_times.py`:

| Part | 69b19fd | 16e5cdf | 0a26239 |
|---|---|---|---|
| Whole `.ci/run`, wall time (min) | 37.9 | 50.8 | 52.0 |
| Whole `.ci/run`, CPU time (min) | 262.8 | 356.7 | 365.3 |
| `signoff/blerf8.toml`, wall and CPU time (min) | 35.9, 259.6 | 48.5, 352.9 | 49.5, 361.1 |
| macro bench, all runs and slowest (CPU-min) | 86.6, 18.8 (ss) | 117.9, 26.0 (ss) | 119.0, 26.4 (ss) |
| wake | 35.8, 7.6 (sf) | 47.0, 9.7 (ss) | 48.0, 10.0 (tt) |
| retention | 31.0 | 39.3 | 40.8 |
| wake_unpowered | 17.1 | 25.3 | 25.6 |
| sleep | 17.4 | 23.8 | 23.5 |
| setup | 16.2 | 22.2 | 23.5 |
| power | 9.4 | 13.7 | 13.4 |
| address | 7.9 | 12.2 | 11.7 |
| read | 7.7 | 10.4 | 12.0 |
| write | 6.9 | 9.7 | 10.8 |
| model | 2.4 | 4.4 | 4.6 |
| planted faults | 3.5 | 5.1 | 5.4 |

Against 240 CPU-minutes the three runs are 23, 117 and 125 over. Every time-out is still at least twice the slowest run of its bench in the last run: macro 115 against 26.4 minutes, power 60 against 13.4, address 50 against 11.7, and the default 30 against at most 10.0.

## Documents

- `doc/datasheet.md`: ports, access rules, timing, power-down sequence, power, the timed model, the sequencer's flow, the planted faults and layout, with the figures by corner.
- `doc/model.md`: how to compile the timed model, what it checks, and its random record.
- `doc/model_blocks.md`: the block simulations that give the model its setup, hold, READY, clamp and sleep figures.
- `doc/flow.md`: the sequencer's OpenROAD flow, its constraints and settings.
- `doc/design_review.rst`: the review findings and the tests that cover them.
- `doc/signoff_time.md`: where the sign-off's time goes, and the before-and-after comparison behind each cut.
- `doc/crossings.md`: each block's bench at the crossings of the specification's ranges, and the comparisons behind the benches' time steps.
- `doc/device_figures.md`: measured device and cell leakage, and the sleep budget split from it.
- `doc/failures/`: one short note for each design failure met, with its cause and fix.
