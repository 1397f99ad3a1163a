Probes inside the line do not reach the extracted core
======================================================

With the drawn core in the line, the noise bench stopped at its operating point
with "singular matrix: check node xline.xcore.x0.bp" (signoff sim at tt on the core
of commit 8502796). signoff renames a probe of the form X.x0.bp to X.x0_bp, the
flattened name of the extracted netlist, only where X is a top-level instance of
the drawn cell. In the line the core is xline.xcore, inside a subcircuit that is
not a cell, so the deck's node was left as written, and the voltage-controlled
source that reads the cell plates made a new floating node.

The cell plates and the buffer's loop nodes are labelled in the drawing with their
flattened schematic names, and a deck that probes the core inside the line, or
builds a probe name at run time, writes those names (xline.xcore.x0_bp). Decks that
hold the core at the top level write the schematic names.
