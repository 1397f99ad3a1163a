Output common mode 19 mV low after start-up
===========================================

With the branch sinks counted from a cmfb unit current of 30 uA, while the cmfb tail
of six top units gives 35 uA a side at balance, the sinks would have drawn about 80 uA a side
more than the fast folding branch supplied. The cmfb pair had to unbalance by 9 uA to pull
them back, and the output common mode sat 19 mV (tt) to 22 mV (ff_cold) below vcm after
the supply ramp (startup, schematic, a run outside the project that was not kept).
Two units too few put it up to 26 mV high. The sink counts now follow the branch current of
each range at the unit current of the balanced cmfb (4 units for 0.14 mA and 17 for
0.65 mA), and the cmfb pair is 200 um wide for more gm at 35 uA. The start-up error is
now at most 5.4 mV (ss_cold), and vcmc differs by 3 mV between the ranges (startup and
an operating point of the write path, schematic, on commit b0cce43).
