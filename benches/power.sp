BONSAM line supply power while sampling in the fast range
.include spice/bonsam_line.spice
.include benches/line_drive.spice
.include benches/line_bias.spice
.model sequence d_source(input_file="$ROOT/build/cosim/power.vec")

xline vdd 0 inp inn outp outn vcm ibw ibr ibt fast
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ rrst cclk code0 code1 code2 code3 code4 code5 code6 half swap cmp
+ bonsam_line

* 1 V peak-to-peak differential sine at 7.3 MHz
vinp inp_source 0 sin(0.9 0.25 7.3meg)
vinn inn_source 0 sin(0.9 -0.25 7.3meg)
rinp inp_source inp 50
rinn inn_source inn 50

* next stage
cloadp outp 0 1p
cloadn outn 0 1p

* three rounds of 16 writes from 100 ns; power over the last two
* a tolerance of 1e-3 moved the pedestal reads by under 0.1 uV and the pattern
* reads by under 0.06 mV from those at 1e-4 (typical corner), at 70 % of the time
.option klu reltol=1e-3
.tran 1n 870n 0 4n

.control
set num_threads=1
* the xspice devices cut the truncation tolerance to 1 for the whole circuit;
* 10 with a 4 ns step limit kept the mean of 16 pedestal reads within 11 uV,
* and each read within 62 uV, of a run at 1e-4 with a 0.5 ns step (tt sample 1)
set xtrtol=10
save v(vdd) i(vdd)
run
rusage cputime
let supply = -i(vdd)
let current = 1e30
meas tran current avg supply from=356n to=868n
if current > 1e29
  echo "error: no supply current"
  quit 1
end
let fast_mw = 1000 * current * v(vdd)[0]
echo "fast_mw = $&fast_mw"
.endc
.end
