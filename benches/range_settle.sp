BONSAM write buffer and array, zero written into every cell after a change of range
.include $ROOT/spice/bonsam_array.spice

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

xw vdd 0 inp inn wbp wbn vcm ibw fast bonsam_wbuf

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
xa vdd 0 wbp wbn vcm vcm vcm vcm vcm
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bonsam_array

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
  save xa.x0.ap xa.x0.bp xa.x0.an xa.x0.bn xa.x1.ap xa.x1.bp xa.x1.an xa.x1.bn xa.x2.ap xa.x2.bp xa.x2.an xa.x2.bn xa.x3.ap xa.x3.bp xa.x3.an xa.x3.bn xa.x4.ap xa.x4.bp xa.x4.an xa.x4.bn xa.x5.ap xa.x5.bp xa.x5.an xa.x5.bn xa.x6.ap xa.x6.bp xa.x6.an xa.x6.bn xa.x7.ap xa.x7.bp xa.x7.an xa.x7.bn xa.x8.ap xa.x8.bp xa.x8.an xa.x8.bn xa.x9.ap xa.x9.bp xa.x9.an xa.x9.bn xa.x10.ap xa.x10.bp xa.x10.an xa.x10.bn xa.x11.ap xa.x11.bp xa.x11.an xa.x11.bn xa.x12.ap xa.x12.bp xa.x12.an xa.x12.bn xa.x13.ap xa.x13.bp xa.x13.an xa.x13.bn xa.x14.ap xa.x14.bp xa.x14.an xa.x14.bn xa.x15.ap xa.x15.bp xa.x15.an xa.x15.bn
  tran 0.5n 280n
  foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let stored = v(xa.x{$cell}.ap) - v(xa.x{$cell}.bp) - v(xa.x{$cell}.an) + v(xa.x{$cell}.bn)
    let instant = 35n + 16n * $cell
    let value = 1e30
    meas tran value find stored at=$&instant
    echo "value {$direction}_{$cell} $&value" >> records.txt
  end
  destroy
end
.endc
.end
