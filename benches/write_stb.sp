write buffer loop stability on the drawn core

* supplies and bias
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibw vdd ibw 50u

* line input, 50 Ohm a side
vinp sp 0 0.9
vinn sn 0 0.9
rsp sp inp 50
rsn sn inn 50

* range select
vfast fsrc 0 {vdd}
rfast fsrc fast 300

* cell 0 tracking and 15 idle cells, read buses at vcm as under the readout reset
vstrobe son 0 {vdd}
rwr0 son wr0 300
rsmp0 son smp0 300
xc vdd 0 inp inn vcm vcm vcm vcm vcm ibw fast
+ wr0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ smp0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bonsam_core

* The closed differential loop T/(1 + T) of a two-pole loop with 60 degrees
* of phase margin peaks 0.28 dB above its low-frequency value; the peaking is
* printed because this loop holds its phase near -105 degrees over a decade
* below crossover, where the margin at crossover does not show it.
* The loops are opened in the arithmetic rather than in the circuit, so bias and loading stay
* as in the line. Ac currents go in turn into the loop input node (gp and gn for the differential
* loop, ocm for the common-mode loop) and into the outputs. The 2x2 impedance matrix of the two
* nodes is inverted, and the return ratio of the forward transadmittance is
* T = (Yog - Ygo)(-Ygo)/(Ygg Yoo - Ygo^2). The core labels gp, gn and ocm of its buffer in the
* drawing, so that these nodes keep their names in the extracted netlist.
igp 0 xc.xwrite.gp dc 0 ac 0 0
ign 0 xc.xwrite.gn dc 0 ac 0 180
icm 0 xc.xwrite.ocm dc 0 ac 0 0
iop 0 xc.wbp dc 0 ac 0 0
ion 0 xc.wbn dc 0 ac 0 180

.control
set num_threads=1
save vdd xc.wbp xc.wbn xc.xwrite.gp xc.xwrite.gn xc.xwrite.ocm
op
let supply = v(vdd)
set supply = $&supply

* fast range
alter vfast dc=$supply

* differential loop
alter igp acmag=0.5
alter ign acmag=0.5
ac dec 20 1k 10g
let zgg = v(xc.xwrite.gp)-v(xc.xwrite.gn)
let zog = v(xc.wbp)-v(xc.wbn)
set gate = $curplot
alter igp acmag=0
alter ign acmag=0
alter iop acmag=0.5
alter ion acmag=0.5
alter ion acphase=180
ac dec 20 1k 10g
alter iop acmag=0
alter ion acmag=0
let zgo = v(xc.xwrite.gp)-v(xc.xwrite.gn)
let zoo = v(xc.wbp)-v(xc.wbn)
let det = {$gate}.zgg*zoo - zgo*{$gate}.zog
let ygg = zoo/det
let yoo = {$gate}.zgg/det
let ygo = -zgo/det
let yog = -{$gate}.zog/det
let t = (yog-ygo)*(-ygo)/(ygg*yoo-ygo*ygo)
let tdb = db(t)
let tph = 180/pi*cph(t)
let ph = 1000
meas ac ph find tph when tdb=0
if ph > 999 | real(t[0]) < 1
  echo "error: fast differential loop not measured"
  quit 1
end
let pm = 180+ph
set pm_dm_fast = $&pm
let closed = db(t/(1+t))
let peak = vecmax(closed) - closed[0]
set peak_fast = $&peak
let lg = abs(t[0])
set lg_fast = $&lg

* common-mode loop
alter icm acmag=1
ac dec 20 1k 10g
let zgg = v(xc.xwrite.ocm)
let zog = (v(xc.wbp)+v(xc.wbn))/2
set gate = $curplot
alter icm acmag=0
alter iop acmag=0.5
alter ion acmag=0.5
alter ion acphase=0
ac dec 20 1k 10g
alter iop acmag=0
alter ion acmag=0
let zgo = v(xc.xwrite.ocm)
let zoo = (v(xc.wbp)+v(xc.wbn))/2
let det = {$gate}.zgg*zoo - zgo*{$gate}.zog
let ygg = zoo/det
let yoo = {$gate}.zgg/det
let ygo = -zgo/det
let yog = -{$gate}.zog/det
let t = (yog-ygo)*(-ygo)/(ygg*yoo-ygo*ygo)
let tdb = db(t)
let tph = 180/pi*cph(t)
let ph = 1000
meas ac ph find tph when tdb=0
if ph > 999 | real(t[0]) < 1
  echo "error: fast common-mode loop not measured"
  quit 1
