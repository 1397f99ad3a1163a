Feedback capacitors too close to the input row tracks
=====================================================

The first drawing of the larger feedback and input capacitors, 14 um wide and
23 um tall so that the input row kept its width, failed DRC in the core
configuration (signoff run, a layout script that was not committed). KLayout
found 2 spacings of 'capm.2b_a' (met3 bottom plate to met3, at least 1.2 um) and
Magic 6 of 'capm.11' (MIM cap to unrelated metal3, at least 1.34 um), all at
the top of CIN1 and CF1.

Cause: the tracks of a row sit 0.7 um above its tallest segment, here the
feedback resistors (24.2 um). The gp track comes first in the track order, and
the metal3 pad of its via stack came within 1.2 um of the bottom plate of the
23 um capacitors.

Fix: the capacitors are 15.5 um by 21 um, the same area with the plate 1 um
further from the gp track. The core passes DRC, LVS, extraction and its spec rows
at commit 00d1dc8 (signoff run of the core configuration).
