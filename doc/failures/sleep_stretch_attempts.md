# Sleep current above 1.5 uA after four attempts

The first split of the sleep current at ff, 1.32 V, 125 C put 1.68 uA of the macro's 2.73 uA in the routed sequencer and its clamp gates, 0.65 uA in the array and 0.39 uA in the header. Three rounds of cuts each missed the stretch figure of 1.5 uA, and the fourth met it but broke a wake row and was taken back.

The cell pull-ups at L = 0.4 um and a 200 um header took the macro to 2.41 uA. The minimum-width pull-ups had leaked 1.5 nA each, three times what the wide-device figure predicted, and the longer channel cut that to 0.6 nA.

The sequencer without a clock tree, port or hold buffers, with sg13g2_nor2b_1 clamp gates, then took it to 1.63 uA. Its seven flip-flops still draw 0.6 uA, and the kit has none that leaks less.

Two footer diodes in series raised VSSA at ff from 0.28 to 0.53 V and took the macro to 1.52 uA. The raised source cuts the off pull-downs' leakage threefold but hardly touches the pull-ups, which are off against a drain at VSSA either way.

The header at 170 um with 22 pF of decoupling met it, at 1.48 uA, but let the write at m+1 through at fs (see header_ignored_write.md), so the header is back at 200 um and the macro sleeps at 1.52 uA. The header's droop target of 5% at ss, 125 C also bounds its width (see header_narrow_droop.md).
