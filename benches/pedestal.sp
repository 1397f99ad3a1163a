BONSAM line pedestal before and after the trim, in both ranges
.include spice/bonsam_line.spice
.include benches/line_drive.spice
.include benches/line_bias.spice

* search pairs of a calibration, as built into build/cosim (TRIM_REPEATS)
.param repeats=1
.param range_settle=20n
.param calibration={range_settle + 16n + 14*repeats*80n + 14n}
.model sequence d_source(input_file="$ROOT/build/cosim/pedestal.vec")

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

* a calibration of each range, then 16 cells written and read in each
* range; the pedestal before the trim is fitted to the fast calibration's
* decision reads, each taken on a freshly written cell at its trial code
* a tolerance of 1e-3 moved the pedestal reads by under 0.1 uV and the pattern
* reads by under 0.06 mV from those at 1e-4 (typical corner), at 70 % of the time
.option klu reltol=1e-3
.tran 1n {100n + 2*(calibration + 20n) + 2*(range_settle + 256n + 20n + 16*80n) + 20n} 0 4n

.control
set num_threads=1
* the xspice devices cut the truncation tolerance to 1 for the whole circuit;
* 10 with a 4 ns step limit kept the mean of 16 pedestal reads within 11 uV,
* and each read within 62 uV, of a run at 1e-4 with a 0.5 ns step (tt sample 1)
set xtrtol=10
save v(vdd) v(outp) v(outn) v(mark) v(busy) v(cclk) v(half)
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
save v(first0) v(first1) v(first2) v(first3) v(first4) v(first5) v(first6)
save v(second0) v(second1) v(second2) v(second3) v(second4) v(second5) v(second6)
run
rusage cputime
let readback = v(outp) - v(outn)
let supply = v(vdd)[0]
let half_vdd = supply / 2
echo "supply $&supply" > records.txt

* decision reads of the fast calibration, with the trial code and the half step
let index = 0
while index < 14
  let count = index + 1
  let taken = 1e30
  meas tran taken when v(cclk)=$&half_vdd rise=$&count
  if taken > 1e29
    echo "error: decision $&count has no comparator clock"
    quit 1
  end
  let value = 1e30
  meas tran value find readback at=$&taken
  echo "value decision$&index $&value" >> records.txt
  let bit = 0
  while bit < 7
    let level = 1e30
    meas tran level find v(code$&bit) at=$&taken
    echo "bit trial$&index $&bit $&level" >> records.txt
    let bit = bit + 1
  end
  let level = 1e30
  meas tran level find v(half) at=$&taken
  echo "bit half$&index 0 $&level" >> records.txt
  let index = index + 1
end

* read values at the marks
let times = vector(32)
let index = 0
while index < 32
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

* search results just after each calibration, codes during the reads after it
let fast_done = 1e30
let slow_done = 1e30
meas tran fast_done when v(busy)=$&half_vdd fall=1
meas tran slow_done when v(busy)=$&half_vdd fall=2
if (fast_done > 1e29) | (slow_done > 1e29)
  echo "error: a calibration did not end"
  quit 1
end
let fast_done = fast_done + 5n
let slow_done = slow_done + 5n
let fast_read = times[0]
let slow_read = times[16]
let bit = 0
while bit < 7
  let level = 1e30
  meas tran level find v(code$&bit) at=$&fast_read
  echo "bit code_fast $&bit $&level" >> records.txt
  let level = 1e30
  meas tran level find v(code$&bit) at=$&slow_read
  echo "bit code_slow $&bit $&level" >> records.txt
  let level = 1e30
  meas tran level find v(first$&bit) at=$&fast_done
  echo "bit c0_fast $&bit $&level" >> records.txt
  let level = 1e30
  meas tran level find v(second$&bit) at=$&fast_done
  echo "bit c1_fast $&bit $&level" >> records.txt
  let level = 1e30
  meas tran level find v(first$&bit) at=$&slow_done
  echo "bit c0_slow $&bit $&level" >> records.txt
  let level = 1e30
  meas tran level find v(second$&bit) at=$&slow_done
  echo "bit c1_slow $&bit $&level" >> records.txt
  let bit = bit + 1
end
.endc
.end
