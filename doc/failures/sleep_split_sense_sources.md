# Sleep split with sense sources ran past its time-out

The first version of `scripts/sleep_split.py` put every block, and every group of the sequencer's cells, on its own branch of the supply through a 0 V sense source. On the design with the nor2b clamp gates, the two footer diodes and a 170 um header it ran past run_deck's 30 minutes at ff, while the plain sleep bench finished in under 8 minutes, and a copy with sense sources only on the four blocks was as slow. On the earlier design the same deck had run in 6.4 minutes. The cause was not found.

The split now reads the drain current of every transistor that draws from VDD, and of the array's off devices, at the end of the plain sleep bench, with no source added. It runs in about 7 minutes at ff, and the devices on VDD add up to 1.461 uA against the bench's 1.522 uA, the rest being junction current.
