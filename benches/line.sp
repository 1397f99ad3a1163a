BONSAM line: trim of both ranges, then a 16-level pattern written in scrambled order and read back in each range
.include spice/bonsam_line.spice
.include benches/line_drive.spice
.include benches/line_bias.spice

* search pairs of a calibration, as built into build/cosim (TRIM_REPEATS)
.param repeats=1
.param range_settle=20n
.param calibration={range_settle + 16n + 14*repeats*80n + 14n}
.param tp={100n + 2*(calibration + 20n) + range_settle}
.param ts={tp + 256n + 20n + 16*80n + range_settle}
.model sequence d_source(input_file="$ROOT/build/cosim/line.vec")

xline vdd 0 inp inn outp outn vcm ibw ibr ibt fast
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ rrst cclk code0 code1 code2 code3 code4 code5 code6 half swap cmp
+ bonsam_line

* cell i is sampled at tp + 16i + 15 ns in the fast range, and at ts + 16i + 15 ns
* in the slow range, with level (7i + 3) mod 16 of 16 over the 1 V span
vinp inp_source 0 pwl(0 0.9 {tp-0.5n} 0.9 {tp} 0.750000 {tp+15.5n} 0.750000 {tp+16n} 0.983333 {tp+31.5n} 0.983333
+ {tp+32n} 0.683333 {tp+47.5n} 0.683333 {tp+48n} 0.916667 {tp+63.5n} 0.916667
+ {tp+64n} 1.150000 {tp+79.5n} 1.150000 {tp+80n} 0.850000 {tp+95.5n} 0.850000
+ {tp+96n} 1.083333 {tp+111.5n} 1.083333 {tp+112n} 0.783333 {tp+127.5n} 0.783333
+ {tp+128n} 1.016667 {tp+143.5n} 1.016667 {tp+144n} 0.716667 {tp+159.5n} 0.716667
+ {tp+160n} 0.950000 {tp+175.5n} 0.950000 {tp+176n} 0.650000 {tp+191.5n} 0.650000
+ {tp+192n} 0.883333 {tp+207.5n} 0.883333 {tp+208n} 1.116667 {tp+223.5n} 1.116667
+ {tp+224n} 0.816667 {tp+239.5n} 0.816667 {tp+240n} 1.050000 {tp+255.5n} 1.050000
+ {tp+256n} 0.9 {ts-0.5n} 0.9 {ts} 0.750000 {ts+15.5n} 0.750000 {ts+16n} 0.983333
+ {ts+31.5n} 0.983333 {ts+32n} 0.683333 {ts+47.5n} 0.683333 {ts+48n} 0.916667
+ {ts+63.5n} 0.916667 {ts+64n} 1.150000 {ts+79.5n} 1.150000 {ts+80n} 0.850000
+ {ts+95.5n} 0.850000 {ts+96n} 1.083333 {ts+111.5n} 1.083333 {ts+112n} 0.783333
+ {ts+127.5n} 0.783333 {ts+128n} 1.016667 {ts+143.5n} 1.016667 {ts+144n} 0.716667
+ {ts+159.5n} 0.716667 {ts+160n} 0.950000 {ts+175.5n} 0.950000 {ts+176n} 0.650000
+ {ts+191.5n} 0.650000 {ts+192n} 0.883333 {ts+207.5n} 0.883333 {ts+208n} 1.116667
+ {ts+223.5n} 1.116667 {ts+224n} 0.816667 {ts+239.5n} 0.816667 {ts+240n} 1.050000
+ {ts+255.5n} 1.050000 {ts+256n} 0.9)
vinn inn_source 0 pwl(0 0.9 {tp-0.5n} 0.9 {tp} 1.050000 {tp+15.5n} 1.050000 {tp+16n} 0.816667 {tp+31.5n} 0.816667
+ {tp+32n} 1.116667 {tp+47.5n} 1.116667 {tp+48n} 0.883333 {tp+63.5n} 0.883333
+ {tp+64n} 0.650000 {tp+79.5n} 0.650000 {tp+80n} 0.950000 {tp+95.5n} 0.950000
+ {tp+96n} 0.716667 {tp+111.5n} 0.716667 {tp+112n} 1.016667 {tp+127.5n} 1.016667
+ {tp+128n} 0.783333 {tp+143.5n} 0.783333 {tp+144n} 1.083333 {tp+159.5n} 1.083333
+ {tp+160n} 0.850000 {tp+175.5n} 0.850000 {tp+176n} 1.150000 {tp+191.5n} 1.150000
+ {tp+192n} 0.916667 {tp+207.5n} 0.916667 {tp+208n} 0.683333 {tp+223.5n} 0.683333
+ {tp+224n} 0.983333 {tp+239.5n} 0.983333 {tp+240n} 0.750000 {tp+255.5n} 0.750000
+ {tp+256n} 0.9 {ts-0.5n} 0.9 {ts} 1.050000 {ts+15.5n} 1.050000 {ts+16n} 0.816667
+ {ts+31.5n} 0.816667 {ts+32n} 1.116667 {ts+47.5n} 1.116667 {ts+48n} 0.883333
+ {ts+63.5n} 0.883333 {ts+64n} 0.650000 {ts+79.5n} 0.650000 {ts+80n} 0.950000
+ {ts+95.5n} 0.950000 {ts+96n} 0.716667 {ts+111.5n} 0.716667 {ts+112n} 1.016667
+ {ts+127.5n} 1.016667 {ts+128n} 0.783333 {ts+143.5n} 0.783333 {ts+144n} 1.083333
+ {ts+159.5n} 1.083333 {ts+160n} 0.850000 {ts+175.5n} 0.850000 {ts+176n} 1.150000
+ {ts+191.5n} 1.150000 {ts+192n} 0.916667 {ts+207.5n} 0.916667 {ts+208n} 0.683333
+ {ts+223.5n} 0.683333 {ts+224n} 0.983333 {ts+239.5n} 0.983333 {ts+240n} 0.750000
+ {ts+255.5n} 0.750000 {ts+256n} 0.9)
* pattern starts, read by the control block
vtp pattern_start 0 {tp}
vts slow_start 0 {ts}

