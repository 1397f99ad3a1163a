Write bus balance with the buffer joined
========================================

With the buffer joined to the array (commit 46a6a0e), the extracted write
bus carried 330.0 fF on wbp and 336.0 fF on wbn, 1.8 % apart, where the array
alone had agreed within 0.14 %. The figures are the sums of the wiring
capacitors on each net in the layout build's netlist.

Cause: in the tracks below the sense resistors and the input row, outn ran
beside the vss track (38.3 fF to vss against 18.7 fF for outp), and only
outp stepped onto metal4 to reach the bus.

Fix: the tracks of every row follow one order in which the P and N nets have
mirrored neighbours, the trunks run vss, outn, outp, vdd from the array, and
both outputs reach the bus on metal4. At commit 88ac39b the pair carried
333.5 fF and 334.3 fF (0.25 %), and the output runs are 72.6 um and 73.0 um.
The sense resistors were then moved beside the channel, which shortened
their output tracks by about 120 um, and at commit 0010b99 the pair carries
321.0 fF and 321.5 fF (0.17 %). The array alone, extracted the same way,
carries 224.4 fF and 221.3 fF.
