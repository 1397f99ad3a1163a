Output common mode 12 mV low
============================

The first operating points of the readout amplifier had the output common mode 9 to 12 mV below vcm.
The CMFB diode MND and the top diode MB2 ran at their gate voltage while their copies MN1 and MP1 ran at 0.2 V to 0.3 V, so the copies gave less current than the mirror ratios promised and the CMFB pair had to be unbalanced to make it up.
MND and MB2 now sit under cascodes at the density of MN3 and MC1, so they see the drain voltage of their copies.
After a supply ramp from zero the output common mode is now within 6 mV of vcm at every corner (plain ngspice, reset held, schematic); the startup bench of the sign-off run of commit 551f997 gives at most 6.8 mV.
An attempt to lower the remaining spread with longer PMOS loads in the CMFB amplifier put a pole near 90 MHz on their gates and cut the common-mode margin to 21 deg at ff_cold (read_stb, schematic), so it was withdrawn.