rinp inp_source inp 50
rinn inn_source inn 50

* next stage
cloadp outp 0 1p
cloadn outn 0 1p

* a tolerance of 1e-3 moved the pedestal reads by under 0.1 uV and the pattern
* reads by under 0.06 mV from those at 1e-4 (typical corner), at 70 % of the time
.option klu reltol=1e-3
.tran 1n {ts + 256n + 20n + 16*80n + 10n} 0 4n

.control
set num_threads=1
* the xspice devices cut the truncation tolerance to 1 for the whole circuit;
* 10 with a 4 ns step limit kept the mean of 16 pedestal reads within 11 uV,
* and each read within 62 uV, of a run at 1e-4 with a 0.5 ns step (tt sample 1)
set xtrtol=10
save v(vdd) v(pattern_start) v(slow_start) v(inp) v(inn) v(outp) v(outn) v(mark) v(busy) v(wr0)
save v(smp0) v(smp1) v(smp2) v(smp3) v(smp4) v(smp5) v(smp6) v(smp7)
save v(smp8) v(smp9) v(smp10) v(smp11) v(smp12) v(smp13) v(smp14) v(smp15)
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
save v(first0) v(first1) v(first2) v(first3) v(first4) v(first5) v(first6)
save v(second0) v(second1) v(second2) v(second3) v(second4) v(second5) v(second6)
run
rusage cputime
let readback = v(outp) - v(outn)
let input = v(inp) - v(inn)
let supply = v(vdd)[0]
let half_vdd = supply / 2
echo "supply $&supply" > records.txt

* phase check: each pattern must start where the input has it, after both calibrations
let fast_done = 1e30
let slow_done = 1e30
meas tran fast_done when v(busy)=$&half_vdd fall=1
meas tran slow_done when v(busy)=$&half_vdd fall=2
let tp = v(pattern_start)[0]
let ts = v(slow_start)[0]
let fast_write = 1e30
let slow_write = 1e30
meas tran fast_write when v(wr0)=$&half_vdd rise=1 from=$&slow_done
let after_fast = tp + 300n
meas tran slow_write when v(wr0)=$&half_vdd rise=1 from=$&after_fast
if (fast_done > 1e29) | (slow_done > 1e29) | (fast_write > 1e29) | (slow_write > 1e29)
  echo "error: a calibration or a pattern write is missing"
  quit 1
end
if (abs(fast_write - tp) > 2n) | (abs(slow_write - ts) > 2n)
  echo "error: the patterns start at $&fast_write and $&slow_write, not at the deck's tp and ts"
  quit 1
end

* input at each sampling instant, and the read-back at each mark; fast range
* first, then the slow range
let index = 0
while index < 32
  let cell = index % 16
  let start = tp
  if index > 15
    let start = ts
  end
  let sampled = 1e30
  meas tran sampled when v(smp$&cell)=$&half_vdd fall=1 from=$&start
  let count = index + 1
  let taken = 1e30
  meas tran taken when v(mark)=$&half_vdd rise=$&count
  if (sampled > 1e29) | (taken > 1e29)
    echo "error: read $&index has no sampling instant or no read mark"
    quit 1
  end
  let held = 1e30
  meas tran held find input at=$&sampled
  let value = 1e30
  meas tran value find readback at=$&taken
  echo "sample $&index $&sampled $&held" >> records.txt
  echo "read $&index $&taken $&value" >> records.txt
  let index = index + 1
end

* search results just after each calibration, and the code of each range's reads
let fast_done = fast_done + 5n
let slow_done = slow_done + 5n
let fast_read = tp + 300n
let slow_read = ts + 300n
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
