BONSAM model run: write path response and transfer with cell 0 tracking, cell 0 written at fixed levels and read, then an equivalent-time pulse written into the 16 cells and read back
*@includes

* the comparator idle, code 64 unless the stimulus moves code0
xline vdd 0 inp inn outp outn vcm ibw ibr ibt fast
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ rrst low code0 low low low low low high low low cmp
+ bonsam_line
vhigh high 0 {vdd}
vlow low 0 0

* line input, 50 Ohm a side, driven as one differential source
binp inp_source 0 v=0.9+v(diff)/2
binn inn_source 0 v=0.9-v(diff)/2
rinp inp_source inp 50
rinn inn_source inn 50

* strobes, range and code with 150 ps edges behind 200 Ohm, as the line
* testbenches drive them; the ac runs take the dc value of vfast
*@stimulus

cloadp outp 0 1p
cloadn outn 0 1p

* differential voltage on the cell 0 capacitors, for the noise run
eheldp held heldn @AP@ @BP@ 1
eheldn heldn 0 @BN@ @AN@ 1

* rshunt gives the idle cells' floating plates a dc path, which the operating
* points need to converge without gmin stepping at most corners
.option klu reltol=1e-3 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=binary

* write noise at the cell in the fast range, with the part of every device.
* KLU has no noise analysis, so it runs on the sparse solver, and it runs
* before the save list, which would leave it nothing to keep. Its operating
* point starts with gmin stepping, because the direct attempt fails here.
option sparse noopiter
noise v(held) vdiff dec 10 1k 20g 1
setplot noise1
write noise.raw
option klu noopiter=0

save v(@AP@) v(@BP@) v(@AN@) v(@BN@) v(outp) v(outn) v(diff)

* small-signal response of each range
ac dec 20 1meg 10g
let cell = v(@AP@) - v(@BP@) - v(@AN@) + v(@BN@)
wrdata ac_fast.txt cell

alter vfast dc=0
ac dec 20 1meg 10g
let cell = v(@AP@) - v(@BP@) - v(@AN@) + v(@BN@)
wrdata ac_slow.txt cell

* triangles of each range, then the writes and reads
tran 1n @STOP@ 0 4n
let cell = v(@AP@) - v(@BP@) - v(@AN@) + v(@BN@)
let out = v(outp) - v(outn)
wrdata tran.txt cell out
.endc
.end
