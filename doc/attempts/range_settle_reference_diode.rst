Range settling, attempt 1: range change at the reference diode
==============================================================

The first cut changed range by adding MB0S to the reference diode of the write
buffer, so every bias node moved when fast changed. vbp, 1.8 pF behind a 7 uA
diode in the slow range, settled with a time constant of 10 to 20 ns.

range_settle on the schematic of commit 0c32447, 4 mismatch samples at each
corner: the first cell, written 15 ns after the change, differed from the last
by up to 2.46 mV, and the cells stayed outside 0.05 mV for 63 to 95 ns.
