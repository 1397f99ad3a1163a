BONSAM core, zero written into every cell after a change of range

vdd vdd 0 {vdd}
vcm_source vcm_source 0 0.9
rvcm vcm_source vcm 10
ibw vdd ibw 50u

* Without mismatch the buffer is symmetric and every stored value is zero, so
* the rows of this bench run on mismatch samples.

* zero input, 50 Ohm a side
vinp inp_source 0 0.9
vinn inn_source 0 0.9
rinp inp_source inp 50
rinn inn_source inn 50

* The range changes at 20 ns, from the level that start gives (1 fast, 0 slow) to
* the other one. Each edge takes 150 ps and each line has 200 Ohm of driver.
.param start=1
vfast fast_source 0 pwl(0 {start*vdd} 20n {start*vdd} 20.15n {(1-start)*vdd})
rfast fast_source fast 200

* Cell k tracks from 20 + 16k ns and is sampled 15 ns later, where smp falls
* through half its swing, and wr falls 0.3 ns after smp. Read buses at vcm as
* under the readout reset.
vwr0 wr0_source 0 pwl(0 0 20n 0 20.15n {vdd} 35.225n {vdd} 35.375n 0)
vsmp0 smp0_source 0 pwl(0 0 20n 0 20.15n {vdd} 34.925n {vdd} 35.075n 0)
rwr0 wr0_source wr0 200
rsmp0 smp0_source smp0 200
vwr1 wr1_source 0 pwl(0 0 36n 0 36.15n {vdd} 51.225n {vdd} 51.375n 0)
vsmp1 smp1_source 0 pwl(0 0 36n 0 36.15n {vdd} 50.925n {vdd} 51.075n 0)
rwr1 wr1_source wr1 200
rsmp1 smp1_source smp1 200
vwr2 wr2_source 0 pwl(0 0 52n 0 52.15n {vdd} 67.225n {vdd} 67.375n 0)
vsmp2 smp2_source 0 pwl(0 0 52n 0 52.15n {vdd} 66.925n {vdd} 67.075n 0)
rwr2 wr2_source wr2 200
rsmp2 smp2_source smp2 200
vwr3 wr3_source 0 pwl(0 0 68n 0 68.15n {vdd} 83.225n {vdd} 83.375n 0)
vsmp3 smp3_source 0 pwl(0 0 68n 0 68.15n {vdd} 82.925n {vdd} 83.075n 0)
rwr3 wr3_source wr3 200
rsmp3 smp3_source smp3 200
vwr4 wr4_source 0 pwl(0 0 84n 0 84.15n {vdd} 99.225n {vdd} 99.375n 0)
vsmp4 smp4_source 0 pwl(0 0 84n 0 84.15n {vdd} 98.925n {vdd} 99.075n 0)
rwr4 wr4_source wr4 200
rsmp4 smp4_source smp4 200
vwr5 wr5_source 0 pwl(0 0 100n 0 100.15n {vdd} 115.225n {vdd} 115.375n 0)
vsmp5 smp5_source 0 pwl(0 0 100n 0 100.15n {vdd} 114.925n {vdd} 115.075n 0)
rwr5 wr5_source wr5 200
rsmp5 smp5_source smp5 200
vwr6 wr6_source 0 pwl(0 0 116n 0 116.15n {vdd} 131.225n {vdd} 131.375n 0)
vsmp6 smp6_source 0 pwl(0 0 116n 0 116.15n {vdd} 130.925n {vdd} 131.075n 0)
rwr6 wr6_source wr6 200
rsmp6 smp6_source smp6 200
vwr7 wr7_source 0 pwl(0 0 132n 0 132.15n {vdd} 147.225n {vdd} 147.375n 0)
vsmp7 smp7_source 0 pwl(0 0 132n 0 132.15n {vdd} 146.925n {vdd} 147.075n 0)
rwr7 wr7_source wr7 200
rsmp7 smp7_source smp7 200
vwr8 wr8_source 0 pwl(0 0 148n 0 148.15n {vdd} 163.225n {vdd} 163.375n 0)
vsmp8 smp8_source 0 pwl(0 0 148n 0 148.15n {vdd} 162.925n {vdd} 163.075n 0)
rwr8 wr8_source wr8 200
rsmp8 smp8_source smp8 200
vwr9 wr9_source 0 pwl(0 0 164n 0 164.15n {vdd} 179.225n {vdd} 179.375n 0)
vsmp9 smp9_source 0 pwl(0 0 164n 0 164.15n {vdd} 178.925n {vdd} 179.075n 0)
rwr9 wr9_source wr9 200
rsmp9 smp9_source smp9 200
vwr10 wr10_source 0 pwl(0 0 180n 0 180.15n {vdd} 195.225n {vdd} 195.375n 0)
vsmp10 smp10_source 0 pwl(0 0 180n 0 180.15n {vdd} 194.925n {vdd} 195.075n 0)
rwr10 wr10_source wr10 200
rsmp10 smp10_source smp10 200
vwr11 wr11_source 0 pwl(0 0 196n 0 196.15n {vdd} 211.225n {vdd} 211.375n 0)
vsmp11 smp11_source 0 pwl(0 0 196n 0 196.15n {vdd} 210.925n {vdd} 211.075n 0)
rwr11 wr11_source wr11 200
rsmp11 smp11_source smp11 200
vwr12 wr12_source 0 pwl(0 0 212n 0 212.15n {vdd} 227.225n {vdd} 227.375n 0)
vsmp12 smp12_source 0 pwl(0 0 212n 0 212.15n {vdd} 226.925n {vdd} 227.075n 0)
rwr12 wr12_source wr12 200
rsmp12 smp12_source smp12 200
vwr13 wr13_source 0 pwl(0 0 228n 0 228.15n {vdd} 243.225n {vdd} 243.375n 0)
vsmp13 smp13_source 0 pwl(0 0 228n 0 228.15n {vdd} 242.925n {vdd} 243.075n 0)
rwr13 wr13_source wr13 200
rsmp13 smp13_source smp13 200
vwr14 wr14_source 0 pwl(0 0 244n 0 244.15n {vdd} 259.225n {vdd} 259.375n 0)
vsmp14 smp14_source 0 pwl(0 0 244n 0 244.15n {vdd} 258.925n {vdd} 259.075n 0)
rwr14 wr14_source wr14 200
rsmp14 smp14_source smp14 200
vwr15 wr15_source 0 pwl(0 0 260n 0 260.15n {vdd} 275.225n {vdd} 275.375n 0)
vsmp15 smp15_source 0 pwl(0 0 260n 0 260.15n {vdd} 274.925n {vdd} 275.075n 0)
rwr15 wr15_source wr15 200
rsmp15 smp15_source smp15 200
xc vdd 0 inp inn vcm vcm vcm vcm vcm ibw fast
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bonsam_core

