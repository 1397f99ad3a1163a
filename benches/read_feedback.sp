read_feedback capacitance on the read input node of a read of cell 0, by part
*@includes

.param drive_output=0 drive_input=0

* supplies and bias
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibw vdd ibw 50u
ibr vdd ibr 10u
ibt vdd ibt 10u

* static strobes and code: cell 0 read, reset off, code 64
vhi hi 0 {vdd}
vlo lo 0 0
rhi hi rd0 300
rlo lo slo 300
rc6 hi c6 300

* core with its write buffer idle at vcm, fast range
xcore vdd 0 vcm vcm ropx ronx rip rin vcm ibw hi
+ slo slo slo slo slo slo slo slo slo slo slo slo slo slo slo slo
+ slo slo slo slo slo slo slo slo slo slo slo slo slo slo slo slo
+ rd0 slo slo slo slo slo slo slo slo slo slo slo slo slo slo slo
+ bonsam_core
xra vdd 0 rip rin ropx ronx vcm ibr slo itp itn bonsam_readamp
xdac vdd 0 itp itn slo slo slo slo slo slo c6 slo ibt vcm bonsam_trimdac

* line load
cop ropx 0 1p
con ronx 0 1p

* a differential current into the outputs or into the inputs, with the loop closed
iop 0 ropx dc 0 ac {drive_output}
ion 0 ronx dc 0 ac {-drive_output}
iip 0 rip dc 0 ac {drive_input}
iin 0 rin dc 0 ac {-drive_input}

* the read input holds no dc path, so 1 GOhm closes the loop below 1 Hz
rdcp ropx rip 1g
rdcn ronx rin 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rip) v(rin) v(ropx) v(ronx)
*@saves

alterparam drive_output=0.5
reset
ac dec 1 1meg 100meg
*@write output.txt

alterparam drive_output=0
alterparam drive_input=0.5
reset
ac dec 1 1meg 100meg
*@write input.txt
.endc
.end
