Sense resistors twice the core's height
=======================================

The cmfb sense resistors RC1 and RC2 are now 214 um long at 0.35 um. Drawn
straight beside the channel, as before, they raised the core from 122 um to
223 um, so the layout grew from 78,467 um2 (make layout at commit 3ee67ed)
to 140,917 um2, and almost half of it stood empty above the array (signoff
run of the core configuration at commit 06a7cd9).

Each sense resistor is now two straight 107 um pieces in series, joined on
metal1 at the top of the column, with both ends at the bottom next to the
output tracks. The pieces run outp, ocm, ocm, outn from the left, so the two
sides stay mirror images. The joints are local, so the buffer rows may rise
past the column, and the core is 634 um by 141.5 um (89,683 um2, signoff run
of the core configuration at commit a7ec81c). LVS merges the pieces back
into 214 um. The extracted netlist carries one more head resistance of the
kit's model for each resistor, about 0.4 % of 210 kOhm, and write_ac at tt
and ss_hot moved by less than 0.1 % against the straight drawing.
