# PD setup at the slow Liberty

With PD constrained to the datasheet's 0.4 ns setup, the routed sequencer without its clock tree, port buffers and hold buffers still missed setup by 36 to 44 ps at the slow Liberty (1.08 V, 125 C), on PD through sg13g2_and3_1 to BIASON and through sg13g2_a21o_1 to CLAMP. One kit gate (about 0.2 ns), the flip-flop's setup time (0.19 ns) and PD's own driver (0.07 ns), each derated by 5%, add up to more than 0.4 ns, and the resizer found no move that helped.

Sharing the two-sample term as a wire, even with `keep`, did not stop synthesis from building the three-input gate again, and the area script of ABC added three cells. The published PD setup is now 0.45 ns, the smallest step of 0.05 ns at which both corners close (13 ps left at the slow corner). The other inputs keep their 0.4 ns, and the setup bench moves PD 0.45 ns and every other input 0.4 ns ahead of the edge.
