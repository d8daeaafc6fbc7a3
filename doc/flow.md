# Sequencer place and route

The power-down sequencer (`rtl/blerf8_sequencer.sv`) is taken through the stock OpenROAD flow for ihp-sg13g2 by `scripts/flow_sequencer.sh`. The flow reads the SystemVerilog through its own slang front end, keeps the 16 RD clamp gates (sg13g2_nor2b_1) as instantiated, places and routes the block, and repairs it at the kit's slow and fast Liberty corners. The script then times the routed design at each corner on its own and prints three figures, which the sign-off bench `flow` judges.

## Running

```
make flow
scripts/flow_sequencer.sh build/flow-mine
signoff sim signoff/blerf8.toml flow
```

`make flow` runs the script into `build/flow`. Given a folder, the script works there instead. It clears only the flow's own subfolders, so the sign-off's run folder keeps its log. The flow runs on two cores and takes under a minute.

The script needs the flow in `$FLOW_HOME` (default `/opt/orfs/flow`), the kit under `$PDK_ROOT`, and Yosys, OpenROAD, KLayout, Python 3 and GNU time. It stops with an error if any is missing, if the flow fails, or if a report it reads is missing or cannot be parsed.

| Output in the run folder | Contents |
|---|---|
| `flow.log` | The flow's own output |
| `flow_time.txt` | Wall, user and system time of the flow, in s |
| `results/ihp-sg13g2/blerf8_sequencer/base/` | `6_final.odb`, `6_final.v`, `6_final.spef`, `6_final.gds` and the stages before them |
| `timing_slow.rpt`, `timing_fast.rpt` | Worst paths and slacks of the routed design, one corner each |

The figures are printed last:

| Figure | Meaning | Sign-off row |
|---|---|---|
| `slow_slack_ns` | Worse of the setup and hold slack at the slow corner (1.08 V, 125 C), in ns | `flow_slack_slow`, at least 0 |
| `fast_slack_ns` | Worse of the setup and hold slack at the fast corner (1.32 V, -40 C), in ns | `flow_slack_fast`, at least 0 |
| `route_violations` | Violations left by the detailed router | `flow_violations`, at most 0 |

Each slack comes from an OpenROAD session of its own (`flow/report_slack.tcl`) that reads `6_final.odb` with one corner's Liberty from the kit, the committed SDC with its 5% derates and the flow's extracted `6_final.spef`, with the clock propagated. The session also fails if any clamp gate is no longer an sg13g2_nor2b_1 between RDL[i] and RD[i]. The violation count is the router's metric `detailedroute__route__drc_errors` in `5_2_route.json`, and the script fails if the router's DRC report does not agree with it (empty exactly when the count is 0). `scripts/flow_figures.py` parses both, and `tests/test_flow_figures.py` tests it on typed report excerpts in `tests/cases/`.

## Constraints

`flow/constraint.sdc` times the block as the benches drive it. CLK and every input are driven by the benches' kit buffers, and the inputs may change at the clock source's edge.

| Port | Constraint | Reason |
|---|---|---|
| CLK | 100 MHz, driven by sg13g2_buf_4 | The macro's clock |
| PD | Input delay 0 to 9.55 ns, driven by sg13g2_buf_1 | PD may change at the clock edge, through its driver, as in the benches, and is stable the datasheet's PD setup of 0.45 ns before the next one |
| RDL[15:0] | Input delay 0 to 3.0 ns, driven by sg13g2_buf_1 | The read latches' outputs change after the edge, and are given until 3.0 ns |
| RD[15:0] | Output delay 0 to 6.0 ns, load 25 fF | RD must be valid by the specification's 4.0 ns read access |
| READY, CLAMP, WLE, WLOFF, HOFF, BIASON | Output delay 0 to 2.0 ns | The macro's blocks need them 2 ns before the next rising edge |
| Loads | CLAMP 60 fF, WLOFF 80 fF, WLE, HOFF and BIASON 35 fF, READY 25 fF | The macro netlist's wire estimates plus the gates on each net |

Cell and net delays are derated by 5% early and late.

## Settings

