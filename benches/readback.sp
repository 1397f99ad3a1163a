BONSAM line read-back settling, first read after an idle and a 1 V step between two reads
.include spice/bonsam_line.spice
.include benches/line_drive.spice
.include benches/line_bias.spice

* search pairs of a calibration, as built into build/cosim (TRIM_REPEATS)
.param repeats=1
.param range_settle=20n
.param tw={150n + range_settle + 16n + 14*repeats*80n + 14n}
.model sequence d_source(input_file="$ROOT/build/cosim/readback.vec")

xline vdd 0 inp inn outp outn vcm ibw ibr ibt fast
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ rrst cclk code0 code1 code2 code3 code4 code5 code6 half swap cmp
+ bonsam_line

* An input offset throughout, which the trim must take out with a code far
* from mid-scale: 16.8 mV puts the zero 0.2 LSB above the 95/96 carry at tt
* (offset_zero_code), where a wide carry step would leave both searches one
* code low. Then +0.5 V into cell 0, -0.5 V into cell 1, zero into cell 2
* and, after the reads, zero into cells 0 to 3.
.param offset=16.8m
vinp inp_source 0 pwl(0 {0.9+offset/2} {tw-0.5n} {0.9+offset/2} {tw} {1.15+offset/2}
+ {tw+15.5n} {1.15+offset/2} {tw+16n} {0.65+offset/2} {tw+31.5n} {0.65+offset/2} {tw+32n} {0.9+offset/2})
vinn inn_source 0 pwl(0 {0.9-offset/2} {tw-0.5n} {0.9-offset/2} {tw} {0.65-offset/2}
+ {tw+15.5n} {0.65-offset/2} {tw+16n} {1.15-offset/2} {tw+31.5n} {1.15-offset/2} {tw+32n} {0.9-offset/2})
* write start, read by the control block
vtw write_start 0 {tw}

rinp inp_source inp 50
rinn inn_source inn 50

* next stage
cloadp outp 0 1p
cloadn outn 0 1p

* write at tw, 1 us idle in reset, long read 0, long read 1, read 0, read 2,
* then four cells written in the fast range and read in the slow one
* a tolerance of 1e-3 moved the pedestal reads by under 0.1 uV and the pattern
* reads by under 0.06 mV from those at 1e-4 (typical corner), at 70 % of the time
.option klu reltol=1e-3
.tran 1n {tw + 48n + 1000n + 2*418n + 2*80n + 64n + 20n + 4*80n + 20n} 0 4n

.control
set num_threads=1
* the xspice devices cut the truncation tolerance to 1 for the whole circuit;
* 10 with a 4 ns step limit kept the mean of 16 pedestal reads within 11 uV,
* and each read within 62 uV, of a run at 1e-4 with a 0.5 ns step (tt sample 1)
set xtrtol=10
save v(vdd) v(write_start) v(outp) v(outn) v(mark) v(busy) v(wr0) v(cclk) v(half)
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
run
rusage cputime
let readback = v(outp) - v(outn)
let supply = v(vdd)[0]
let half_vdd = supply / 2
echo "supply $&supply" > records.txt

* phase check: the writes must start at tw, after the calibration
let calibrated = 1e30
meas tran calibrated when v(busy)=$&half_vdd fall=1
let first_write = 1e30
meas tran first_write when v(wr0)=$&half_vdd rise=1 from=$&calibrated
if (calibrated > 1e29) | (first_write > 1e29)
  echo "error: the calibration or the first write is missing"
  quit 1
end
let tw = v(write_start)[0]
if abs(first_write - tw) > 2n
  echo "error: the writes start at $&first_write, not at the deck's tw"
  quit 1
end

* decision reads of the calibration, with the trial code and the half step,
* and the code it settled on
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
let bit = 0
while bit < 7
  let level = 1e30
  meas tran level find v(code$&bit) at=$&tw
  echo "bit code_fast $&bit $&level" >> records.txt
  let bit = bit + 1
end

let index = 0
while index < 10
  let count = index + 1
  let taken = 1e30
  meas tran taken when v(mark)=$&half_vdd rise=$&count
  if taken > 1e29
    echo "error: mark $&count is missing"
    quit 1
  end
  let value = 1e30
  meas tran value find readback at=$&taken
  echo "read $&index $&taken $&value" >> records.txt
  let index = index + 1
end
.endc
.end
