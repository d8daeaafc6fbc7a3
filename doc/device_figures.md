# Device figures and the sleep budget

The sizes in `cells/` start from these measured figures. They come from `make leakage`, which runs `benches/device_leakage.sp` and `benches/cell_leakage.sp` through `scripts/run_deck.py` with the kit's corner sections (run of 2026-12-25).

## Transistors

Each device is 10 um wide, and the figure is per um of width.

| Figure | sg13_lv_nmos | sg13_lv_pmos | Corner |
|---|---|---|---|
| Off current, L = 0.13 um | 13.4 nA/um | 12.1 nA/um | ff, 1.32 V, 125 C |
| Off current, L = 0.5 um | 84.5 nA/um | 1.23 nA/um | ff, 1.32 V, 125 C |
| On current, L = 0.13 um | 296 uA/um | 123 uA/um | ss, 1.08 V, -40 C |
| On current, L = 0.13 um | 264 uA/um | 113 uA/um | ss, 1.08 V, 125 C |
| On current, L = 0.13 um | 479 uA/um | 203 uA/um | tt, 1.2 V, 27 C |
| Off current, L = 0.13 um | 0.063 nA/um | 0.035 nA/um | tt, 1.2 V, 27 C |

Note that a longer channel leaks more on the nmos, because its halo implant gives a reverse short-channel effect, and ten times less on the pmos. Long channels are therefore used only on PMOS devices that must leak little (the header and the cell pull-ups), and leaky NMOS paths are kept at the minimum length or stacked.

## Kit cells

Supply current of one cell in its sleep state at ff, 1.32 V, 125 C.

| Cell | State | Leakage |
|---|---|---|
| sg13g2_dfrbp_1 | Q = 1 | 109 nA |
| sg13g2_dfrbpq_1 | Q = 0 | 101 nA |
| sg13g2_and2_2 | inputs 0 | 35 nA |
| sg13g2_and2_1 | inputs 0 | 18 nA |
| sg13g2_inv_1 | input 0 | 5 nA |
| sg13g2_nor2b_1 | A = 1, B_N = 0 | 9.3 nA |
| sg13g2_buf_1 | input 1 | 18 nA |
| sg13g2_tiehi | output high | 0.5 nA |

## Sleep budget at ff, 1.32 V, 125 C

The plan's lines were scaled from the slow Liberty. Split again from the figures above, with the sequencer measured on transistors in `benches/blocks/sequencer.sp`:

| Part | Estimate | Basis |
|---|---|---|
| Header, off | 0.21 uA | 200 um of pmos at L = 0.5 um, with VDDP collapsed |
| 256 cell pull-ups with the source raised | 0.15 uA | 0.15 um at L = 0.4 um, about 0.6 nA each |
| Off cell pull-downs | 0.05 uA | two footer diodes in series raise VSSA to about 0.53 V |
| Access devices into the floating write bitlines, read stacks | 0.15 uA | bitlines settle where their leakage balances |
| Sequencer, 7 flip-flops, logic and 2 clamp buffers | 0.74 uA | measured, less the clamp gates |
| 16 RD clamp gates (sg13g2_nor2b_1) | 0.15 uA | 16 times the cell above |
| Gate drivers, wordline and read-latch clamps | 0.05 uA | |
| Total | 1.50 uA | against the limit of 3.0 uA and the stretch of 1.5 uA |

The measured whole-macro figure and its split by device group (`make sleep-split CORNER=ff`) are in the datasheet's power section. A 0.15 um pmos leaks about three times more per um than a wide one at ff, so the pull-ups at L = 0.2 um drew 1.5 nA each. The seven flip-flops take about 0.6 uA, the largest line, and the kit has no flip-flop that leaks less.
