Core layout behind the reworked write buffer
============================================

After the write buffer's schematic was reworked (commit b0cce43), the drawn
core no longer matched it, so every bench that holds the core failed its
extraction check. signoff extract on the core configuration, with the layout
script of commit 3ee67ed, found 126 nfet_01v8 in the layout against 128 in
the schematic, 170 nfet_01v8_lvt against 167 and 123 pfet_01v8 against 127
(parallel devices as one), and 258 nets against 261.

Cause: the device table still held the first cut, which changed range at
the reference (MB0S, MSW, MTX and the gate pass and drop switches) and had
a 120 um pair, 8.06 um feedback capacitors and 107 um sense resistors.

Fix: the table follows the new schematic. The tail and the added tail leg
(MT, MTF) share two rows, the top sources and the added top legs (M3, M4,
M3F, M4F) share two rows with the bias sources, and the range switches MS3
and MS4 sit beside the range inverters in the order MS3, MS4, MS4, MS3. MS9 and
MS10 stand at either end of the sink segment and MST beside the bias
mirrors. The new pairs of nets (f1f and f2f, s1f and s2f) take mirrored
places in the track order. Every segment with more than one device now
spreads each device's finger pairs evenly over one half and mirrors them
into the other, because the two tail devices have unequal counts, and the
former order left ten pairs of MTF alone at one end.

At commit a7ec81c the core passes DRC, LVS and its own extraction (signoff
run of the core configuration), and its netlist holds 567 devices against
564 instances in the schematic. The extra three are the second pieces of
the two sense resistors, which LVS merges in series, and the input pair's
dummies, which keep their body on vss and stay in with their junctions.
