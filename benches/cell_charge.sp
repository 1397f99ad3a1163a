storage cell switches: charge that S leaves on the cell, eight mismatch samples

* corner, sized cell and write source, written into the run folder by cell_sizes.py
.include corner.spice
.include cell.spice
.include source.spice

vdd vdd 0 {vdd}
vcm vcm 0 0.9

* strobes with the 150 ps edges and 200 Ohm drivers of the line, smp falling
* first and wr 0.3 ns later
* wr closes W again at 1.8 ns, so that the bus drives A back to its level
* while B holds its charge, and the read value can be taken from B alone
vwrite write 0 pwl(0 {vdd} 0.8n {vdd} 0.95n 0 1.8n 0 1.95n {vdd})
vsample sample 0 pwl(0 {vdd} 0.5n {vdd} 0.65n 0)

* zero input
vinput input 0 0.9

* eight mismatch samples, each with its own bus and drivers
* rsource is the closed-loop output resistance of the write buffer, and cbus
* the wiring and the 15 idle cells of the bus
rsource_p0 input bus_p0 {rsource}
rsource_n0 input bus_n0 {rsource}
cbus_p0 bus_p0 0 {cbus}
cbus_n0 bus_n0 0 {cbus}
cbuses0 bus_p0 bus_n0 {cbuses}
cacross_p0 bus_p0 xs0.ap {cacross}
cacross_n0 bus_n0 xs0.an {cacross}
rwrite0 write wr0 200
rsample0 sample smp0 200
xs0 vdd 0 bus_p0 bus_n0 vcm vcm vcm vcm vcm wr0 smp0 0 bonsam_cell

rsource_p1 input bus_p1 {rsource}
rsource_n1 input bus_n1 {rsource}
cbus_p1 bus_p1 0 {cbus}
cbus_n1 bus_n1 0 {cbus}
cbuses1 bus_p1 bus_n1 {cbuses}
cacross_p1 bus_p1 xs1.ap {cacross}
cacross_n1 bus_n1 xs1.an {cacross}
rwrite1 write wr1 200
rsample1 sample smp1 200
xs1 vdd 0 bus_p1 bus_n1 vcm vcm vcm vcm vcm wr1 smp1 0 bonsam_cell

rsource_p2 input bus_p2 {rsource}
rsource_n2 input bus_n2 {rsource}
cbus_p2 bus_p2 0 {cbus}
cbus_n2 bus_n2 0 {cbus}
cbuses2 bus_p2 bus_n2 {cbuses}
cacross_p2 bus_p2 xs2.ap {cacross}
cacross_n2 bus_n2 xs2.an {cacross}
rwrite2 write wr2 200
rsample2 sample smp2 200
xs2 vdd 0 bus_p2 bus_n2 vcm vcm vcm vcm vcm wr2 smp2 0 bonsam_cell

rsource_p3 input bus_p3 {rsource}
rsource_n3 input bus_n3 {rsource}
cbus_p3 bus_p3 0 {cbus}
cbus_n3 bus_n3 0 {cbus}
cbuses3 bus_p3 bus_n3 {cbuses}
cacross_p3 bus_p3 xs3.ap {cacross}
cacross_n3 bus_n3 xs3.an {cacross}
rwrite3 write wr3 200
rsample3 sample smp3 200
xs3 vdd 0 bus_p3 bus_n3 vcm vcm vcm vcm vcm wr3 smp3 0 bonsam_cell

rsource_p4 input bus_p4 {rsource}
rsource_n4 input bus_n4 {rsource}
cbus_p4 bus_p4 0 {cbus}
cbus_n4 bus_n4 0 {cbus}
cbuses4 bus_p4 bus_n4 {cbuses}
cacross_p4 bus_p4 xs4.ap {cacross}
cacross_n4 bus_n4 xs4.an {cacross}
rwrite4 write wr4 200
rsample4 sample smp4 200
xs4 vdd 0 bus_p4 bus_n4 vcm vcm vcm vcm vcm wr4 smp4 0 bonsam_cell

rsource_p5 input bus_p5 {rsource}
rsource_n5 input bus_n5 {rsource}
cbus_p5 bus_p5 0 {cbus}
cbus_n5 bus_n5 0 {cbus}
cbuses5 bus_p5 bus_n5 {cbuses}
cacross_p5 bus_p5 xs5.ap {cacross}
cacross_n5 bus_n5 xs5.an {cacross}
rwrite5 write wr5 200
rsample5 sample smp5 200
xs5 vdd 0 bus_p5 bus_n5 vcm vcm vcm vcm vcm wr5 smp5 0 bonsam_cell

rsource_p6 input bus_p6 {rsource}
rsource_n6 input bus_n6 {rsource}
cbus_p6 bus_p6 0 {cbus}
cbus_n6 bus_n6 0 {cbus}
cbuses6 bus_p6 bus_n6 {cbuses}
cacross_p6 bus_p6 xs6.ap {cacross}
cacross_n6 bus_n6 xs6.an {cacross}
rwrite6 write wr6 200
rsample6 sample smp6 200
xs6 vdd 0 bus_p6 bus_n6 vcm vcm vcm vcm vcm wr6 smp6 0 bonsam_cell

rsource_p7 input bus_p7 {rsource}
rsource_n7 input bus_n7 {rsource}
cbus_p7 bus_p7 0 {cbus}
cbus_n7 bus_n7 0 {cbus}
cbuses7 bus_p7 bus_n7 {cbuses}
cacross_p7 bus_p7 xs7.ap {cacross}
cacross_n7 bus_n7 xs7.an {cacross}
rwrite7 write wr7 200
rsample7 sample smp7 200
xs7 vdd 0 bus_p7 bus_n7 vcm vcm vcm vcm vcm wr7 smp7 0 bonsam_cell

.csparam dummy_width = {dummy_width}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
set devices = ( xms1 xms2 )
if dummy_width > 0
  set devices = ( xms1 xms2 xmd1 xmd2 )
end

save xs0.ap xs0.an xs0.bp xs0.bn xs1.ap xs1.an xs1.bp xs1.bn
save xs2.ap xs2.an xs2.bp xs2.bn xs3.ap xs3.an xs3.bp xs3.bn
save xs4.ap xs4.an xs4.bp xs4.bn xs5.ap xs5.an xs5.bp xs5.bn
save xs6.ap xs6.an xs6.bp xs6.bn xs7.ap xs7.an xs7.bp xs7.bn

* a 10 ps step kept eight samples within 0.3 uV of a run at reltol 1e-5
tran 10p 3.8n
wrdata cells.txt xs0.ap xs0.an xs0.bp xs0.bn xs1.ap xs1.an xs1.bp xs1.bn
+ xs2.ap xs2.an xs2.bp xs2.bn xs3.ap xs3.an xs3.bp xs3.bn
+ xs4.ap xs4.an xs4.bp xs4.bn xs5.ap xs5.an xs5.bp xs5.bn
+ xs6.ap xs6.an xs6.bp xs6.bn xs7.ap xs7.an xs7.bp xs7.bn

echo "value samples 8" > records.txt
let index = 0
while index < 8
  set cell = "xs$&index"
  foreach device $devices
    let shift = @m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8_lvt[delvto]
    echo "value {$cell}_$device $&shift" >> records.txt
  end
  let index = index + 1
end
rusage cputime
.endc
.end
