Trim DAC carry steps and range under mismatch
=============================================

In the first cut, trim_dac with eight mismatch samples at tt (schematic) gave a range of 57.6 mV to 63.7 mV and a 63/64 code step of 0.37 mV to 0.57 mV, a DNL sigma of 0.12 LSB.
Each bit was one instance of W = 1 um, L = 16 um units with m = 2 to 128, and the kit scales mismatch by 1/sqrt(l w mult), so both figures are real.
The units ran in moderate inversion at 80 nA with about 1.5 % current mismatch each.
The range spread came from the reference: the 1.8 mV offset sigma of the replica pair against its 53 mV tap (3.4 %), and about 1.5 % from each of the two PMOS mirrors.

Wider units help little, because gm/I rises as they move toward weak inversion.
At L = 20 um, units of W = 4 um gave a 63/64 DNL sigma of 0.062 LSB and W = 8 um 0.058 LSB, against 0.139 LSB for the first cut (DC runs of 40 copies of the DAC in one deck, plain ngspice, schematic variants, not kept).
In strong inversion the current mismatch of a source falls only with its length, so each source is now four devices in series.
A thermometer decoder for the top bits would have added more devices than the series sources, for at most a factor of two.
Four sources of L = 20 um reached 0.03 LSB but left vref too slow after power-up, which is described in its own note, so the sources are L = 16 um.
The replica pair and the PMOS mirrors now run at L = 20 um, the tap is 82 mV (one over eleven), and the tail devices run at L = 8 um.
This cut the reference share of the range sigma from 4.7 % to 0.4 % in the DC runs.

With eight samples at each corner, trim_dac (schematic) gives a range of 60.10 mV to 63.82 mV and a largest major-carry DNL of 0.093 LSB (ff_cold sample 3, at 31/32); the DNL sigma at 63/64 is 0.029 LSB to 0.039 LSB over the corners.
The remaining range sigma, 1.2 mV at tt, comes mostly from the readout amplifier.
Its tail mirror moves gm by about 1.5 % sigma, which the replica, biased from ibt, cannot follow; the DC runs with the mismatch of MB0 and MT switched off gave 0.2 %.

On the drawn core the DAC rows hold on every sample, but with little margin: the range is 60.57 mV at least (ss_hot sample 6) and 63.63 mV at most (ff_cold sample 7), and the largest major-carry DNL is 0.0993 LSB (ff_cold sample 1, trim_dac, signoff run of commit ebcb824).
The samples are drawn afresh whenever the extracted netlist is renumbered, so a new layout of the core can move these figures by a few hundredths of an LSB either way.
The trial without the dummy of S (commit 4dcd3fb, Storage cell switches, section Attempt 4) was such a renumbering: with its draws the largest major-carry DNL was 0.106 LSB (ff_cold sample 1, at 31/32) and 0.0977 LSB at tt (trim_dac, signoff sim at tt and ff_cold, extracted core), where the product's draws give 0.0988 LSB at worst (CI run of commit 583e458, extracted core).
The carry DNL of this DAC therefore has no margin to a new set of draws.
More area was tried on that trial by hand, not kept: every source and reference device at W = 1 um in place of 0.5 um, and 155 reference units in place of 159 to centre the range for the read node without the dummy (trim_dac, signoff sim at tt, ss_hot and ff_cold in a work tree of commit 4dcd3fb, extracted core).
The largest major-carry DNL fell to 0.080 LSB at tt, 0.079 LSB at ss_hot and 0.085 LSB at ff_cold, and the range samples spread over 60.58 mV (ss_hot) to 64.25 mV (ff_cold), which 156 units would bring within 60 to 64 mV with about 0.2 mV to spare at each end.
But the doubled gate area on vref made the DAC slow again after power-up: read_startup gave 19.5 mV at ss_hot against 10 mV (startup, signoff sim at ss_hot in the same work tree, extracted core), as in the failure note Trim DAC reference too slow after power-up.
More area therefore needs a faster reference with it; a thermometer decoder for the top bits would not add gate area. Neither is done.
