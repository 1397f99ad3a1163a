PMOS cascodes in triode at ss_hot
=================================

When vbpc was lowered to give the switched top legs room for their drain switches,
the PMOS cascodes M5 and M6 went into triode at the top of the output swing at
ss_hot, and the slow-range gain fell 2.4 % at the ends of the 1 V span (write_dc at
ss_hot, schematic, a run outside the project that was not kept). At 1.7 V the
folding node has a narrow window. M3F needs its vdsat plus the drop across MS3 below
vdd, and M5 needs its vdsat above an output of 1.15 V, while the folding node sits
about 0.1 V lower in the slow range than in the fast one because M5 carries less
current there.

The top units are now 4 um by 0.25 um at 10 uA (vdsat 0.16 V), M5 and M6 have 48
units of 5 um by 0.25 um, MS3 and MS4 are 120 um wide (35 mV in the fast range), and
MBPC is 1 um by 0.22 um at 40 uA. At ss_hot the folding node sits at 1.37 V in the
fast range and 1.27 V in the slow one, and the largest gain change over the span is
0.33 % (slow, ff_cold) in write_dc (schematic, signoff sim on commit b0cce43).
