# Off-corner supply in runs outside sign-off

`scripts/run_deck.py` first put the corner's `.param vdd` ahead of the deck, whose own `.param vdd=1.2` default then won, because the last definition of a parameter stands. Every run through the script at ss, ff, sf and fs before this was found ran at 1.2 V with the corner's models and temperature. It showed up as `vbench_level = 1.2` in a wake run at sf.

The script now repeats the corner's vdd after the deck body, as the sign-off run does. The leakage figures in `doc/device_figures.md` and the sleep current at ff were measured again after the fix. Figures in the README and the datasheet come from the sign-off run, which was never affected.
