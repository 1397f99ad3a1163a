Trim logic left unreset in the co-simulation
============================================

The first pedestal run at tt (schematic) read the line before the trim at
30.8 mV, half the DAC range, where code 64 should have given a fraction of an
LSB.

Cause: the co-simulated logic is a two-state Verilator model whose registers
start at zero, and its reset acts on the falling edge of rst_n. The schedule
held rst_n low from time zero, so no falling edge ever came, and the logic
showed code 0 until its first calibration. Icarus, with four states, sees the
change from unknown to low as an edge and hid the fault.

Fix: the schedule starts rst_n high and pulls it low at 10 ns.
