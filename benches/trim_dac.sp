trim_dac trim range, one code step on held and fresh reads, and DNL at the major carries

* a fresh read must hold a few uV from slot to slot, which reltol 3e-4 does
* not: with it and a 2 ns step limit, the fresh code step of tt sample 1 moved
* by 2 % and its half step by 6 %
.option reltol=1e-4 klu

* a read leaves the bus charge of the amplifier input offset on the cell, so
* cell 0 is written with zero again at the start of every read slot
.param tr=150p
.param t1=2n t2=102n t3=202n t4=352n t5=452n t6=552n t7=652n t8=752n t9=852n
.param th={t3+19n+tr/2+62n}

* supplies and bias
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibw vdd ibw 50u
ibr vdd ibr 10u
ibt vdd ibt 10u
vlo lo 0 0

* zero input to the core's write buffer, 50 Ohm a side, fast range
vinp inp_source 0 0.9
vinn inn_source 0 0.9
rinp inp_source inp 50
rinn inn_source inn 50
vfast fast_source 0 {vdd}
rfast fast_source fast 300

* write cell 0, reset, then read it, once a slot
vwr swr 0 pwl(0 0
+ {t1} 0 {t1+tr} {vdd} {t1+15.3n} {vdd} {t1+15.3n+tr} 0
+ {t2} 0 {t2+tr} {vdd} {t2+15.3n} {vdd} {t2+15.3n+tr} 0
+ {t3} 0 {t3+tr} {vdd} {t3+15.3n} {vdd} {t3+15.3n+tr} 0
+ {t4} 0 {t4+tr} {vdd} {t4+15.3n} {vdd} {t4+15.3n+tr} 0
+ {t5} 0 {t5+tr} {vdd} {t5+15.3n} {vdd} {t5+15.3n+tr} 0
+ {t6} 0 {t6+tr} {vdd} {t6+15.3n} {vdd} {t6+15.3n+tr} 0
+ {t7} 0 {t7+tr} {vdd} {t7+15.3n} {vdd} {t7+15.3n+tr} 0
+ {t8} 0 {t8+tr} {vdd} {t8+15.3n} {vdd} {t8+15.3n+tr} 0
+ {t9} 0 {t9+tr} {vdd} {t9+15.3n} {vdd} {t9+15.3n+tr} 0)
vsm ssm 0 pwl(0 0
+ {t1} 0 {t1+tr} {vdd} {t1+15n} {vdd} {t1+15n+tr} 0
+ {t2} 0 {t2+tr} {vdd} {t2+15n} {vdd} {t2+15n+tr} 0
+ {t3} 0 {t3+tr} {vdd} {t3+15n} {vdd} {t3+15n+tr} 0
+ {t4} 0 {t4+tr} {vdd} {t4+15n} {vdd} {t4+15n+tr} 0
+ {t5} 0 {t5+tr} {vdd} {t5+15n} {vdd} {t5+15n+tr} 0
+ {t6} 0 {t6+tr} {vdd} {t6+15n} {vdd} {t6+15n+tr} 0
+ {t7} 0 {t7+tr} {vdd} {t7+15n} {vdd} {t7+15n+tr} 0
+ {t8} 0 {t8+tr} {vdd} {t8+15n} {vdd} {t8+15n+tr} 0
+ {t9} 0 {t9+tr} {vdd} {t9+15n} {vdd} {t9+15n+tr} 0)
vrs srs 0 pwl(0 {vdd} {t1+18n} {vdd} {t1+18n+tr} 0
+ {t2} 0 {t2+tr} {vdd} {t2+18n} {vdd} {t2+18n+tr} 0
+ {t3} 0 {t3+tr} {vdd} {t3+18n} {vdd} {t3+18n+tr} 0
+ {t4} 0 {t4+tr} {vdd} {t4+18n} {vdd} {t4+18n+tr} 0
+ {t5} 0 {t5+tr} {vdd} {t5+18n} {vdd} {t5+18n+tr} 0
+ {t6} 0 {t6+tr} {vdd} {t6+18n} {vdd} {t6+18n+tr} 0
+ {t7} 0 {t7+tr} {vdd} {t7+18n} {vdd} {t7+18n+tr} 0
+ {t8} 0 {t8+tr} {vdd} {t8+18n} {vdd} {t8+18n+tr} 0
+ {t9} 0 {t9+tr} {vdd} {t9+18n} {vdd} {t9+18n+tr} 0)
vrd srd 0 pwl(0 0
+ {t1+19n} 0 {t1+19n+tr} {vdd} {t2-5n} {vdd} {t2-5n+tr} 0
+ {t2+19n} 0 {t2+19n+tr} {vdd} {t3-5n} {vdd} {t3-5n+tr} 0
+ {t3+19n} 0 {t3+19n+tr} {vdd} {t4-5n} {vdd} {t4-5n+tr} 0
+ {t4+19n} 0 {t4+19n+tr} {vdd} {t5-5n} {vdd} {t5-5n+tr} 0
+ {t5+19n} 0 {t5+19n+tr} {vdd} {t6-5n} {vdd} {t6-5n+tr} 0
+ {t6+19n} 0 {t6+19n+tr} {vdd} {t7-5n} {vdd} {t7-5n+tr} 0
+ {t7+19n} 0 {t7+19n+tr} {vdd} {t8-5n} {vdd} {t8-5n+tr} 0
+ {t8+19n} 0 {t8+19n+tr} {vdd} {t9-5n} {vdd} {t9-5n+tr} 0
+ {t9+19n} 0 {t9+19n+tr} {vdd})
rwr swr wr0 300
rsm ssm smp0 300
rrs srs rrst 300
rrd srd rd0 300

