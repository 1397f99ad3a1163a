BONSAM model comparator run: one decision at zero input, for the length of the integration phase
*@includes

vdd vdd 0 {vdd}
vlow low 0 0
vcm cm 0 0.9

* clock with a 150 ps edge behind 200 Ohm, as the line testbenches drive cclk
vclock clock_source 0 pwl(0 0 0.5n 0 0.65n {vdd})
rclock clock_source clock 200
xlatch vdd 0 cm cm low clock decision bonsam_comparator
cdecision decision 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xlatch.ck) v(xlatch.gp) v(xlatch.gn) v(xlatch.xa) v(xlatch.xb) v(xlatch.oa) v(xlatch.ob) @m.xlatch.xmln1.msky130_fd_pr__nfet_01v8[vth] @m.xlatch.xmln2.msky130_fd_pr__nfet_01v8[vth]
tran 1p 1.5n 0 2p

* clock of the tail, common mode of the held inputs, and the overdrive of
* each latch nmos, which turns on when its gate clears its source by vth
let clock = v(xlatch.ck)
let gate = (v(xlatch.gp) + v(xlatch.gn)) / 2
let drive_a = v(xlatch.ob) - v(xlatch.xa) - @m.xlatch.xmln1.msky130_fd_pr__nfet_01v8[vth]
let drive_b = v(xlatch.oa) - v(xlatch.xb) - @m.xlatch.xmln2.msky130_fd_pr__nfet_01v8[vth]
wrdata latch.txt clock gate drive_a drive_b
.endc
.end