end
let pm = 180+ph
set pm_cm_fast = $&pm

* slow range
alter vfast dc=0

* differential loop
alter igp acmag=0.5
alter ign acmag=0.5
ac dec 20 1k 10g
let zgg = v(xc.xwrite.gp)-v(xc.xwrite.gn)
let zog = v(xc.wbp)-v(xc.wbn)
set gate = $curplot
alter igp acmag=0
alter ign acmag=0
alter iop acmag=0.5
alter ion acmag=0.5
alter ion acphase=180
ac dec 20 1k 10g
alter iop acmag=0
alter ion acmag=0
let zgo = v(xc.xwrite.gp)-v(xc.xwrite.gn)
let zoo = v(xc.wbp)-v(xc.wbn)
let det = {$gate}.zgg*zoo - zgo*{$gate}.zog
let ygg = zoo/det
let yoo = {$gate}.zgg/det
let ygo = -zgo/det
let yog = -{$gate}.zog/det
let t = (yog-ygo)*(-ygo)/(ygg*yoo-ygo*ygo)
let tdb = db(t)
let tph = 180/pi*cph(t)
let ph = 1000
meas ac ph find tph when tdb=0
if ph > 999 | real(t[0]) < 1
  echo "error: slow differential loop not measured"
  quit 1
end
let pm = 180+ph
set pm_dm_slow = $&pm
let closed = db(t/(1+t))
let peak = vecmax(closed) - closed[0]
set peak_slow = $&peak
let lg = abs(t[0])
set lg_slow = $&lg

* common-mode loop
alter icm acmag=1
ac dec 20 1k 10g
let zgg = v(xc.xwrite.ocm)
let zog = (v(xc.wbp)+v(xc.wbn))/2
set gate = $curplot
alter icm acmag=0
alter iop acmag=0.5
alter ion acmag=0.5
alter ion acphase=0
ac dec 20 1k 10g
alter iop acmag=0
alter ion acmag=0
let zgo = v(xc.xwrite.ocm)
let zoo = (v(xc.wbp)+v(xc.wbn))/2
let det = {$gate}.zgg*zoo - zgo*{$gate}.zog
let ygg = zoo/det
let yoo = {$gate}.zgg/det
let ygo = -zgo/det
let yog = -{$gate}.zog/det
let t = (yog-ygo)*(-ygo)/(ygg*yoo-ygo*ygo)
let tdb = db(t)
let tph = 180/pi*cph(t)
let ph = 1000
meas ac ph find tph when tdb=0
if ph > 999 | real(t[0]) < 1
  echo "error: slow common-mode loop not measured"
  quit 1
end
let pm = 180+ph
set pm_cm_slow = $&pm

* the worse range is picked by benches/figures.py
echo "value pm_dm_fast_deg $pm_dm_fast" > records.txt
echo "value pm_dm_slow_deg $pm_dm_slow" >> records.txt
echo "value pm_cm_fast_deg $pm_cm_fast" >> records.txt
echo "value pm_cm_slow_deg $pm_cm_slow" >> records.txt
echo "value peaking_fast_db $peak_fast" >> records.txt
echo "value peaking_slow_db $peak_slow" >> records.txt
echo "pm_dm_fast_deg = $pm_dm_fast"
echo "pm_dm_slow_deg = $pm_dm_slow"
echo "pm_cm_fast_deg = $pm_cm_fast"
echo "pm_cm_slow_deg = $pm_cm_slow"
echo "return_ratio_fast = $lg_fast"
echo "return_ratio_slow = $lg_slow"
.endc
.end
