readback settling of the second of two reads after a 1 V differential step
.include $ROOT/spice/bonsam_array.spice

.param tr=150p

* supplies and bias
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibr vdd ibr 10u
ibt vdd ibt 10u
vlo lo 0 0
vhi hi 0 {vdd}

* write bus: +0.5 V for cell 0, then -0.5 V for cell 1
vwp swp 0 pwl(0 1.15 17.5n 1.15 18.5n 0.65)
vwn swn 0 pwl(0 0.65 17.5n 0.65 18.5n 1.15)
rwp swp wbp 100
rwn swn wbn 100

* write strobes
vwr0 swr0 0 pwl(0 0 2n 0 {2n+tr} {vdd} 17.3n {vdd} {17.3n+tr} 0)
vsm0 ssm0 0 pwl(0 0 2n 0 {2n+tr} {vdd} 17n {vdd} {17n+tr} 0)
vwr1 swr1 0 pwl(0 0 19n 0 {19n+tr} {vdd} 34.3n {vdd} {34.3n+tr} 0)
vsm1 ssm1 0 pwl(0 0 19n 0 {19n+tr} {vdd} 34n {vdd} {34n+tr} 0)
rwr0 swr0 wr0 300
rsm0 ssm0 smp0 300
rwr1 swr1 wr1 300
rsm1 ssm1 smp1 300

* reset between reads, read cell 0 at 41 ns and cell 1 at 136 ns
vrs srs 0 pwl(0 {vdd} 40n {vdd} {40n+tr} 0 117n 0 {117n+tr} {vdd} 135n {vdd} {135n+tr} 0)
vrd0 srd0 0 pwl(0 0 41n 0 {41n+tr} {vdd} 116n {vdd} {116n+tr} 0)
vrd1 srd1 0 pwl(0 0 136n 0 {136n+tr} {vdd})
rrs srs rrst 300
rrd0 srd0 rd0 300
rrd1 srd1 rd1 300

* code 64, half off
rc0 lo c0 300
rc1 lo c1 300
rc2 lo c2 300
rc3 lo c3 300
rc4 lo c4 300
rc5 lo c5 300
rc6 hi c6 300
rhf lo half 300

xarr vdd 0 wbp wbn rop ron rip rin vcm
+ wr0 wr1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ smp0 smp1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ rd0 rd1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ bonsam_array
xra vdd 0 rip rin rop ron vcm ibr rrst itp itn bonsam_readamp
xdac vdd 0 itp itn c0 c1 c2 c3 c4 c5 c6 half ibt vcm bonsam_trimdac

* line load
cop rop 0 1p
con ron 0 1p

.control
set num_threads=1
save rop ron
tran 0.2n 440n

* read strobes as in the sources above
let s1 = 41.075n
let s2 = 136.075n

let vo = v(rop) - v(ron)
let a1 = s1 + 60n
let a2 = s2 + 60n
let ae = s2 + 45n
let af = s2 + 300n
let first = -99
let second = -99
let early = -99
let final = -99
meas tran first find vo at=$&a1
meas tran second find vo at=$&a2
meas tran early find vo at=$&ae
meas tran final find vo at=$&af
if first = -99 | second = -99 | early = -99 | final = -99
  echo "error: a read value is missing"
  quit 1
end

let err = 1000*abs(second - final)
let errearly = 1000*abs(early - final)
echo "error 45 ns after the strobe: $&errearly mV"
echo "settle_err_mv = $&err"
.endc
.end
