Readout outputs held at 0.1 V
=============================

The first operating point of the readout amplifier (tt, 1.8 V, 27 C, plain ngspice, schematic) put both outputs at 0.1 V and the folding nodes at 1.71 V.
The PMOS cascodes were pfet_01v8 devices biased by a diode of the same type, and at L = 1 um this device needs about 1.2 V of gate drive, so the cascode gate sat so high that the folding nodes were pinned within 0.1 V of vdd.
The top sources then ran in triode and could not supply the bottom sources.
The cascodes and their bias diode are now pfet_01v8_lvt, and the diode is sized to hold the folding nodes about 0.27 V below vdd at every corner.
