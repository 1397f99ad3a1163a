Read reset left part of the last read at ss_cold
================================================

In trim_dac at ss_cold (schematic) the code step on a fresh read was 0.499 mV against 0.472 mV on a held read, while the other corners agreed within 0.5 %.
The read before the fresh read left 26 mV between rip and rin, and 0.15 mV of it was still on rip and rin when rrst fell.
The reset switches were nfet_01v8_lvt with the body at vss, so at vcm their threshold rose by the body effect and at ss_cold and 1.7 V they had 41 kOhm.
Their body is now at vcm in an isolated p-well, as for RB in the cell, which gives 8 kOhm and a reset time constant under 1 ns, and the two steps then agreed within 0.4 % at every corner.
