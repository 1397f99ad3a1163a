BONSAM write buffer and readout amplifier common mode after a supply ramp from zero
.include spice/bonsam_line.spice

* supply, reference and bias currents ramp up together in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vcm_source vcm_source 0 pwl(0 0 1u 0.9)
rvcm vcm_source vcm 10
ibw vdd ibw pwl(0 0 1u 50u)
ibr vdd ibr pwl(0 0 1u 10u)
ibt vdd ibt pwl(0 0 1u 10u)

* cells idle, readout in reset, fast range, code 64; the control lines follow the supply
xline vdd 0 inp inn outp outn vcm ibw ibr ibt vdd
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ vdd low low low low low low low vdd low low cmp
+ bonsam_line
vlow low 0 0

vinp inp_source 0 pwl(0 0 1u 0.9)
vinn inn_source 0 pwl(0 0 1u 0.9)
rinp inp_source inp 50
rinn inn_source inn 50

cloadp outp 0 1p
cloadn outn 0 1p

.option klu
.tran 1n 3u

.control
set num_threads=1
save v(vcm) v(outp) v(outn) v(xline.xcore.wbp) v(xline.xcore.wbn)
run
rusage cputime
let write_cm = (v(xline.xcore.wbp) + v(xline.xcore.wbn)) / 2 - v(vcm)
let read_cm = (v(outp) + v(outn)) / 2 - v(vcm)
let write_err = 1e30
let read_err = 1e30
meas tran write_err find write_cm at=3u
meas tran read_err find read_cm at=3u
if (write_err > 1e29) | (read_err > 1e29)
  echo "error: common mode not measured"
  quit 1
end
let write_cm_err_mv = 1000 * abs(write_err)
let read_cm_err_mv = 1000 * abs(read_err)
echo "write_cm_err_mv = $&write_cm_err_mv"
echo "read_cm_err_mv = $&read_cm_err_mv"
.endc
.end
