Own extraction of the core
==========================

Magic's ext2spice writes one MOSFET for every drawn finger, which gave 1020
devices for the core (signoff extract at commit 3e6d233) against 561 in the
schematic. The layout build therefore writes its own netlist with Magic's
merge option. Two faults came up on the way (runs of make layout before
commit 46a6a0e).

Extracted by cell, the layout put the body of every switch in the isolated
p-well on the substrate node of its generated cell (a net named after the
cell and VSUBS) instead of vcm. The netlist is now taken from a flattened
copy of the core, as signoff does.

A merged device kept the junction areas of one finger, or of a whole node,
so ngspice counted them up to m times. The tail node, for example, carried
57 um2 on the input pair dummy with m = 2. Each merged device now takes the
summed areas and perimeters of its own fingers from an unmerged pass,
divided by its count, and the total junction area matches signoff's netlist
(2288.5 um2 of drain and source area in both).