* code: 0, 127, 63, then 64 during the held read, 64 on a fresh read, 64
* with the half step, then 31, 32, 95 and 96 for the major carries
vlow scl 0 pwl(0 0 {t2} 0 {t2+tr} {vdd} {th} {vdd} {th+tr} 0
+ {t6} 0 {t6+tr} {vdd} {t7} {vdd} {t7+tr} 0 {t8} 0 {t8+tr} {vdd} {t9} {vdd} {t9+tr} 0)
vb5 sc5 0 pwl(0 0 {t2} 0 {t2+tr} {vdd} {th} {vdd} {th+tr} 0
+ {t7} 0 {t7+tr} {vdd} {t8} {vdd} {t8+tr} 0 {t9} 0 {t9+tr} {vdd})
vmsb scm 0 pwl(0 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0 {th} 0 {th+tr} {vdd}
+ {t6} {vdd} {t6+tr} 0 {t8} 0 {t8+tr} {vdd})
rc0 scl c0 300
rc1 scl c1 300
rc2 scl c2 300
rc3 scl c3 300
rc4 scl c4 300
rc5 sc5 c5 300
rc6 scm c6 300
vhalf shf 0 pwl(0 0 {t5} 0 {t5+tr} {vdd} {t6} {vdd} {t6+tr} 0)
rhf shf half 300

xcore vdd 0 inp inn rop ron rip rin vcm ibw fast
+ wr0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ smp0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ rd0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ bonsam_core
xra vdd 0 rip rin rop ron vcm ibr rrst itp itn bonsam_readamp
xdac vdd 0 itp itn c0 c1 c2 c3 c4 c5 c6 half ibt vcm bonsam_trimdac

* line load
cop rop 0 1p
con ron 0 1p

.control
set num_threads=1
save rop ron
* at a 2 ns step limit every figure stays within 0.001 LSB, 0.1 % of a step
* and 0.001 mV of a run at 0.2 ns and reltol 1e-5 (tt samples 1 and 3)
tran 2n 940n

* read strobes and the held code change, as in the parameters above
let s1 = 21.075n
let s2 = 121.075n
let s3 = 221.075n
let th = 283.075n
let s4 = 371.075n
let s5 = 471.075n
let s6 = 571.075n
let s7 = 671.075n
let s8 = 771.075n
let s9 = 871.075n

let vo = v(rop) - v(ron)
let a1 = s1 + 60n
let a2 = s2 + 60n
let a3 = s3 + 60n
let ah = th + 60n
let a4 = s4 + 60n
let a5 = s5 + 60n
let a6 = s6 + 60n
let a7 = s7 + 60n
let a8 = s8 + 60n
let a9 = s9 + 60n
let v0 = -99
let v127 = -99
let v63 = -99
let v64h = -99
let v64f = -99
let v64half = -99
let v31 = -99
let v32 = -99
let v95 = -99
let v96 = -99
meas tran v0 find vo at=$&a1
meas tran v127 find vo at=$&a2
meas tran v63 find vo at=$&a3
meas tran v64h find vo at=$&ah
meas tran v64f find vo at=$&a4
meas tran v64half find vo at=$&a5
meas tran v31 find vo at=$&a6
meas tran v32 find vo at=$&a7
meas tran v95 find vo at=$&a8
meas tran v96 find vo at=$&a9
if v0 = -99 | v127 = -99 | v63 = -99 | v64h = -99 | v64f = -99 | v64half = -99 | v31 = -99 | v32 = -99 | v95 = -99 | v96 = -99
  echo "error: a read value is missing"
  quit 1
end

let range = 1000*(v127 - v0)
let held = 1000*(v64h - v63)
let fresh = 1000*(v64f - v63)
echo "range_mv = $&range"
echo "step_held_mv = $&held"
let step_mismatch = 100*abs(held - fresh)/abs(fresh)
let half_step = 1000*(v64half - v64f)
let half_ratio = half_step / fresh
echo "step_fresh_mv = $&fresh"
echo "step_mismatch_pct = $&step_mismatch"
echo "half_step_mv = $&half_step"
echo "half_ratio = $&half_ratio"

* dnl in lsb of the measured range, signed, and the largest magnitude
let lsb = (v127 - v0) / 127
let dnl_31 = (v32 - v31) / lsb - 1
let dnl_63 = (v64f - v63) / lsb - 1
let dnl_95 = (v96 - v95) / lsb - 1
let dnl_carry = abs(dnl_31)
if abs(dnl_63) > dnl_carry
  let dnl_carry = abs(dnl_63)
end
if abs(dnl_95) > dnl_carry
  let dnl_carry = abs(dnl_95)
end
echo "dnl_31_lsb = $&dnl_31"
echo "dnl_63_lsb = $&dnl_63"
echo "dnl_95_lsb = $&dnl_95"
echo "dnl_carry_lsb = $&dnl_carry"
.endc
.end
