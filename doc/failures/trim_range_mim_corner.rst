Trim range over the MIM corner
==============================

The trim DAC takes its unit current from a replica of the readout input pair,
so that the range follows gm over the transistor corners. The output shift of
a code also carries the read feedback factor C/(C + Cp), and the replica does
not see it. The kit's MIM corner moves each cell capacitor by -12.5 % and
+13.4 %, while the rest of the read input node stays put (about 164 fF a side
by this inference, 188 fF at tt by the read_feedback bench, extracted core).
At ff, 1.9 V and -20 C the capacitor corner alone moves the range from 62.76
to 58.90 mV (trim_dac at ff_cold on the extracted core, and a plain ngspice run of its deck with
only the capacitor corner changed, not kept), a factor of 1.066 against the 1.067 of the 60 to
64 mV window.

The locked corners pair slow devices with high capacitance, and the two
effects partly cancel there (61.19 to 62.76 mV). The crossed corners add them,
59.00 mV at ff_cold_highrc and 65.24 mV at ss_hot_lowrc (``signoff sim`` of
commit 68ab5f1, extracted core). A static DAC cannot follow a capacitance. Three changes to
its replica and reference (commits f70ca71, 3d97d5f and 1f931be) each left a
crossed corner outside the window, and the two that were run with mismatch
also missed trim_range_top at ff_cold. The DAC was restored (commit 6af4caa)
and the miss stays in signoff/pending. The figures and the reasoning are in
Crossed corners, section Trim range.
