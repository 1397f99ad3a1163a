BONSAM line pedestal before and after the trim, in both ranges
.include spice/bonsam_array.spice
.include spice/bonsam_line.spice
.include benches/line_drive.spice
.include benches/line_bias.spice

* search pairs of a calibration, as built into build/cosim (TRIM_REPEATS)
.param repeats=4
.param calibration={14*repeats*82n + 3n}
.model cosim d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/cosim/pedestal.vvp"]

xline vdd 0 inp inn outp outn vcm ibw ibr ibt fast
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ rrst cclk code0 code1 code2 code3 code4 code5 code6 half swap cmp
+ bonsam_line

* zero input
vinp inp_source 0 0.9
vinn inn_source 0 0.9
rinp inp_source inp 50
rinn inn_source inn 50

* next stage
cloadp outp 0 1p
cloadn outn 0 1p

* reads: 16 before the trim at code 64, 16 after it in each range, then 4
* cells written in the fast range and read after the range dropped
.tran 0.1n {1708n + 2*(calibration + 20n) + 2*(256n + 20n + 16*82n) + 64n + 20n + 4*82n + 20n}

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(mark)
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
save v(first_fast0) v(first_fast1) v(first_fast2) v(first_fast3) v(first_fast4) v(first_fast5) v(first_fast6)
save v(second_fast0) v(second_fast1) v(second_fast2) v(second_fast3) v(second_fast4) v(second_fast5) v(second_fast6)
save v(first_slow0) v(first_slow1) v(first_slow2) v(first_slow3) v(first_slow4) v(first_slow5) v(first_slow6)
save v(second_slow0) v(second_slow1) v(second_slow2) v(second_slow3) v(second_slow4) v(second_slow5) v(second_slow6)
run
rusage cputime
let readback = v(outp) - v(outn)
let supply = v(vdd)[0]
let half_vdd = supply / 2
echo "supply $&supply" > records.txt

* read values at the marks
let times = vector(52)
let index = 0
while index < 52
  let count = index + 1
  let taken = 1e30
  meas tran taken when v(mark)=$&half_vdd rise=$&count
  if taken > 1e29
    echo "error: read $&count has no mark"
    quit 1
  end
  let value = 1e30
  meas tran value find readback at=$&taken
  echo "read $&index $&taken $&value" >> records.txt
  let times[index] = taken
  let index = index + 1
end

* codes in use during the reads after the trim, and the search results
let last = length(time) - 1
let fast_read = times[16]
let slow_read = times[32]
let bit = 0
while bit < 7
  let level = 1e30
  meas tran level find v(code$&bit) at=$&fast_read
  echo "bit code_fast $&bit $&level" >> records.txt
  let level = 1e30
  meas tran level find v(code$&bit) at=$&slow_read
  echo "bit code_slow $&bit $&level" >> records.txt
  let level = v(first_fast$&bit)[$&last]
  echo "bit c0_fast $&bit $&level" >> records.txt
  let level = v(second_fast$&bit)[$&last]
  echo "bit c1_fast $&bit $&level" >> records.txt
  let level = v(first_slow$&bit)[$&last]
  echo "bit c0_slow $&bit $&level" >> records.txt
  let level = v(second_slow$&bit)[$&last]
  echo "bit c1_slow $&bit $&level" >> records.txt
  let bit = bit + 1
end
.endc
.end