.option klu

* the plates carry the flattened names of the core's extracted netlist, because
* the cell number is filled in at run time

.control
set num_threads=1
let supply = @vdd[dc]
echo "supply $&supply" > records.txt
foreach start 1 0
  if $start = 1
    set direction = to_slow
  else
    set direction = to_fast
  end
  alterparam start=$start
  reset
  save xc.x0_ap xc.x0_bp xc.x0_an xc.x0_bn xc.x1_ap xc.x1_bp xc.x1_an xc.x1_bn xc.x2_ap xc.x2_bp xc.x2_an xc.x2_bn xc.x3_ap xc.x3_bp xc.x3_an xc.x3_bn xc.x4_ap xc.x4_bp xc.x4_an xc.x4_bn xc.x5_ap xc.x5_bp xc.x5_an xc.x5_bn xc.x6_ap xc.x6_bp xc.x6_an xc.x6_bn xc.x7_ap xc.x7_bp xc.x7_an xc.x7_bn xc.x8_ap xc.x8_bp xc.x8_an xc.x8_bn xc.x9_ap xc.x9_bp xc.x9_an xc.x9_bn xc.x10_ap xc.x10_bp xc.x10_an xc.x10_bn xc.x11_ap xc.x11_bp xc.x11_an xc.x11_bn xc.x12_ap xc.x12_bp xc.x12_an xc.x12_bn xc.x13_ap xc.x13_bp xc.x13_an xc.x13_bn xc.x14_ap xc.x14_bp xc.x14_an xc.x14_bn xc.x15_ap xc.x15_bp xc.x15_an xc.x15_bn
  tran 0.5n 280n
  foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let stored = v(xc.x{$cell}_ap) - v(xc.x{$cell}_bp) - v(xc.x{$cell}_an) + v(xc.x{$cell}_bn)
    let instant = 35n + 16n * $cell
    let value = 1e30
    meas tran value find stored at=$&instant
    echo "value {$direction}_{$cell} $&value" >> records.txt
  end
  destroy
end
.endc
.end
