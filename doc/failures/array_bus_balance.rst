Read buses of the drawn array out of balance
============================================

The first drawing of the storage array (commit 5444fb4) passed DRC and LVS,
but its extracted read output bus was out of balance: rop carried 178.7 fF
and ron 167.0 fF, 6.8 % apart, where the core layout plan allows 2 %. The
write bus pair agreed within 0.1 %. The read input lines rip and rin carried
81 fF each, 59 fF of it to a vcm line drawn between them. The figures come
from signoff extract on an array-only configuration kept in the build
folder, as do those below.

Cause: the gate lines from the write and read drivers run up the middle of
each cell beside the two read output branches, and they were not placed in
mirror pairs. wrb ran 0.58 um from the rop branch of every cell and rdb
1.18 um from the ron branch (25.1 fF against 16.2 fF). In the lower strip the
lines of a pair also lay on either side of the plate bars, so verticals that
ended at the bars crossed one line of the pair and not the other.

Fix: the gate lines run in mirror pairs about the cell axis (wrb and rdb at
0.9 um, wrd and rdd at 0.3 um), each bus pair is placed so that every
vertical crossing one of its lines crosses the other as well (stubs are
carried past the pair where needed), the gates next to the read lines are
contacted at both ends, and vcm reaches the sampling switches from its tap
rail rather than along the read input bus. At commit 5dedc8b the pairs agree
within 0.14 % (wbp, wbn), 0.54 % (rop, ron) and 0.85 % (rip, rin), and rip
fell from 81 fF to 62 fF.
