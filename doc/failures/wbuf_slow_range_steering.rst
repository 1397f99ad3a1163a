Slow-range steering and loop gain
=================================

With every bias leg scaled by the same factor in the slow range, the input pair steered 37 %
(tt) to 44 % (ff_cold) of its tail at the end of the 1 V span and the slow loop gain was 11.7
and 11.2 there, while a larger factor took the slow supply current over 40 % of the fast one.
The branch current of the folded cascode has spare margin in the slow range, while the tail has
none. A slow-only tail leg (MTX) now takes part of the branch current, and two slow-only bleeds
(MBL1, MBL2) recentre the cmfb for the smaller sinks. In write_stb (schematic) the worst slow steering is
now 35 % at ff_cold and the slow loop gain at least 13.7, with the slow supply current at 37.9 %
of the fast one in write_ac.
