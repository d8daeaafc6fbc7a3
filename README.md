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

Every figure is from the schematic (SPICE netlists with estimated wire loads, no extracted layout yet) and from the sign-off run of 2026-12-25 (`signoff run signoff/blerf8.toml`, values in `build/signoff/blerf8/spec/values.csv`). Corners are tt 1.2 V 27 C, ss 1.08 V -40 C, ff 1.32 V 125 C, sf 1.08 V -40 C and fs 1.08 V 125 C. The full status of every row is in `signoff/pending` and in the verdict of the sign-off run.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| read_access (bench read) | at most 4.0 ns | 1.80 ns | ss, -40 C | met at every corner and both temperatures (stretch 3.0 ns met) |
| write_time (bench write, 30 samples) | at most 2.0 ns | 0.179 ns | ss | met at every corner |
| retention_snm (bench retention, 30 samples) | at least 60 mV | 280 mV | sf | met at tt, ff, sf, fs; at ss 28 of 30 samples find no asleep operating point (pending) |
| macro_typical (bench macro) | 512 bits | 512 bits | tt | met |
| macro (bench macro) | 512 bits | 512 bits | tt, ff, sf, fs | met at tt, ff, sf and fs; see the note on ss below |
| wake_up (bench wake) | at most 25 ns | 20.33 ns | fs | met at tt, ff, sf, fs; no asleep operating point at ss (pending) |
| wake_first_read (bench wake) | 16 bits | 16 bits | every corner run | met at tt, ff, sf, fs; ss pending as above |
| sleep_current (bench sleep) | at most 3.0 uA | 2.34 uA | ff | met at tt, ff, sf, fs (stretch 1.5 uA missed); ss pending as above |
| supply_power (bench power) | at most 400 uW | 212 uW | tt | met |
| sequencer_bench, sequencer_reset | 0 failures, 0 unknown outputs | 0 and 0 | RTL and gate level in Icarus | met |
| macro_addressing, own row (bench address) | 256 bits | 256 bits | tt | met |
| wake_entry_read, wake_ignored_write, own rows | 16 bits each | 16 and 16 | tt, ff, sf, fs | met; ss pending as above |
| model_read_agreement | at most 15% | not built | | pending |
| flow_slack_slow, flow_slack_fast, flow_violations | slack at least 0, no violations | not built | | pending |

In that sign-off run the macro bench stopped at ss in the first 1.45 ns of its power-up ramp (`doc/failures/macro_power_up_ramp.md`). The ramp is now 8 ns long with a breakpoint every 0.1 ns. A run of the macro bench at ss with a plain 8 ns ramp gave 512 of 512 bits (`scripts/run_deck.py`, 1649 s of CPU time), and the clean-clone CI run below gave 512 of 512 bits at every corner with the current ramp.

Wake-up is two clock cycles plus the READY flip-flop's delay, 20.2 to 20.3 ns at every corner run. From the settled sleep state VSSA returns below 20 mV within 0.33 ns of the bypass closing, VDDP comes within 5% of VDD within 5.9 ns of the header turning on, and VDD at the pins sags by at most 1.6%.

![Wake-up at tt](doc/plots/wake_tt.png)

![Hold butterfly at tt](doc/plots/butterfly_tt.png)

The wake-up plot is a run of the wake bench at tt with the waveforms written out, and the butterfly is one mismatch sample (seed 5) of the retention bench at tt, both made with `scripts/run_deck.py` and `scripts/plot_figures.py`.

## Commands

| Command | What it does |
|---|---|
| `make macro` | The main job: builds the netlists and runs the whole-macro bench at typical (`CORNER=ss` and so on for another corner). |
| `make test` | What CI runs: the unit tests, the sequencer bench, and `signoff run` on every configuration in `signoff/`. |
| `make blocks` | Each block's own bench at one corner. |
| `make leakage` | The device and kit-cell leakage figures that size the sleep budget. |

`.ci/run` installs what the build needs and calls `make test`.

The build uses the IHP SG13G2 kit under `$PDK_ROOT` (models, standard-cell SPICE and Verilog, Liberty), ngspice, Yosys with its built-in `read_slang`, Icarus Verilog, Python 3 with NumPy and pytest, and the `signoff` command. `scripts/plot_figures.py`, which draws the plots in `doc/plots/`, also needs matplotlib, and is not part of CI.

## Sign-off

The project needs the `signoff` command, which judges every figure against the specification's limits at each corner and prints a verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason. The configuration `signoff/blerf8.toml` includes the locked limits in `signoff/blerf8.limits.toml`.

## Bench run times

Each bench run is one ngspice thread. The whole-macro benches were timed with `scripts/run_deck.py` at the corner shown, on this project's 8-core build machine, before their sign-off runs. The timed 20-cycle run that sized the long benches is the power bench: 27 clock cycles (power-up, wake and 20 access cycles, 280 ns) took 505 s of CPU time at tt, or 1.8 s per simulated ns of the whole macro.

| Bench | Rows | Runs in sign-off | CPU time per run |
|---|---|---|---|
| read | read_access, read_access_stretch | 10 (5 corners, -40 and 125 C) | about 36 s (tt) |
| write | write_time | 150 (5 corners, 30 samples) | about 9 s (sf) |
| retention | retention_snm | 150 (5 corners, 30 samples) | 10 to 20 s, 40 to 80 s at ss |
| macro | macro_typical, macro | 5 | 1513 s (tt) |
| address | macro_addressing | 1 | 792 s (tt) |
| wake | wake_up, wake_first_read, wake_entry_read, wake_ignored_write | 5 | 180 s (tt) |
| sleep | sleep_current, sleep_current_stretch | 5 | 47 s (ff) |
| power | supply_power | 1 | 505 s (tt) |
| sequencer | sequencer_bench, sequencer_reset | 1 | under 5 s |

That sign-off run took 39 min 49 s of wall time and 243 min of CPU time on 8 cores, which is over the aim of 30 minutes. The five whole-macro runs, about 25 minutes each, set its length. The last `.ci/run` on a fresh clone with an empty HOME, on 2026-12-25, took 2519 s (42 min) and ended with SIGNOFF OPEN, everything that failed being in `signoff/pending`. In it the macro bench gave 512 of 512 bits at all five corners, the address bench 256 of 256 and the power bench 212 uW.

## Documents

- `doc/datasheet.md`: ports, timing, power-down sequence and the figures by corner.
- `doc/design_review.rst`: the review findings and the tests that cover them.
- `doc/device_figures.md`: measured device and cell leakage, and the sleep budget split from it.
- `doc/failures/`: one short note for each design failure met, with its cause and fix.