The flow settings are in `flow/config.mk`, with five hooks beside it. The values that differ from the platform's defaults are these.

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | `slang` | The flow reads the SystemVerilog directly |
| `CORNERS`, `SLOW_LIB_FILES`, `FAST_LIB_FILES` | slow and fast, from the kit's `libs.ref` | The flow repairs only the corners it is given, and the kit's Liberty is newer than the platform's copy |
| `DIE_AREA`, `CORE_AREA` | 96.235 um square, core 17.5 um in | The platform's power grid places its first TopMetal1 strap 13.6 um in and needs a core about 55 um wide, so a denser core stops the flow (PDN-0185). This is the die that a utilization of 15% gave, fixed so that the planted sequencer fault, one gate smaller, still routes (`doc/failures/flow_die_fault.md`) |
| `PRE_FLOORPLAN_TCL` | `keep_clamps.tcl` | Splits the clamp net into two halves of eight (the Liberty's fanout limit) behind an sg13g2_buf_1 each, connects their supplies, and marks the clamp gates, the two buffers and the RDL and RD nets dont-touch |
| `MAKE_TRACKS` | `make_tracks.tcl` | Tracks at 0.48 um across and 0.42 um up on Metal1 to Metal5, on the cells' grid |
| `FASTROUTE_TCL` | `fastroute.tcl` | Takes 30% off each layer's capacity |
| `PRE_CTS_TCL`, `POST_CTS_TCL`, `SKIP_CTS_REPAIR_TIMING`, `SEQUENCER_SDC` | `skip_clock_tree.tcl`, `restore_clock.tcl`, 1, the SDC | CLK drives 6 pins (five flip-flops and the clock inverter), within the fanout limit of 8, so no clock tree is built. The first hook removes the clock before the tree builder runs, and the second reads the SDC again and runs the stage's setup and hold repair (`doc/failures/clock_tree_dont_touch.md`) |
| `DONT_BUFFER_PORTS` | 1 | Every pin's load and slew are within the Liberty's limits without a port buffer, and each buffer leaks while asleep |
| `SKIP_REPAIR_TIE_FANOUT` | 1 | One tie cell drives the seven flip-flops' resets, within the fanout limit |
| `HOLD_SLACK_MARGIN` | 0 | Without a clock tree the flow's two-corner session and the one-corner timing agree within a few ps, and a margin only puts a leaking buffer on PD |
| `DONT_USE_CELLS` | adds sg13g2_dlygate4sd1_1, 2_1 and 3_1 | A delay cell adds about 0.5 ns to PD at the slow corner, far more than hold needs |
| `FILL_CELLS`, `PRE_DETAIL_ROUTE_TCL` | sg13g2_fill_1 and sg13g2_fill_2, placed by `place_fillers.tcl` before detailed routing | No decap cells, and the router sees the fillers |

The flow adds no port buffer, and the RDL and RD nets are dont-touch. The read latches' outputs float while the macro sleeps, so each RDL must reach its clamp gate and nothing else.

## Result

The run below was made with `make build` on top of commit aaac702, with two cores.

| Result | Value |
|---|---|
| Worst slack at the slow corner | 0.0130 ns (setup, PD to BIASON) |
| Worst slack at the fast corner | 0.0296 ns (hold, PD to the first flip-flop) |
| Worst setup slack from PD | 0.013 ns to BIASON and 0.03 ns to CLAMP at the slow corner, with PD at 9.55 ns |
| Worst setup slack from RDL | 0.55 ns at the slow corner (RDL to RD) |
| Detailed-route violations | 0 |
| Cells in the routed netlist | 32, without fillers |
| Die | 96.2 um by 96.2 um, 562 um2 of cells, 16% of the core |
| Flow run time | 55.2 s of wall time, 64.5 s of CPU time (user and system) |
| `signoff sim signoff/blerf8.toml flow` | 56.9 s of wall time, 64.9 s of CPU time, all three rows met |

The `make build` run and the sign-off run gave the same figures.

## Routed netlist in the benches

The routed netlist (`6_final.v`) holds the synthesised one (30 cells) and the two clamp buffers.

| Cells | Function |
|---|---|
| 7 sg13g2_dfrbpq_1 | pd_1, pd_2, READY, CLAMP and BIASON on the rising edge, WLE and HOFF on the falling edge |
| 16 sg13g2_nor2b_1 | RD clamp gates, RD = RDL and not CLAMP |
| 2 sg13g2_buf_1 | Clamp net split, each driving eight clamp gates |
| sg13g2_nor2_1, sg13g2_a21o_1, sg13g2_and3_1, sg13g2_and2_1 | Next state of READY, CLAMP, BIASON and HOFF |
| 2 sg13g2_inv_1 | WLOFF, and the clock of the two falling-edge flip-flops |
| 1 sg13g2_tiehi | The seven resets |

The flip-flops take their clock from the CLK pin, 0.03 ns after it at the slow corner, and PD reaches them through one gate at most, so no hold buffer is needed.

The build simulates the routed netlist. `make build` runs the flow into `build/flow` and `scripts/sequencer_spice.py` turns `6_final.v` into `build/blerf8_sequencer.spice`, which every whole-macro bench and the model bench instantiate. The writer drops no cells, because the flow leaves fillers out of `6_final.v` and uses no tap, antenna or decap cells here. The Icarus bench (`make sequencer-gate`) runs on `6_final.v` too. `scripts/make_benches.py` names each flip-flop by the port its output reaches, through port buffers where a flow adds them, and finds its clock edge by counting the inverters between its clock pin and CLK, so the benches' awake state is set on the right latch of each flip-flop.

## PD setup at the pins

PD is timed at the datasheet's PD setup of 0.45 ns, which is 0.05 ns more than that of the other inputs. At 0.4 ns the routed sequencer missed by 36 to 44 ps at the slow corner (1.08 V, 125 C), through the one gate ahead of BIASON and of CLAMP (`doc/failures/pd_setup_slow_corner.md`). 0.45 ns is the smallest step of 0.05 ns that closes, with 13 ps left at the slow corner and 0.27 ns at the fast one. The setup bench moves PD 0.45 ns and every other input 0.4 ns ahead of the edge, at ss, 1.08 V, at -40 C and at 125 C. At 125 C it read 96 of 96 bits and both READY samples right.
