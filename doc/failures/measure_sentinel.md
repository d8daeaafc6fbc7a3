# Read-back sample refused below ground

The first run of the new wake and setup benches at ss stopped with "entry_read sample of rd1 missing" after the whole transient had run. Each sample of RD starts at a sentinel and is refused if the measure left it there, but the test was "below 0", and an output driven to 0 sits a few microvolts below ground. The sentinel is now -100, which no node reaches, and the test compares with it exactly. `tests/test_make_benches.py` holds a read-back with the low level at -10 mV.
