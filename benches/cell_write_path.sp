write path of the sized cells: buffer output resistance and bandwidth to cell 0

* corner, write buffer, sized cell and wiring, written into the run folder by cell_sizes.py
.include corner.spice
.include buffer.spice
.include cell.spice
.include source.spice

vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibw vdd ibw 50u
vfast fast 0 {vdd}

* line input, 50 Ohm a side
vinp sp 0 dc 0.9 ac 0.5
vinn sn 0 dc 0.9 ac 0.5 180
rsp sp inp 50
rsn sn inn 50

xwrite vdd 0 inp inn wbp wbn vcm ibw fast bonsam_wbuf

* write bus wiring of the drawn core, from its extracted netlist
* Each bus has 132 fF to the supplies and read buses and 34 fF to the other
* bus, and 6.6 fF across each W of 20 um, which cacross scales with the width
* of W. The layout parasitics inside the buffer are left out.
cwire_p wbp 0 132f
cwire_n wbn 0 132f
cwire_buses wbp wbn 34f

* cell 0 tracking and 15 idle cells, read buses at vcm as under the readout reset
x0 vdd 0 wbp wbn vcm vcm vcm vcm vcm vdd vdd 0 bonsam_cell
x1 vdd 0 wbp wbn vcm vcm vcm vcm vcm 0 0 0 bonsam_cell
x2 vdd 0 wbp wbn vcm vcm vcm vcm vcm 0 0 0 bonsam_cell
x3 vdd 0 wbp wbn vcm vcm vcm vcm vcm 0 0 0 bonsam_cell
x4 vdd 0 wbp wbn vcm vcm vcm vcm vcm 0 0 0 bonsam_cell
x5 vdd 0 wbp wbn vcm vcm vcm vcm vcm 0 0 0 bonsam_cell
x6 vdd 0 wbp wbn vcm vcm vcm vcm vcm 0 0 0 bonsam_cell
x7 vdd 0 wbp wbn vcm vcm vcm vcm vcm 0 0 0 bonsam_cell
x8 vdd 0 wbp wbn vcm vcm vcm vcm vcm 0 0 0 bonsam_cell
x9 vdd 0 wbp wbn vcm vcm vcm vcm vcm 0 0 0 bonsam_cell
x10 vdd 0 wbp wbn vcm vcm vcm vcm vcm 0 0 0 bonsam_cell
x11 vdd 0 wbp wbn vcm vcm vcm vcm vcm 0 0 0 bonsam_cell
x12 vdd 0 wbp wbn vcm vcm vcm vcm vcm 0 0 0 bonsam_cell
x13 vdd 0 wbp wbn vcm vcm vcm vcm vcm 0 0 0 bonsam_cell
x14 vdd 0 wbp wbn vcm vcm vcm vcm vcm 0 0 0 bonsam_cell
x15 vdd 0 wbp wbn vcm vcm vcm vcm vcm 0 0 0 bonsam_cell

cacross_p0 wbp x0.ap {cacross}
cacross_n0 wbn x0.an {cacross}
cacross_p1 wbp x1.ap {cacross}
cacross_n1 wbn x1.an {cacross}
cacross_p2 wbp x2.ap {cacross}
cacross_n2 wbn x2.an {cacross}
cacross_p3 wbp x3.ap {cacross}
cacross_n3 wbn x3.an {cacross}
cacross_p4 wbp x4.ap {cacross}
cacross_n4 wbn x4.an {cacross}
cacross_p5 wbp x5.ap {cacross}
cacross_n5 wbn x5.an {cacross}
cacross_p6 wbp x6.ap {cacross}
cacross_n6 wbn x6.an {cacross}
cacross_p7 wbp x7.ap {cacross}
cacross_n7 wbn x7.an {cacross}
cacross_p8 wbp x8.ap {cacross}
cacross_n8 wbn x8.an {cacross}
cacross_p9 wbp x9.ap {cacross}
cacross_n9 wbn x9.an {cacross}
cacross_p10 wbp x10.ap {cacross}
cacross_n10 wbn x10.an {cacross}
cacross_p11 wbp x11.ap {cacross}
cacross_n11 wbn x11.an {cacross}
cacross_p12 wbp x12.ap {cacross}
cacross_n12 wbn x12.an {cacross}
cacross_p13 wbp x13.ap {cacross}
cacross_n13 wbn x13.an {cacross}
cacross_p14 wbp x14.ap {cacross}
cacross_n14 wbn x14.an {cacross}
cacross_p15 wbp x15.ap {cacross}
cacross_n15 wbn x15.an {cacross}

* output resistance probe, differential
iop 0 wbp dc 0 ac 0 0
ion 0 wbn dc 0 ac 0 180

.control
set num_threads=1
save wbp wbn x0.ap x0.bp x0.an x0.bn

* fast range, input to the cell 0 capacitors
ac dec 40 1meg 10g
let vcell = v(x0.ap)-v(x0.bp)-v(x0.an)+v(x0.bn)
let rel = db(vcell/vcell[0])
let bandwidth = -1
meas ac bandwidth when rel=-3.0103
echo "value fast_hz $&bandwidth" > records.txt

* closed-loop output resistance of each side, fast range
alter vinp acmag=0
alter vinn acmag=0
alter iop acmag=1
alter ion acmag=1
ac lin 1 1meg 1meg
let output = mag(v(wbp)-v(wbn))/2
echo "value output_ohm $&output" >> records.txt

* slow range
alter iop acmag=0
alter ion acmag=0
alter vinp acmag=0.5
alter vinn acmag=0.5
alter vfast dc=0
ac dec 40 1meg 10g
let vcell = v(x0.ap)-v(x0.bp)-v(x0.an)+v(x0.bn)
let rel = db(vcell/vcell[0])
let bandwidth = -1
meas ac bandwidth when rel=-3.0103
echo "value slow_hz $&bandwidth" >> records.txt
rusage cputime
.endc
.end
