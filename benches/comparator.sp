bonsam comparator offset and decision time

* ramps of ncyc cycles and half span vr about cb (swap 0) and cc (swap 1)
.param vr=25m cb=0 cc=0 cd=0
.param ncyc=50 tper=20n thigh=10n tedge0=5n
.param tb0=100n
.param tb1='tb0 + ncyc*tper'
.param tc0='tb1 + 40n'
.param tc1='tc0 + 20n'
.param tc2='tc1 + ncyc*tper'
.param tstop='tc2 + 30n'
.csparam tper={tper}
.csparam tedge0={tedge0}
.csparam tb0={tb0}
.csparam tc1={tc1}
.csparam tstop={tstop}
.csparam vsupply={vdd}

vsup vdd 0 {vdd}
vgnd vss 0 0
vcm cm 0 0.9

* two decisions about cd (25 ns and 65 ns), then a ramp in each swap state
* each side carries half the difference
vrp rp cm pwl(0 '(cd-5m)/2' 15n '(cd-5m)/2' 15.1n '(cd+0.25m)/2' 35n '(cd+0.25m)/2' 35.1n '(cd+5m)/2'
+ 55n '(cd+5m)/2' 55.1n '(cd-0.25m)/2' 75n '(cd-0.25m)/2' 75.1n '(cb-vr)/2' tb0 '(cb-vr)/2' tb1 '(cb+vr)/2'
+ tc0 '(cb+vr)/2' 'tc0+0.1n' '(cc-vr)/2' tc1 '(cc-vr)/2' tc2 '(cc+vr)/2')
vrn rn cm pwl(0 '-(cd-5m)/2' 15n '-(cd-5m)/2' 15.1n '-(cd+0.25m)/2' 35n '-(cd+0.25m)/2' 35.1n '-(cd+5m)/2'
+ 55n '-(cd+5m)/2' 55.1n '-(cd-0.25m)/2' 75n '-(cd-0.25m)/2' 75.1n '-(cb-vr)/2' tb0 '-(cb-vr)/2' tb1 '-(cb+vr)/2'
+ tc0 '-(cb+vr)/2' 'tc0+0.1n' '-(cc-vr)/2' tc1 '-(cc-vr)/2' tc2 '-(cc+vr)/2')

* readout amplifier outputs, 1 kOhm and 1 pF a side
rsp rp inp 1k
rsn rn inn 1k
cinp inp vss 1p
cinn inn vss 1p

vck ckin 0 pulse(0 {vdd} {tedge0} 150p 150p {thigh} {tper})
rck ckin cclk 300
vsw swin 0 pwl(0 0 tc0 0 'tc0+150p' {vdd})
rsw swin swap 300

xdut vdd vss inp inn swap cclk cmp bonsam_comparator
ccmp cmp vss 10f

.control
set num_threads=1
save v(inp) v(inn) v(rp) v(rn) v(cclk) v(cmp)
let vh = vsupply/2
let bad = 0

* coarse ramps, 1 mV a cycle, then fine ramps, 0.03 mV a cycle, about the coarse trip points
let pass = 0
while pass < 2
  tran 0.5n $&tstop
  let vin = v(inp) - v(inn)

  * swap 0, cmp rises at the first edge past the trip point
  let t_rise = -1
  meas tran t_rise when v(cmp)=$&vh rise=1 td=$&tb0
  let k = floor((t_rise - tedge0)/tper)
  let t_hi = tedge0 + k*tper
  let t_lo = t_hi - tper
  let v_hi = 1
  let v_lo = 1
  meas tran v_hi find vin at=$&t_hi
  meas tran v_lo find vin at=$&t_lo
  let trip0 = (v_hi + v_lo)/2
  if t_rise < tb0 | v_hi = 1 | v_lo = 1
    echo "error: no trip point at swap 0"
    let bad = 1
  end

  * swap 1, cmp falls at minus the offset
  let t_fall = -1
  meas tran t_fall when v(cmp)=$&vh fall=1 td=$&tc1
  let k = floor((t_fall - tedge0)/tper)
  let t_hi = tedge0 + k*tper
  let t_lo = t_hi - tper
  let v_hi = 1
  let v_lo = 1
  meas tran v_hi find vin at=$&t_hi
  meas tran v_lo find vin at=$&t_lo
  let trip1 = (v_hi + v_lo)/2
  if t_fall < tc1 | v_hi = 1 | v_lo = 1
    echo "error: no trip point at swap 1"
    let bad = 1
  end

  if bad = 1
    quit 1
  end
  if pass = 0
    * kickback on the 1 pF loads over one settled cycle of the coarse run
    let kick = vin - v(rp) + v(rn)
    let kick_max = 1
    let kick_min = 1
    meas tran kick_max max kick from=84n to=104n
    meas tran kick_min min kick from=84n to=104n
    if kick_max = 1 | kick_min = 1
      echo "error: no kickback measure"
      quit 1
    end
    let kick_mv = abs(kick_max)*1e3
    if abs(kick_min) > abs(kick_max)
      let kick_mv = abs(kick_min)*1e3
    end
    set kick_mv = "$&kick_mv"
    alterparam vr = 0.75m
    alterparam cb = $&trip0
    alterparam cc = $&trip1
    reset
  end
  let pass = pass + 1
end

let trip_mv = trip0*1e3
let trip_swap_mv = trip1*1e3
set trip_mv = "$&trip_mv"
set trip_swap_mv = "$&trip_swap_mv"

* decision time, 0.25 mV either side of the trip point at swap 0
alterparam cd = $&trip0
reset
tran 0.1n 80n
let t_ck1 = -1
let t_up = -1
let t_ck2 = -1
let t_down = -1
meas tran t_ck1 when v(cclk)=$&vh rise=1 td=20n
meas tran t_up when v(cmp)=$&vh rise=1 td=20n
meas tran t_ck2 when v(cclk)=$&vh rise=1 td=60n
meas tran t_down when v(cmp)=$&vh fall=1 td=60n
if t_ck1 < 0 | t_up < t_ck1 | t_ck2 < 0 | t_down < t_ck2
  echo "error: no decision at 0.25 mV overdrive"
  quit 1
end
let decide_rise_ns = (t_up - t_ck1)*1e9
let decide_fall_ns = (t_down - t_ck2)*1e9

* the slower edge and the swap residual are computed by benches/figures.py
echo "value trip_mv $trip_mv" > records.txt
echo "value trip_swap_mv $trip_swap_mv" >> records.txt
echo "value decide_rise_ns $&decide_rise_ns" >> records.txt
echo "value decide_fall_ns $&decide_fall_ns" >> records.txt
echo "kick_mv = $kick_mv"
quit 0
.endc
.end
