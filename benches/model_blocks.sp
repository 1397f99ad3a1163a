BONSAM model blocks: write path transfer and response with cell 0 tracking, then cell 0 written at fixed levels and read back
*@includes

* cell 0 only; the others idle, the comparator idle, code 64 unless the stimulus moves code0
xline vdd 0 inp inn outp outn vcm ibw ibr ibt fast
+ wr0 low low low low low low low low low low low low low low low
+ smp0 low low low low low low low low low low low low low low low
+ rd0 low low low low low low low low low low low low low low low
+ rrst low code0 low low low low low high low low cmp
+ bonsam_line
vhigh high 0 {vdd}
vlow low 0 0

* line input, 50 Ohm a side, driven as one differential source
binp inp_source 0 v=0.9+v(diff)/2
binn inn_source 0 v=0.9-v(diff)/2
rinp inp_source inp 50
rinn inn_source inn 50

vfast fast_source 0 {vdd}
rfast fast_source fast 200

* strobes with 150 ps edges behind 200 Ohm, as the line testbenches drive them
rwr0 wr0_source wr0 200
rsmp0 smp0_source smp0 200
rrd0 rd0_source rd0 200
rrrst rrst_source rrst 200
rcode0 code0_source code0 200
*@stimulus

cloadp outp 0 1p
cloadn outn 0 1p

* rshunt gives the idle cells' floating plates a dc path; without it the dc
* sweeps fall back to gmin stepping at most points and take twice as long
.option klu reltol=1e-3 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(@AP@) v(@BP@) v(@AN@) v(@BN@) v(outp) v(outn) v(diff)

* dc transfer of each range
dc vdiff -0.5 0.5 0.05
let cell = v(@AP@) - v(@BP@) - v(@AN@) + v(@BN@)
wrdata dc_fast.txt cell
alter vfast dc=0
dc vdiff -0.5 0.5 0.05
let cell = v(@AP@) - v(@BP@) - v(@AN@) + v(@BN@)
wrdata dc_slow.txt cell

* small-signal response of each range
ac dec 20 1meg 10g
let cell = v(@AP@) - v(@BP@) - v(@AN@) + v(@BN@)
wrdata ac_slow.txt cell
let supply = @vhigh[dc]
alter vfast dc=$&supply
ac dec 20 1meg 10g
let cell = v(@AP@) - v(@BP@) - v(@AN@) + v(@BN@)
wrdata ac_fast.txt cell

* writes and reads of cell 0, fast range
tran 1n @STOP@ 0 4n
let cell = v(@AP@) - v(@BP@) - v(@AN@) + v(@BN@)
let out = v(outp) - v(outn)
wrdata tran.txt cell out
rusage cputime
.endc
.end
