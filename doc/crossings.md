# Crossings

The sign-off corners pair each transistor corner with one supply, one temperature and the passives that go with it (ss with the worst wire capacitors, ff with the best). The specification's ranges also allow the crossings between them. Before the corners count as closed, each block's shortest bench is run once at each crossing, outside CI. A block that stops working there is mended, or its figure and cause are listed here.

## Conditions

| Name | Transistors | Supply | Temperature | Wire capacitors and resistors |
|---|---|---|---|---|
| ff-low-hot | ff | 1.08 V | 125 C | bcs (the ff corner's own) |
| ff-cold | ff | 1.32 V | -40 C | bcs (the ff corner's own) |
| ss-hot | ss | 1.08 V | 125 C | wcs (the ss corner's own) |
| ff-wire-worst | ff | 1.32 V | per bench, see below | wcs |
| ss-wire-best | ss | 1.08 V | per bench, see below | bcs |

The kit's `cap_wcs` and `cap_bcs` sections scale every `cparasitic` by 1.1 and 0.9. The wire crossings cross the resistor section in the same way, although no block uses a kit resistor.

At the two wire crossings each bench runs at its worse temperature. Both temperatures were run once to find it (see the comparison below). At ff, 1.32 V the holds and races are worst cold (latch, clock, sequencer) and the delays and leakage hot. At ss, 1.08 V the logic paths are slowest hot (header, latch setup, decoder, wordline driver, read latch) while the clock's delay line and the bit cell's read stack are slowest cold.

## Running

```
make -j2 crossings
```

This runs the eight benches in `benches/blocks/`, the read bench and the write bench at every condition, at the nominal sample, two at a time. Each run gets its own folder `build/crossings/CONDITION/BENCH/` with the deck, `run.log` and `figures.txt`, whose last line is the exit status of `scripts/run_deck.py`. A run passes when `run_deck.py` exits cleanly (no simulator error, no failed measure) and the bench counts no errors (`*_errors = 0`, `*_pass = 1`). The target lists the verdict of every run and fails if any run failed. A run is repeated only when its deck, a block netlist or the runner changes.

`run_deck.py` takes `--process`, `--cap` and `--res` to replace the corner's transistor, wire capacitor and resistor sections, for example:

```
python3 scripts/run_deck.py benches/blocks/latch.sp ff --vdd 1.32 --temp -40 --cap wcs --res wcs --dir build/crossings/ff-wire-worst/latch
```

A section that the kit's corner library does not define stops the run before ngspice starts.

## Results

Run of 2026-12-25 with `make -j2 crossings`, started at 11:39 UTC, schematic netlists with estimated wire loads. At ss-wire-best the header, latch, decoder, wordline driver and read latch rows come from the runs at 125 C made with `run_deck.py` and the same arguments that the target now uses.

The column, read and write figures are for the column and bit cell as committed, whose bit cell carries its own estimated wire loads (0.8 fF on each wordline and 0.6 fF on each bitline per cell), and for the read bench with two reads of row 3. At ff-wire-worst (read, write) and ss-wire-best (column, read, write) those runs were repeated with `run_deck.py` on copies of those netlists, so that every row uses the same loads. With the bit cell's own loads removed, the column bench senses in 0.111 ns instead of 0.195 ns at ff-cold. Rerun the column, read and write rows when the column's loads change.

### ff-low-hot (ff, 1.08 V, 125 C)

| Bench | Figures | Result |
|---|---|---|
| clock | clk_to_wlck_ns 0.0939, clk_to_le_ns 0.0571, clk_to_pchb_ns 0.115, clk_to_wl_ns 0.355, precharge_gap_ns 0.239, delayed_margin_ns 0.266, clock_pass 1 | pass |
| column | column_errors 0, sense_ns 0.307, vssa_peak_mv 2.05 | pass |
| decoder | ck_to_wl_ns 0.251, decode_errors 0 | pass |
| header | header_off_ua 0.365, turn_on_ns 4.69, inrush_sag_pct 1.24, vddp_droop_pct 4.50, header_pass 1 | pass |
| latch | setup_ns 0.265, address_setup_ns 0.290, hold_ns -0.109 | pass |
| read_latch | d_to_q_ns 0.218, q_to_rd_ns 0.157, clamped_mv 0.835, read_latch_errors 0 | pass |
| sequencer | sequencer_spice_errors 0, ready_ns 0.222, idd_ua 1.06 | pass |
| wordline_driver | wwl_rise_ns 0.155, wwl_fall_ns 0.148, rwl_rise_ns 0.138, rwl_fall_ns 0.131, clamped_mv 0.0185 | pass |
| read | rise_ns 1.01, fall_ns 0.594, rwl_ns 0.357, delayed_margin_ns 0.276, read_errors 0, access_ns 1.01 | pass |
| write | flip_rise_ns 0.0735, flip_fall_ns 0.0810, flip_ns 0.0810 | pass |

### ff-cold (ff, 1.32 V, -40 C)

| Bench | Figures | Result |
|---|---|---|
| clock | clk_to_wlck_ns 0.0617, clk_to_le_ns 0.0369, clk_to_pchb_ns 0.0761, clk_to_wl_ns 0.234, precharge_gap_ns 0.158, delayed_margin_ns 0.144, clock_pass 1 | pass |
| column | column_errors 0, sense_ns 0.195, vssa_peak_mv 2.52 | pass |
| decoder | ck_to_wl_ns 0.163, decode_errors 0 | pass |
| header | header_off_ua 8.9e-4, turn_on_ns 2.89, inrush_sag_pct 2.05, vddp_droop_pct 3.11, header_pass 1 | pass |
| latch | setup_ns 0.157, address_setup_ns 0.175, hold_ns -0.0675 | pass |
| read_latch | d_to_q_ns 0.139, q_to_rd_ns 0.103, clamped_mv 0.774, read_latch_errors 0 | pass |
| sequencer | sequencer_spice_errors 0, ready_ns 0.149, idd_ua 0.0163 | pass |
| wordline_driver | wwl_rise_ns 0.101, wwl_fall_ns 0.0957, rwl_rise_ns 0.0894, rwl_fall_ns 0.0852, clamped_mv 5.4e-5 | pass |
| read | rise_ns 0.650, fall_ns 0.391, rwl_ns 0.233, delayed_margin_ns 0.148, read_errors 0, access_ns 0.650 | pass |
| write | flip_rise_ns 0.0501, flip_fall_ns 0.0552, flip_ns 0.0552 | pass |

### ss-hot (ss, 1.08 V, 125 C)

| Bench | Figures | Result |
|---|---|---|
| clock | clk_to_wlck_ns 0.149, clk_to_le_ns 0.0898, clk_to_pchb_ns 0.190, clk_to_wl_ns 0.564, precharge_gap_ns 0.375, delayed_margin_ns 0.351, clock_pass 1 | pass |
| column | column_errors 0, sense_ns 0.576, vssa_peak_mv 1.46 | pass |
| decoder | ck_to_wl_ns 0.393, decode_errors 0 | pass |
| header | header_off_ua 0.0619, turn_on_ns 5.92, inrush_sag_pct 0.958, vddp_droop_pct 4.84, header_pass 1 | fail in the first run, stopped at its last time step; pass after the bench's fix (see below) |
| latch | setup_ns 0.383, address_setup_ns 0.433, hold_ns -0.161 | pass |
| read_latch | d_to_q_ns 0.353, q_to_rd_ns 0.272, clamped_mv 1.43, read_latch_errors 0 | pass |
| sequencer | sequencer_spice_errors 0, ready_ns 0.358, idd_ua 0.0349 | pass |
| wordline_driver | wwl_rise_ns 0.235, wwl_fall_ns 0.227, rwl_rise_ns 0.212, rwl_fall_ns 0.207, clamped_mv 6.8e-4 | pass |
| read | rise_ns 1.71, fall_ns 0.990, rwl_ns 0.558, delayed_margin_ns 0.373, read_errors 0, access_ns 1.71 | pass |
| write | flip_rise_ns 0.140, flip_fall_ns 0.151, flip_ns 0.151 | pass |

### ff-wire-worst (ff, 1.32 V, wcs)

| Bench | Temperature | Figures | Result |
|---|---|---|---|
| clock | -40 C | clk_to_wlck_ns 0.0637, clk_to_le_ns 0.0391, clk_to_pchb_ns 0.0813, clk_to_wl_ns 0.246, precharge_gap_ns 0.164, delayed_margin_ns 0.143, clock_pass 1 | pass |
| column | 125 C | column_errors 0, sense_ns 0.237, vssa_peak_mv 2.80 | pass |
| decoder | 125 C | ck_to_wl_ns 0.193, decode_errors 0 | pass |
| header | 125 C | header_off_ua 0.380, turn_on_ns 3.77, inrush_sag_pct 1.62, vddp_droop_pct 3.43, header_pass 1 | fail in the first run, stopped at its last time step; pass after the bench's fix (see below) |
| latch | -40 C | setup_ns 0.157, address_setup_ns 0.175, hold_ns -0.0612 | pass |
| read_latch | 125 C | d_to_q_ns 0.167, q_to_rd_ns 0.120, clamped_mv 0.838, read_latch_errors 0 | pass |
| sequencer | -40 C | sequencer_spice_errors 0, ready_ns 0.149, idd_ua 0.0163 | pass |
| wordline_driver | 125 C | wwl_rise_ns 0.119, wwl_fall_ns 0.116, rwl_rise_ns 0.106, rwl_fall_ns 0.103, clamped_mv 0.0177 | pass |
| read | 125 C | rise_ns 0.761, fall_ns 0.457, rwl_ns 0.268, delayed_margin_ns 0.226, read_errors 0, access_ns 0.761 | pass |
| write | 125 C | flip_rise_ns 0.0537, flip_fall_ns 0.0596, flip_ns 0.0596 | pass |

The sequencer bench loads its outputs with plain capacitors and no `cparasitic`, so its figures equal those of ff-cold.

### ss-wire-best (ss, 1.08 V, bcs)

| Bench | Temperature | Figures | Result |
|---|---|---|---|
| clock | -40 C | clk_to_wlck_ns 0.142, clk_to_le_ns 0.0823, clk_to_pchb_ns 0.173, clk_to_wl_ns 0.535, precharge_gap_ns 0.362, delayed_margin_ns 0.232, clock_pass 1 | pass |
| column | -40 C | column_errors 0, sense_ns 0.586, vssa_peak_mv 1.25 | pass |
| decoder | 125 C | ck_to_wl_ns 0.375, decode_errors 0 | pass |
| header | 125 C | header_off_ua 0.0617, turn_on_ns 5.84, inrush_sag_pct 0.945, vddp_droop_pct 4.92, header_pass 1 | fail in the first run, stopped at its last time step; pass after the bench's fix (see below) |
| latch | 125 C | setup_ns 0.389, address_setup_ns 0.439, hold_ns -0.173 | pass |
| read_latch | 125 C | d_to_q_ns 0.333, q_to_rd_ns 0.251, clamped_mv 0.718, read_latch_errors 0 | pass |
| sequencer | -40 C | sequencer_spice_errors 0, ready_ns 0.362, idd_ua 1.6e-3 | pass |
| wordline_driver | 125 C | wwl_rise_ns 0.225, wwl_fall_ns 0.217, rwl_rise_ns 0.202, rwl_fall_ns 0.197, clamped_mv 6.8e-4 | pass |
| read | -40 C | rise_ns 1.68, fall_ns 0.938, rwl_ns 0.535, delayed_margin_ns 0.244, read_errors 0, access_ns 1.68 | pass |
| write | -40 C | flip_rise_ns 0.142, flip_fall_ns 0.152, flip_ns 0.152 | pass |

Every block works and meets its bench's own targets at every crossing, so no cell was resized. The closest figures are the header's VDDP droop, 4.92% at ss-wire-best and 125 C against its target of 5%, and the clock's delayed margin, 0.143 ns at ff-wire-worst. The droop grows at the best wire capacitors because the 2 pF of periphery wiring on VDDP also holds charge for the clock edges. The latch hold stays negative everywhere (worst -0.061 ns at ff-wire-worst), and the read access is at most 1.71 ns (ss-hot) against the specification's 4.0 ns.

### Temperature at the wire crossings

Each bench was run once at the temperature that was not picked, with the same sections. The figure in the second column decides the pick, and the worse value is the picked one.

| Bench | Figure | ff-wire-worst -40 C | ff-wire-worst 125 C | ss-wire-best -40 C | ss-wire-best 125 C |
|---|---|---|---|---|---|
| clock | delayed_margin_ns | 0.143 | 0.215 | 0.232 | 0.351 |
| column | sense_ns | 0.215 | 0.237 | 0.586 | 0.522 |
| decoder | ck_to_wl_ns | 0.172 | 0.193 | 0.368 | 0.375 |
| header | vddp_droop_pct | 3.07 | 3.43 | 4.37 | 4.92 |
| latch | hold_ns at ff, setup_ns at ss | -0.0612 | -0.0772 | 0.344 | 0.389 |
| read_latch | d_to_q_ns | 0.148 | 0.167 | 0.330 | 0.333 |
| sequencer | ready_ns | 0.149 | 0.162 | 0.362 | 0.358 |
| wordline_driver | wwl_rise_ns | 0.105 | 0.119 | 0.219 | 0.225 |
| read | access_ns | 0.692 | 0.761 | 1.68 | 1.60 |
| write | flip_ns | 0.0587 | 0.0596 | 0.152 | 0.140 |

Note that the read bench's delayed margin is smaller cold at ff-wire-worst (0.151 ns against 0.226 ns), although its access time is worse hot. The sequencer is kept cold at ff for the PD hold below, where its READY delay is 13 ps shorter than hot.

### Header bench stop

In the first run the header bench's transient stopped at its very last point (100 ns) with "Timestep too small" at `vbench#branch` and a time step of 2.5e-23 s, after every measure had been taken. It did so at tt as well, so it came from the bench and not from a crossing. A stop time that is a whole number of the bench's 20 ps steps left that tiny last step. Copies of the bench that stopped at 97.49, 98.01 and 100.01 ns ran cleanly at tt, ss-hot and ff-wire-worst, and one that stopped at 97.5 ns failed in the same way. The bench now stops at 98.01 ns and takes its droop up to 98 ns, which still holds eight clock-edge pulses, and it fails on its own if the run ends early. Rerun with `run_deck.py` on 2026-12-25 after the fix, the header bench passed at tt, ss-hot, ff-wire-worst (125 C) and ss-wire-best (125 C) with the figures in the tables above to three digits.

## PD hold at the sequencer

PD goes straight to the D input of a kit flip-flop (`sg13g2_dfrbpq_1`) in the sequencer, and to three more flip-flops through one gate each. The kit's Liberty gives the following setup and hold of D against the rising CLK, worst over both D edges and over the tables' slews of 0.0186 to 2.51 ns. The worst setup is at the slowest D edge with the fastest CLK edge, and the worst hold at the fastest D edge with the slowest CLK edge. Both come from D falling at every corner.

| Liberty corner | Setup (ns) | Hold (ns) | Hold at the fastest slews (ns) |
|---|---|---|---|
| fast_1p32V_m40C | 0.404 | 0.158 | -0.022 |
| fast_1p65V_m40C | 0.291 | 0.086 | -0.020 |
| slow_1p08V_125C | 0.833 | 0.312 | -0.049 |
| slow_1p35V_125C | 0.547 | 0.150 | -0.037 |
| typ_1p20V_25C | 0.604 | 0.212 | -0.034 |
| typ_1p50V_25C | 0.396 | 0.099 | -0.027 |

The sequencer bench changes PD at the clock source's edge and checks every output at 21 points. At ff, 1.32 V, -40 C it counts no errors, so PD is captured correctly there. With the bench's drivers (CLK from `sg13g2_buf_4`, PD from `sg13g2_buf_1`) PD crosses 50% at the flip-flop 7.5 ps before CLK does. Moving the bench's PD source earlier at the same condition, the old value is still captured with PD 57 ps ahead of CLK at the pins and the new one with PD 65 ps ahead (runs at 0, 25, 50, 58, 66, 75, 100 and 150 ps). The flip-flop's hold at the bench's fast clock edge is therefore about -60 ps, of the same sign as the Liberty's -22 ps at its fastest slews. The bench does not cover a slow CLK edge, for which the Liberty hold at fast and cold reaches 0.158 ns.

## Write bench step

The write bench runs 150 times in sign-off. Its maximum time step was raised from 5 ps to 20 ps after the comparison below, run at sf with `run_deck.py benches/write.sp sf --seed N` for seeds 0 to 3, two runs at once. CPU time is user and system time of the whole run, ngspice included.

| Seed | flip_rise_ns 5 ps / 20 ps | flip_fall_ns 5 ps / 20 ps | flip_ns 5 ps / 20 ps | Largest change | CPU time 5 ps / 20 ps (s) |
|---|---|---|---|---|---|
| 0 | 0.11583 / 0.11679 | 0.12458 / 0.12493 | 0.12458 / 0.12493 | +0.83% | 7.60 / 2.83 |
| 1 | 0.11851 / 0.11937 | 0.12315 / 0.12353 | 0.12315 / 0.12353 | +0.73% | 7.36 / 3.04 |
| 2 | 0.12131 / 0.12212 | 0.11974 / 0.12028 | 0.12131 / 0.12212 | +0.67% | 7.69 / 2.80 |
| 3 | 0.12454 / 0.12549 | 0.12382 / 0.12437 | 0.12454 / 0.12549 | +0.77% | 6.96 / 2.70 |

No figure moved by more than 0.83%, and the raw wordline and flip times by less than 0.02%. The 20 ps step reads every flip slightly later, so the row stays on the safe side. A run takes 2.84 s of CPU time on average instead of 7.40 s, 2.6 times faster, which saves about 11 CPU-minutes per sign-off run.

## Not run

No crossing was run with mismatch samples, and none with the extracted column slice: the column, read and write rows above are for the schematic column with its estimated wire loads, which the drawn slice has since replaced. The retention, wake, sleep, power and whole-macro benches were not run at the crossings.

## Retention bench step

The retention bench runs 150 times in sign-off. Its array settles for 100 ms with a bounded step, and the two halves are then swept by one slow ramp whose points the same bound sets. The bound was raised from 250 us (160 sweep points) to 500 us (100 points) after the comparison below, which reran two samples of the sign-off run of 2026-12-25 by hand with the larger bound: the worst sample of that run and one at ss.

| Sample | snm_mv at 250 us | snm_mv at 500 us | VSSA at 100 ms and 10 ms (mV) | CPU time at 500 us |
|---|---|---|---|---|
| sf, sample 28 | 281.92 | 280.62 | 340.47 and 340.46 | 14.1 s |
| ss, sample 3 | 351.59 | 349.83 | 295.68 and 295.63 | 14.2 s |

The coarser sweep reads each margin up to 1.8 mV (0.5%) lower, so the row stays on the safe side, and VSSA is unchanged. A sample takes about a third less CPU time than the 21 s it took with the smaller bound.
