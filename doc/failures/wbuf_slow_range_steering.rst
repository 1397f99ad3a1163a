Slow-range steering and loop gain
=================================

With every bias leg scaled by the same factor in the slow range, the input pair steered 37 %
(tt) to 44 % (ff_cold) of its tail at the end of the 1 V span and the slow loop gain was 11.7
and 11.2 there, while a larger factor took the slow supply current over 40 % of the fast one.
The first cut then took part of the branch current into a slow-only tail leg (MTX) and
recentred the cmfb with two slow-only bleeds (MBL1, MBL2), which brought the steering to 35 %
and the return ratio to 13.7, but left the slow branch at 1.4 times the full-scale sink at
ff_cold and the write gain at -0.875 (write_stb and write_dc on the schematic of commit
0c32447, see wbuf_gain_feedthrough.rst).

The slow range is now its own set of legs at fixed bias: a tail of 0.72 mA, a branch of
0.14 mA a side and 4 cmfb sink units, with MTX and the bleeds removed. The fast range adds
1.05 mA of tail, 1.05 mA of top current and 0.51 mA of branch sink a side. In write_stb the
worst steering is 19 % slow and 9 % fast (ff_cold), the slow branch is at least 2.35 times the
full-scale sink in write_dc (ff_cold), and the slow supply current is at most 39.2 % of the
fast one in write_ac (ff_cold), all on the schematic in the signoff sim of commit b0cce43.
