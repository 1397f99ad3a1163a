BONSAM model comparator noise: the hold capacitors tracking, and the input pair at the start of the integration phase
*@includes

vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* readout outputs at their common mode, driven as one differential source
vin in 0 dc 0 ac 1
binp inp 0 v=0.9+v(in)/2
binn inn 0 v=0.9-v(in)/2

* clock low: the hold capacitors track the inputs through the swap and
* sampling switches
xtrack vdd 0 inp inn low low track_decision bonsam_comparator

* clock high: the held inputs sit at their common mode during integration
* (@GATE@ V, from the decision run), and every latch node is held at vdd as
* at the start of integration, where the pair's drain currents are sensed
xpair vdd 0 inp inn low high pair_decision bonsam_comparator
bgatep xpair.gp 0 v=@GATE@+v(in)/2
bgaten xpair.gn 0 v=@GATE@-v(in)/2
vsensea vdd xpair.xa 0
vsenseb vdd xpair.xb 0
vholda vdd xpair.oa 0
vholdb vdd xpair.ob 0
hsensea sense_a 0 vsensea 1k
hsenseb sense sense_a vsenseb -1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

noise v(xtrack.gp, xtrack.gn) vin dec 10 1k 1t
setplot noise1
wrdata hold.txt onoise_spectrum

noise v(sense) vin dec 10 1k 1t
setplot noise3
wrdata pair.txt inoise_spectrum
.endc
.end
