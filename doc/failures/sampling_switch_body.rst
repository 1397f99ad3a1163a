Sampling switch at vcm in ss_cold
=================================

The first cell had S as a 10 um nfet_01v8_lvt with its body on vss and W as a
10 um transmission gate. Driven from an ideal source, the cell alone reached
only 111 MHz at ss_cold and 163 MHz at ss_hot (write_ac probe of the cell,
schematic), before any write buffer was added.

Cause: at 0.9 V, 1.7 V and -20 C the body effect lifts the threshold of S so
far that it conducts about 16 kOhm um, and the transmission gate about
9.5 kOhm um, where the plan had assumed 300 Ohm for W and S together.

Fix: S, its dummy and RB sit in an isolated p-well whose body is tied to vcm,
which gives S 4.8 kOhm um (480 Ohm at 10 um), and W was widened to 20 um a
device. The cell alone then reached 290 MHz at ss_cold, 324 MHz at ss_hot and
848 MHz at tt. The isolated p-well needs a deep n-well in the layout of the
array.
