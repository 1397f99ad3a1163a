BONSAM model comparison: an equivalent-time pulse written into the 16 cells and read back
*@includes

* trim code held at 64, comparator idle
xline vdd 0 inp inn outp outn vcm ibw ibr ibt high
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ rrst low low low low low low low high low low cmp
+ bonsam_line
vhigh high 0 {vdd}
vlow low 0 0

binp inp_source 0 v=0.9+v(diff)/2
binn inn_source 0 v=0.9-v(diff)/2
rinp inp_source inp 50
rinn inn_source inn 50
*@stimulus

cloadp outp 0 1p
cloadn outn 0 1p

.option klu reltol=1e-3
.tran 1n @STOP@ 0 4n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(diff)
run
rusage cputime
let out = v(outp) - v(outn)
wrdata pulse.txt out
.endc
.end
