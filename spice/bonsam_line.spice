.subckt bonsam_line vdd vss inp inn outp outn vcm ibw ibr ibt fast
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ rrst cclk code0 code1 code2 code3 code4 code5 code6 half swap cmp

xcore vdd vss inp inn outp outn rip rin vcm ibw fast
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ bonsam_core
xread vdd vss rip rin outp outn vcm ibr rrst itp itn bonsam_readamp
xtrim vdd vss itp itn code0 code1 code2 code3 code4 code5 code6 half ibt vcm bonsam_trimdac
xcompare vdd vss outp outn swap cclk cmp bonsam_comparator

* estimated wire loads between the blocks, which are not drawn: about 100 um
* from the DAC to the folding nodes, and about 200 um from the core to the
* comparator
cwire_itp itp vss 15f
cwire_itn itn vss 15f
cwire_outp outp vss 30f
cwire_outn outn vss 30f
.ends bonsam_line
