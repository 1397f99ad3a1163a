Write buffer output resistance
==============================

The first cut of the write buffer had a differential loop gain of 13 in the fast range at tt (write_stb, schematic),
against about 30 expected from gm(Rin + Rs). The loop gain implied an output resistance near
8 kOhm. The top sources (pfet_01v8_lvt, L 0.35 um) had an output resistance near 1 kOhm at
0.3 V, and the cascodes and the input pair at L 0.15 um had an intrinsic gain below 15, so the
cascode could not lift the folding node. The top sources became pfet_01v8 at L 0.5 um, the
cascodes moved to L 0.25 um and the input pair to L 0.18 um, which brought the loop gain to 28 (write_stb at tt, schematic, sign-off run of commit 551f997).
