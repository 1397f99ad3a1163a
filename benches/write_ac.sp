write path bandwidth and slow-range current

* supplies, with a probed branch for the write buffer
vdd vdd 0 {vdd}
vwb vdd vdd_wb 0
vcm vcm 0 0.9
ibw vdd ibw 50u

* line input, 50 Ohm a side
vinp sp 0 dc 0.9 ac 0.5
vinn sn 0 dc 0.9 ac -0.5
rsp sp inp 50
rsn sn inn 50

* range select, fast falling at 300 ns in the transient
vfast fsrc 0 dc {vdd} pwl(0 {vdd} 300n {vdd} 300.2n 0)
rfast fsrc fast 300

* cell 0 tracking and 15 idle cells, read buses at vcm as under the readout reset
vstrobe son 0 {vdd}
rwr0 son wr0 300
rsmp0 son smp0 300
xc vdd_wb 0 inp inn vcm vcm vcm vcm vcm ibw fast
+ wr0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ smp0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bonsam_core

.option klu

.control
set num_threads=1
save i(vwb) v(vdd)

* supply current of each range
tran 0.5n 600n
let ifast = -1
let islow = -1
meas tran ifast avg i(vwb) from=200n to=300n
meas tran islow avg i(vwb) from=500n to=600n
if ifast > 0 & islow > 0
  let slow_pct = 100*islow/ifast
  set slow_pct = $&slow_pct
else
  echo "error: supply current not measured"
  quit 1
end
let supply = v(vdd)[0]
set supply = $&supply

* bandwidth to the cell 0 capacitors
save v(xc.x0.ap) v(xc.x0.bp) v(xc.x0.an) v(xc.x0.bn)
alter vfast dc=$supply
ac dec 40 100k 10g
let vcell = v(xc.x0.ap)-v(xc.x0.bp)-v(xc.x0.an)+v(xc.x0.bn)
let rel = db(vcell/vcell[0])
let bw = -1
meas ac bw when rel=-3.0103
if bw > 0
  let bw = bw/1e6
  set bw_fast = $&bw
  wrdata response_fast.txt rel
else
  echo "error: fast bandwidth not measured"
  quit 1
end

alter vfast dc=0
ac dec 40 100k 10g
let vcell = v(xc.x0.ap)-v(xc.x0.bp)-v(xc.x0.an)+v(xc.x0.bn)
let rel = db(vcell/vcell[0])
let bw = -1
meas ac bw when rel=-3.0103
if bw > 0
  let bw = bw/1e6
  set bw_slow = $&bw
  wrdata response_slow.txt rel
else
  echo "error: slow bandwidth not measured"
  quit 1
end

echo "bw_fast_mhz = $bw_fast"
echo "bw_slow_mhz = $bw_slow"
echo "slow_current_pct = $slow_pct"
.endc
.end
