Read gain fell at full scale at ss_hot
======================================

Reads of 0.05 V and 1 V differential at ss_hot (the read-path readback bench with the write levels changed, plain ngspice, schematic) gave gains of 0.986 and 0.981.
The PMOS cascodes ran at 0.39 V of vdsat with 0.49 V across them at the output common mode, so at the top of the swing they entered triode, and the top sources sat only 0.07 V above their own vdsat.
The cascodes were widened from 10 um to 30 um and the top sources from 6 um to 10 um a unit, with the folding nodes kept 0.27 V below vdd.
The gain at ss_hot is now 0.991 for the small read and 0.990 for the full-scale read, and the loop gain at 10 kHz rose from 37 dB to 40 dB.
