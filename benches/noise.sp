BONSAM line output noise, an estimate from .noise in track and in read, with the read reset kT/C
.include spice/bonsam_line.spice
.include benches/line_bias.spice

* cell 0 tracks (write) or is read; the other cells idle, code 64, no clock
xline vdd 0 inp inn outp outn vcm ibw ibr ibt high
+ track low low low low low low low low low low low low low low low
+ track low low low low low low low low low low low low low low low
+ read low low low low low low low low low low low low low low low
+ reset low low low low low low low high low low cmp
+ bonsam_line
vhigh high 0 {vdd}
vlow low 0 0
vtrack track 0 {vdd}
vread read 0 0
vreset reset 0 {vdd}
btemperature celsius 0 v=temper

vinp inp_source 0 0.9 ac 0.5
vinn inn_source 0 0.9 ac -0.5
rinp inp_source inp 50
rinn inn_source inn 50

cloadp outp 0 1p
cloadn outn 0 1p

* differential voltage on the cell 0 capacitors; the plate nets carry the
* flattened names of the core's extracted netlist, because the core sits
* inside the line and its probes are not renamed there
eside_p held m xline.xcore.x0_ap xline.xcore.x0_bp 1
eside_n m 0 xline.xcore.x0_bn xline.xcore.x0_an 1

.control
set num_threads=1

* track: every source of the write path, switch kT/C included, integrated
* across the capacitors as they are sampled
noise v(held) vinp dec 20 1k 20g
set write_total = "$&onoise_total"

* read: cell 0 in the feedback of the readout amplifier
alter vtrack dc=0
alter vreset dc=0
let supply = @vhigh[dc]
alter vread dc=$&supply
noise v(outp, outn) vinp dec 20 1k 20g
set read_total = "$&onoise_total"

* read reset: the read input bus (wire and 15 idle cells, 0.1 pF a side)
* samples kT/C at the end of rrst, which reaches the output as q/Cs per side.
* The row runs at 85 C.
op
let write_uv = 1e6 * $write_total
let read_uv = 1e6 * $read_total
let kelvin = 273.15 + v(celsius)
let reset_uv = 1e6 * sqrt(2 * 1.380649e-23 * kelvin * 0.1e-12) / 0.5e-12
let total_uv = sqrt(write_uv^2 + read_uv^2 + reset_uv^2)
echo "write_uv = $&write_uv"
echo "read_uv = $&read_uv"
echo "reset_uv = $&reset_uv"
echo "total_uv = $&total_uv"
.endc
.end
