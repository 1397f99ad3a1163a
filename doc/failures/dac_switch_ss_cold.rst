Trim code 63 to 64 stepped the wrong way at ss_cold
===================================================

In trim_dac at ss_cold (schematic) the step from code 63 to code 64 was -1.3 mV instead of +0.48 mV, while the other corners were monotonic.
A plain ngspice DC run of the DAC alone (schematic) showed the MSB unit drains at 0.17 V.
The steering switches were minimum pfet_01v8 devices and the folding nodes sat at 1.29 V, so at ss_cold and 1.7 V the switch barely conducted the 11 uA of the MSB and its units fell into triode.
The folding nodes were raised to about 0.27 V below vdd, and the switch width now follows the bit current (4 um for the MSB, 0.5 um for the lower bits), which holds every unit drain within a few mV of the folding node.
The DC run then showed a DNL below 0.002 LSB at every code.
