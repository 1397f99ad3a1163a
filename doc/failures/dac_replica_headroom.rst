Replica pair in triode with pfet_01v8 mirrors
=============================================

A first attempt at lower mismatch in the trim DAC reference replaced the pfet_01v8_lvt mirrors (MPD, MPM, MPX, MPY) by pfet_01v8, whose threshold mismatch is about half as large.
In a DC run of the DAC with the readout amplifier in unity feedback (plain ngspice, schematic variant with 16 um by 8 um mirrors, not kept) the range fell by 12 % at ss_cold against tt.
The pfet_01v8 needs about 1.3 V of gate drive at 5 uA even at W/L = 2, so d1 sat at 0.34 V at ss_cold, only 0.07 V above the source of the replica pair, and MR1 ran in triode.
The mirrors stay pfet_01v8_lvt, and their mismatch is cut by length instead (L = 20 um), which keeps d1 at 0.70 V at ss_cold.
