Comparator hold switches too slow at ss_cold
============================================

With hold switches made of a 2 um nfet_01v8_lvt and a 4 um pfet_01v8, the
comparator bench (schematic) failed at ss_cold with "no decision at 0.25 mV overdrive". The
held gates still lagged the input by 0.5 mV after 10 ns of tracking, following
a 5 mV step, so the decision at +0.25 mV went the wrong way. A smaller switch
earlier had shown the same lag at tt.

At 0.9 V and ss_cold a pfet_01v8 is almost off (about 240 kOhm for 4 um) and the
nfet_01v8_lvt alone gave a time constant near 4 ns with the hold
capacitor. The hold and swap switches now use pfet_01v8_lvt (L = 0.35 um), and
the hold nfet is 4 um wide, about 3 kOhm in parallel at ss_cold.
