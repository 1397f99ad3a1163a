Feedback capacitor pole in the signal path
==========================================

With Cf across Rf sized to offset the input-pair capacitance, the gain to the cell capacitor
fell 3 dB below unity at 126 MHz at ss_hot in the first ac runs of the fast range. Cf with Rf
adds a pole at 1/(2 pi Rf Cf) to the closed-loop gain, near 300 MHz with the 120 fF that the
pair at L 0.25 um needed. A capacitor equal to Cf now sits across each Rin, so the gain stays
flat and Cf can be sized for phase margin alone, and the pair moved to L 0.18 um to lower its
input capacitance. write_ac now gives 235 MHz at ss_hot (schematic, sign-off run of commit 551f997).

Phase margin alone later proved too weak a target on the drawn core, where the loop
peaked up to 0.81 dB with 250 fF capacitors. Cin and Cf are now both 662 fF, sized for
the peaking of the closed loop (note "Closed-loop peaking of the write buffer on the drawn
core"), and write_ac gives 261 MHz at ss_hot (extracted core, signoff sim on commit 00d1dc8).
