Range settling, attempt 3: cmfb-unit sinks and a stiffer vbp reference
======================================================================

The extra sinks are cmfb units in the ratio of the two branch currents, and the
vbp reference carries 160 uA instead of 20 uA, so the kick of M3F and M4F on
vbp decays with a time constant of about 4 ns. This is the product.

range_settle, 4 mismatch samples at ss_hot and ss_cold: the first cell is up
to 0.061 mV off on the schematic (commit b0cce43), 0.096 mV on the extracted
core of commit 27a4a89, 0.350 mV on the drawn core of commit 00d1dc8 and
0.186 mV with the 5.4 kOhm feedback resistors on the extracted core (signoff
sim of commit 0a9ba35, and the CI run of commit 12210e5).
Every cell written 31 ns or more after the change is within 0.035 mV.

The first cell follows the cascode bias vbpc, which the folding node pulls by
up to 0.18 V while the legs switch, and no sizing of the legs removes that
pull. The sequence therefore samples no cell within 35 ns of a change of
range, and row range_settle_held holds the cells that the sequence uses.
