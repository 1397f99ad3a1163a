Trim DAC reference too slow after power-up
==========================================

A trim DAC with every current source made of four nfet_01v8 of W = 1 um and L = 20 um in series (DNL sigma 0.03 LSB at the 63/64 carry) failed read_startup at every corner: 11.4 mV to 17.2 mV against 10 mV (startup, schematic).
The readout amplifier output common mode sat 14 mV off at tt while the DAC carried no current, and vref was still at 0.35 V 3 us into the supply ramp (final 0.80 V).
The sources put about 230 pF of gate on vref, which MNR charged with its 7.5 uA; a DC-bias DAC alone took 17 us to reach 95 % of its current after a 1 us ramp (plain ngspice, schematic variant, not kept), against 3.5 us for the first cut.
The sources are now W = 0.5 um and L = 16 um, four in series, with one unit for each LSB and the half step as eight in series, which cuts the gate area to a fifth and raises the overdrive, and MNR takes 1.5 times the replica difference current.
read_startup gives 1.96 mV to 5.14 mV over the four corners with this DAC, against 0.53 mV to 6.85 mV with the first cut (startup, schematic), and the DNL sigma at the 63/64 carry is 0.038 LSB in the DC runs of 40 copies, short of the 0.03 LSB of the slower sources.
