First DRC of the drawn array
============================

The first complete drawing of the storage array failed 13 rule groups in
KLayout's and Magic's decks (signoff run of an array-only configuration kept
in the build folder, before commit 5444fb4). LVS matched from the start.

The kit's generator draws the gate contact of a single-finger device with a
metal1 pad of 0.29 um by 0.23 um, under the 0.083 um2 minimum area, and it
failed wherever no line joined the pad. Every pad is now extended by 0.2 um
away from its device.

A via1 on the 0.23 um source and drain strips left metal1 short of the
one-direction enclosure (via.5a), and the kit's via procedure widens metal1
sideways into the next strip. The strips now take a via whose metal1 is
0.26 um wide and extends along the strip.

The pmos of W and RA sit in nwell islands inside the deep n-well. Magic wants
a metal-connected n-tap in every nwell (nwell.4) and an n-tap within 15 um of
every p-diffusion (LU.3), and the 20 um nmos of W needed a p-tap within
15 um of both ends (LU.2.1). Each island now holds an n-tap column taken down
to vdd on metal2, and the isolated well has a second vcm tap row at the top
of the lower strip.

Via stacks left lone metal3 pads under the 0.24 um2 minimum area, and the
vcm trunk ran 0.11 um from the wide metal4 of the dummy ring. The stacks now
carry a metal3 pad, and the trunk is 1.4 um further out.
