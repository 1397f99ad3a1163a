BONSAM write buffer transfer over the 1 V differential span in both ranges

vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibw vdd ibw 50u

* line input, 50 Ohm a side, stepped as one differential source
vdiff diff 0 0
binp sp 0 v=0.9+v(diff)/2
binn sn 0 v=0.9-v(diff)/2
rsp sp inp 50
rsn sn inn 50

vfast fsrc 0 {vdd}
rfast fsrc fast 300

xw vdd 0 inp inn wbp wbn vcm ibw fast bonsam_wbuf

* The array draws no dc current and the tracked cell holds the bus less vcm,
* so the buffer is simulated alone, from its schematic, where the device
* currents can be read. Each side's folding branch is its NMOS cascode (M7,
* M8), and the output sinks the branch current less that of its PMOS cascode
* (M5, M6). A dc sweep restarts gmin stepping at every point, so it runs as a
* few operating points: the middle and the last 50 mV at both ends of the span.
.control
set num_threads=1
let supply = @vfast[dc]
echo "supply $&supply" > records.txt
foreach range 1 0
  let level = $range * supply
  alter vfast dc=$&level
  foreach step -0.5 -0.45 -0.05 0 0.05 0.45 0.5
    alter vdiff dc=$step
    op
    let vin = v(inp) - v(inn)
    let vcell = v(wbp) - v(wbn)
    let branch_p = @m.xw.xm7.msky130_fd_pr__nfet_01v8[id]
    let branch_n = @m.xw.xm8.msky130_fd_pr__nfet_01v8[id]
    let sink_p = branch_p - @m.xw.xm5.msky130_fd_pr__pfet_01v8[id]
    let sink_n = branch_n - @m.xw.xm6.msky130_fd_pr__pfet_01v8[id]
    let pair_p = @m.xw.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
    let pair_n = @m.xw.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
    echo "point $range $step $&vin $&vcell $&branch_p $&branch_n $&sink_p $&sink_n $&pair_p $&pair_n" >> records.txt
    destroy
  end
end
rusage cputime
.endc
.end
