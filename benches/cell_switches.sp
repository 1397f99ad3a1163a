storage cell switches: on-resistance of W and S, cell capacitance and idle load

* corner and sized cell, written into the run folder by cell_sizes.py
.include corner.spice
.include cell.spice

vdd vdd 0 {vdd}
vcm vcm 0 0.9

* on-resistance with the cell tracking, 1 mV across each switch
vlevel level 0 dc 0.9 ac 1
vwrite_drop level xprobe.ap dc 1m
vsample_drop xprobe.bp vcm dc 1m
xprobe vdd 0 level vcm vcm vcm vcm vcm vcm vdd vdd 0 bonsam_cell

* idle cell on the write bus
vidle idle 0 dc 0.9 ac 1
xidle vdd 0 idle idle vcm vcm vcm vcm vcm 0 0 0 bonsam_cell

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

* W across the write swing, S at vcm
save i(vwrite_drop) i(vsample_drop)
dc vlevel 0.65 1.15 0.025
let write_ohm = 1m/abs(i(vwrite_drop))
let sample_ohm = 1m/abs(i(vsample_drop))
wrdata resistance.txt write_ohm sample_ohm

* cell capacitance through the closed switches, and the idle load on each bus
save i(vsample_drop) i(vidle)
ac lin 1 10meg 10meg
let cell = abs(imag(i(vsample_drop)))/(2*pi*10e6)
let idle = abs(imag(i(vidle)))/(2*pi*10e6)/2
echo "value cell_farad $&cell" > records.txt
echo "value idle_farad $&idle" >> records.txt

* threshold shifts of the nominal devices, against which the samples are taken
op
foreach device $devices
  let shift = @m.xprobe.{$device}.msky130_fd_pr__nfet_01v8_lvt[delvto]
  echo "value nominal_$device $&shift" >> records.txt
end
rusage cputime
.endc
.end
