Slow-range loop gain with low resistors at 85 C
===============================================

At the crossed corners that pair low resistors with 1.7 V and 85 C, write_dc gave a
slow-range loop gain of 10.4 (ss_hot_lowrc) and 10.6 (ff_hot_low) against the 12 of
the plan (make crossed on commit ebcb824, and the same figures on the schematic of
commit 25c0efb). The locked corners never put low resistors and heat together. The
loop gain follows gm R, the low resistor corner takes about 25 % off R, and the pair's
gm at its fixed bias current falls by about 18 % from -20 C to 85 C, so gm R fell
from at least 27.8 at the locked corners to 22.9.

Longer top sources and cascodes (output resistance) reached 10.88, and eight more
slow tail units with one sink unit less (current split) reached 10.97. Neither can
close the gap, since with R as it was even an ideal cascode and an infinite output
resistance give only 12.3 at ss_hot_lowrc.
Rin and Rf are now 5.4 kOhm (22.02 um by 1.41 um) with the capacitors unchanged.
write_dc gives at least 12.39 in the slow range and 24.66 in the fast range over the
four locked and six crossed corners, and the margins, peaking, bandwidths, slow
current and noise move by little (signoff sim on the schematic, section "Slow-range
loop gain" of the crossed corners document). The drawn core has the longer
resistors in the same row as before, with the same area, and signoff/core.toml
passes DRC and LVS with them.

The schematic change was first merged without the layout, and
signoff/core.toml then failed LVS and extraction on the four resistors (18.35
against 22.02 um) until layout/bonsam_core.tcl drew them at 22.02 um in the
same commit series; no CI run saw the mismatch.
