BONSAM model run: write and read noise, write path response and transfer with cell 0 tracking, read bus capacitance in reset, cell 0 written at fixed levels and read, then an equivalent-time pulse written into the 16 cells and read back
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

* differential voltage on the cell 0 capacitors, for the write noise run
eheldp held heldn @AP@ @BP@ 1
eheldn heldn 0 @BN@ @AN@ 1

* dc feedback across cell 0, closed only for the read noise run, which would
* otherwise find the readout amplifier in open loop at its operating point
rholdp @AP@ @BP@ 1e18 noisy=0
rholdn @AN@ @BN@ 1e18 noisy=0

* test current into the read input bus, for its capacitance
iprobep 0 xline.rip dc 0 ac 0
iprobem xline.rin 0 dc 0 ac 0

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

* read noise at the output with cell 0 read and the read reset open, then
* back to the strobe levels at time zero
let high = @vhigh[dc]
set supply = "$&high"
alter vwr0 dc=0
alter vsmp0 dc=0
alter vrrst dc=0
alter vrd0 dc=$supply
alter rholdp r=1g
alter rholdn r=1g
noise v(outp, outn) vdiff dec 10 1k 20g 1
setplot noise3
write read_noise.raw
alter vwr0 dc=$supply
alter vsmp0 dc=$supply
alter vrrst dc=$supply
alter vrd0 dc=0
alter rholdp r=1e18
alter rholdn r=1e18
option klu noopiter=0

save v(@AP@) v(@BP@) v(@AN@) v(@BN@) v(outp) v(outn) v(diff) v(xline.rip) v(xline.rin)

* small-signal response of each range
ac dec 20 1meg 10g
let cell = v(@AP@) - v(@BP@) - v(@AN@) + v(@BN@)
wrdata ac_fast.txt cell

alter vfast dc=0
ac dec 20 1meg 10g
let cell = v(@AP@) - v(@BP@) - v(@AN@) + v(@BN@)
wrdata ac_slow.txt cell

* read input bus in reset, driven differentially by the test current alone
alter vdiff acmag=0
alter iprobep acmag=1
alter iprobem acmag=1
ac lin 1 100meg 100meg
let bus = v(xline.rip) - v(xline.rin)
wrdata bus.txt bus
alter iprobep acmag=0
alter iprobem acmag=0

* triangles of each range, then the writes and reads
tran 1n @STOP@ 0 4n
let cell = v(@AP@) - v(@BP@) - v(@AN@) + v(@BN@)
let out = v(outp) - v(outn)
wrdata tran.txt cell out
.endc
.end
