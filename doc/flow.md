# Sequencer place and route

The power-down sequencer (`rtl/blerf8_sequencer.sv`) is taken through the stock OpenROAD flow for ihp-sg13g2 by `scripts/flow_sequencer.sh`. The flow reads the SystemVerilog through its own slang front end, keeps the 16 RD clamp gates (sg13g2_and2_2) as instantiated, places and routes the block, and repairs it at the kit's slow and fast Liberty corners. The script then times the routed design at each corner on its own and prints three figures, which the sign-off bench `flow` judges.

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

Each slack comes from an OpenROAD session of its own (`flow/report_slack.tcl`) that reads `6_final.odb` with one corner's Liberty from the kit, the committed SDC with its 5% derates and the flow's extracted `6_final.spef`, with the clock propagated. The session also fails if any clamp gate is no longer an sg13g2_and2_2 between RDL[i] and RD[i]. The violation count is the router's metric `detailedroute__route__drc_errors` in `5_2_route.json`, and the script fails if the router's DRC report does not agree with it (empty exactly when the count is 0). `scripts/flow_figures.py` parses both, and `tests/test_flow_figures.py` tests it on typed report excerpts in `tests/cases/`.

## Constraints

`flow/constraint.sdc` times the block as the benches drive it. CLK and every input are driven by the benches' kit buffers, and the inputs change at the clock source's edge.

| Port | Constraint | Reason |
|---|---|---|
| CLK | 100 MHz, driven by sg13g2_buf_4 | The macro's clock |
| PD | Input delay 0, driven by sg13g2_buf_1 | PD changes at the clock edge, through its driver, as in the benches |
| RDL[15:0] | Input delay 0 to 3.0 ns, driven by sg13g2_buf_1 | The read latches' outputs change after the edge, and are given until 3.0 ns |
| RD[15:0] | Output delay 0 to 6.0 ns, load 25 fF | RD must be valid by the specification's 4.0 ns read access |
| READY, CLAMP, WLE, WLOFF, HOFF, BIASON | Output delay 0 to 2.0 ns | The macro's blocks need them 2 ns before the next rising edge |
| Loads | CLAMP 60 fF, WLOFF 80 fF, WLE, HOFF and BIASON 35 fF, READY 25 fF | The macro netlist's wire estimates plus the gates on each net |

Cell and net delays are derated by 5% early and late.

## Settings

The flow settings are in `flow/config.mk`, with three hooks beside it. The values that differ from the platform's defaults are these.

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | `slang` | The flow reads the SystemVerilog directly |
| `CORNERS`, `SLOW_LIB_FILES`, `FAST_LIB_FILES` | slow and fast, from the kit's `libs.ref` | The flow repairs only the corners it is given, and the kit's Liberty is newer than the platform's copy |
| `CORE_UTILIZATION` | 15 | The platform's power grid places its first TopMetal1 strap 13.6 um in and needs a core about 55 um wide, so a denser core stops the flow (PDN-0185) |
| `PRE_FLOORPLAN_TCL` | `keep_clamps.tcl` | Splits the clamp net into two buffered halves of eight (the Liberty's fanout limit), connects their supplies, and marks the clamp gates, the two buffers and the RDL and RD nets dont-touch |
| `MAKE_TRACKS` | `make_tracks.tcl` | Tracks at 0.48 um across and 0.42 um up on Metal1 to Metal5, on the cells' grid |
| `FASTROUTE_TCL` | `fastroute.tcl` | Takes 30% off each layer's capacity |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | Liberty's fanout limit of 8 applies to the clock tree too |
| `CTS_ARGS` | the above with `-dont_use_dummy_load` | A dummy load is an inverter whose output floats, which the SPICE netlist writer refuses |
| `HOLD_SLACK_MARGIN` | 0.05 ns | The flow repairs both corners in one session, while the figures come from one corner at a time |
| `DONT_USE_CELLS` | adds sg13g2_dlygate4sd1_1, 2_1 and 3_1 | A delay cell adds about 0.5 ns to PD at the slow corner, far more than hold needs |
| `FILL_CELLS`, `PRE_DETAIL_ROUTE_TCL` | sg13g2_fill_1 and sg13g2_fill_2, placed by `place_fillers.tcl` before detailed routing | No decap cells, and the router sees the fillers |

Note that the flow buffers PD and the six control outputs at the ports, as it does by default. It leaves RDL and RD alone because their nets are dont-touch. The read latches' outputs float while the macro sleeps, so each RDL must reach its clamp gate and nothing else.

## Result

The run below was made with `make flow` on top of commit 455613c, with two cores.

| Result | Value |
|---|---|
| Worst slack at the slow corner | 0.1843 ns (hold, RDL[2] to RD[2]) |
| Worst slack at the fast corner | 0.0771 ns (hold, RDL[2] to RD[2]) |
| Worst hold slack from PD | 0.19 ns at the slow corner and 0.08 ns at the fast one (PD to BIASON) |
| Worst setup slack | 0.7351 ns at the slow corner (RDL to RD) |
| Detailed-route violations | 0 |
| Cells in the routed netlist | 53, without fillers |
| Die | 98.3 um by 98.3 um, 749 um2 of cells, 20% of the core |
| Flow run time | 46.3 s of wall time, 52.7 s of CPU time (user and system) |
| `signoff sim signoff/blerf8.toml flow` | 48.5 s of wall time, all three rows met |

The `make flow` run and the sign-off run gave the same figures.

## Routed netlist in the benches

The routed netlist (`6_final.v`) differs from the synthesised one (31 cells). The logic gates and the 16 clamp gates are the same cells. The flow adds the following.

| Added by the flow | Cells |
|---|---|
| Clock tree | 3 sg13g2_buf_2, and the clock inverter of the two falling-edge flip-flops is split into one for each |
| Hold repair on PD | 3 sg13g2_buf_1, two on every path from PD and one more ahead of the PD flip-flop and the READY gate |
| Port buffers | 7 sg13g2_buf_1, on PD and the six control outputs |
| Clamp net split | 2 sg13g2_buf_2, each driving eight clamp gates |
| Tie cells | 7 sg13g2_tiehi, one for each flip-flop's reset, in place of one |

The clock tree puts the flip-flops' clock about 0.27 ns after the CLK pin at the slow corner. Because PD may change at the clock edge, the flow delays PD by the hold buffers to match.

The build therefore simulates the routed netlist. `make build` runs the flow into `build/flow` and `scripts/sequencer_spice.py` turns `6_final.v` into `build/blerf8_sequencer.spice`, which every whole-macro bench and the model bench instantiate. The writer drops no cells, because the flow leaves fillers out of `6_final.v` and uses no tap, antenna or decap cells here. The Icarus bench (`make sequencer-gate`) runs on `6_final.v` too. `scripts/make_benches.py` names each flip-flop by the port its output reaches through the port buffers, and finds its clock edge by counting the inverters between its clock pin and CLK, so the benches' awake state is set on the right latch of each flip-flop.

## PD setup at the pins

The datasheet asks for PD to be stable 0.4 ns before the rising edge. With PD's maximum input delay at 9.6 ns, OpenSTA on the routed design gives -0.11 ns of setup slack at the slow corner (PD to BIASON) and 0.19 ns at the fast one. The synthesised netlist, timed the same way without wires or clock tree, gives -0.03 ns and 0.23 ns. At 1.08 V and 125 C the routed sequencer needs PD about 0.51 ns ahead of the edge. The setup bench runs at the specification's ss corner, at -40 C, and has not been run on the routed netlist.
