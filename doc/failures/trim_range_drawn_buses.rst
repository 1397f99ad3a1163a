Trim range on the drawn core
============================

The trim DAC was centred on the estimated read buses of the first cut, at 62.3 to
62.9 mV over the corners. With the drawn core in trim_dac the range was 69.5 mV at
tt (signoff sim of commit 32a819d before the change below), over the 64 mV that
keeps the step at 0.504 mV. The drawn read input bus carries 62 fF a side against
the 40 fF estimate, so the read feedback factor is about 10 % lower, and the output
step of each DAC unit is larger by as much.

The reference now has 159 units in place of 141, which scales the range by 0.887.
The 8 mismatch samples then spread over 60.8 to 64.4 mV, mostly from the ratio of
the readout amplifier's tail to its 6 um reference unit, which the DAC's replica
does not follow. Every nmos source unit of the readout amplifier is now 24 um wide,
and the samples spread over 60.5 mV (ss_hot) to 63.7 mV (ff_cold), with the carry
DNL at most 0.0996 LSB (trim_dac, 8 samples at tt, ss_hot and ff_cold, commit
32a819d).
