Bias transients after a range change
====================================

The first cut changed range by adding MB0S to the reference diode, so every bias node
of the write buffer moved, and vbp (1.8 pF behind a 7 uA diode in the slow range)
settled with a time constant of 10 to 20 ns. In range_settle, which writes zero into
the 16 cells 15 ns to 255 ns after fast changes, the first cell differed from the last
by up to 2.46 mV, and the cells stayed outside 0.05 mV for 63 to 95 ns (4 mismatch
samples at each corner, schematic of commit 0c32447).

The reference and every mirror ratio now stay fixed, and the fast range adds the legs
MTF, M3F, M4F, M9F and M10F through switches at their drains. The DC levels of vbp,
vbpc, vbnc and ibw are then the same in both ranges, and vcmc differs by 3 mV. A leg
that opens still goes into triode, and the change of its channel charge kicks its
gate node. In the first version of this change the extra branch sinks were copies of
the tail unit on ibw, so MTF and M9F moved ibw by up to 30 mV and the output common
mode by up to 200 mV for about 20 ns, and the first cell was up to 0.37 mV off (ss_hot,
2 to 3 mismatch samples, runs outside the project that were not kept). The extra sinks
are now cmfb units in the ratio of the two branch currents, and the vbp reference
carries 160 uA instead of 20 uA, so the kick of M3F and M4F on vbp decays with a time
constant of about 4 ns.

range_settle now gives at most 0.061 mV for the first cell, 15 ns after the change,
and at most 0.017 mV for every cell from 31 ns on (4 mismatch samples at each corner,
schematic, signoff sim on commit b0cce43). The first cell still follows the cascode
bias vbpc, which the folding node pulls by up to 0.18 V while the legs switch, so no
cell may be sampled within 31 ns of a change of range.

On the extracted core of commit 27a4a89, range_settle gave at most 0.096 mV for the
first cell and 0.018 mV from 31 ns on. With the larger feedback and input capacitors
of commit 00d1dc8 it gives 0.350 mV and 0.034 mV (ss_hot sample 4), and at ss_cold
0.219 mV and 0.026 mV (signoff sim, 4 mismatch samples at each corner). Much of that
change is a new draw rather than the circuit. The draws follow the netlist, which the
extraction renumbers whenever the layout changes: with the four capacitors set back to
11 um in the netlist of commit 00d1dc8, ss_hot sample 4 still stores -1.58 mV in the
slow range, where the netlist of commit 27a4a89 stored +0.53 mV. Layouts are therefore
compared on one netlist with the changed devices edited in. Done that way, the
capacitors alone move the worst sample from 0.243 to 0.350 mV for the first cell and
from 0.027 to 0.034 mV from 31 ns on.

Row range_settle, which holds the first cell at 15 ns, is therefore kept as
unmet and out of reach, with three attempts as its records: the reference diode
switch (2.46 mV), fixed mirror ratios with tail-unit sinks (0.37 mV), and the
present cmfb-unit sinks with the 160 uA vbp reference (0.350 mV on the drawn
core). No sizing of these legs removes the pull of the folding node on vbpc
while the legs switch, so the sequence waits instead. Row range_settle_held
is the one that the sequence depends on, and it is met.
