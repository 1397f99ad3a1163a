Noise bench on the schematic
============================

The noise bench stops with a singular matrix at xline.xcore.x0_bn and a failed
operating point in each analysis when it is run with ``--schematic`` (signoff sim at
tt and 85 C on commit 25c0efb, 98 CPU seconds, no figure). The deck probes the cell 0
plates by the flattened names of the extracted core (xline.xcore.x0_ap and the
others), and in the schematic these nets are xline.xcore.x0.ap and so on, so the
probes land on new floating nodes. The run fails rather than printing a figure.

The deck is unchanged, since its row judges the extracted core. The schematic
comparison of the write buffer resistors ran a copy of the deck with the
schematic's net names, outside the project.
