First LVS of the drawn write buffer
===================================

The first drawing of the write buffer beside the array failed LVS in signoff
extract on a core configuration kept in the build folder (before commit
3e6d233). The layout held 176 nfet_01v8_lvt against 170 in the schematic,
with the tail node split and the gates of several input pair fingers open.
Magic's own extraction of the hierarchical layout joined every one of them.

Open fingers: the via centres of a row follow the finger pitch, and for the
0.475 um pitch of the input pair they fell between grid points. Rounding
both edges gave a via1 of 0.255 um, which is too small for a cut, so the
GDS that Magic writes had no cut there, and signoff extracts that GDS. The
via procedures now snap the centre to the 5 nm grid before adding the half
width.

Extra device: the input pair dummies had their gates on vss and both strips
on the tail, and LVS kept them as a device. A dummy now has gate, source and
drain on the common strip net, which LVS drops. The core has matched since
commit 3e6d233 (561 devices and 59 ports).
