Trim range spread over the corners from mirror drain voltages
==============================================================

With the replica pair and the unit sources enlarged but the PMOS mirrors of the reference still at L = 4 um or 8 um, the range of a DC run of the DAC with the readout amplifier in unity feedback (plain ngspice, schematic variants, not kept) rose 3.1 % from tt to ss_cold and 1.4 % to ff_cold.
The read path itself adds 2.8 % from ss_cold to ff_cold, so the trim_dac range would have spread over about 2.9 mV across the four corners (the DC runs scaled by the ratio of trim_dac to the DC run in the first cut).
MPY copies the difference current at a drain voltage near 0.8 V while its reference MPX sits at its own gate voltage, and MPM and MPD differ in the same way, so channel-length modulation moved the mirror ratios with the supply and the temperature.
At L = 20 um the mirrors hold their ratios, and the range of trim_dac (schematic) now spans 62.32 mV at tt to 62.88 mV at ff_cold.
