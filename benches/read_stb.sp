read_stb readout amplifier loop margins in the read configuration

.param dmv=0 dmi=0 cmi=0 cshort=1e-18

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
xra vdd 0 rip rin rop ron vcm ibr slo itp itn bonsam_readamp
xdac vdd 0 itp itn slo slo slo slo slo slo c6 slo ibt vcm bonsam_trimdac

* line load
cop ropx 0 1p
con ronx 0 1p

* loop break at the amplifier outputs
vzp ropx rop dc 0 ac {dmv}
vzn ronx ron dc 0 ac {-dmv}
izp 0 ropx dc 0 ac {dmi+cmi}
izn 0 ronx dc 0 ac {cmi-dmi}

* the cell holds no dc path, so 1 GOhm closes the loop below 1 Hz
rdcp ropx rip 1g
rdcn ronx rin 1g

* the cmfb loop closes inside the amplifier, so its gain comes from the output
* common-mode impedance with the cmfb control net free and with it ac-shorted
cz xra.vcmfb 0 {cshort}

.control
set num_threads=1
save rop ron ropx ronx vzp#branch vzn#branch

alterparam dmv=0.5
reset
ac dec 40 10k 10g
alterparam dmv=0
alterparam dmi=0.5
reset
ac dec 40 10k 10g
alterparam dmi=0
alterparam cmi=0.5
reset
ac dec 40 10k 10g
alterparam cshort=1
reset
ac dec 40 10k 10g

* differential loop, double injection
let tv = -(ac1.v(rop) - ac1.v(ron))/(ac1.v(ropx) - ac1.v(ronx))
let ia = ac2.i(vzn) - ac2.i(vzp)
let ti = -ia/(ia + 1)
let tdm = (tv*ti - 1)/(tv + ti + 2)

* common-mode loop, closed and open output impedance
let zcl = (ac3.v(ropx) + ac3.v(ronx))/2
let zol = (ac4.v(ropx) + ac4.v(ronx))/2
let tcm = zol/zcl - 1

let tdm_db = db(tdm)
let tdm_deg = 180/pi*cph(tdm)
let tcm_db = db(tcm)
let tcm_deg = 180/pi*cph(tcm)

let fdm = -1
let fcm = -1
meas ac fdm when tdm_db=0 fall=1
meas ac fcm when tcm_db=0 fall=1
if fdm < 0
  echo "error: differential loop gain never crosses 0 dB"
  quit 1
end
if fcm < 0
  echo "error: common-mode loop gain never crosses 0 dB"
  quit 1
end
let phdm = 999
let phcm = 999
meas ac phdm find tdm_deg at=$&fdm
meas ac phcm find tcm_deg at=$&fcm
if phdm = 999 | phcm = 999
  echo "error: loop phase at crossover is missing"
  quit 1
end
meas ac adm find tdm_db at=10k
meas ac acm find tcm_db at=10k
let pmdm = 180 + phdm
let pmcm = 180 + phcm
echo "dm loop: $&adm dB at 10 kHz, crossover $&fdm Hz"
echo "cm loop: $&acm dB at 10 kHz, crossover $&fcm Hz"
echo "pm_dm_deg = $&pmdm"
echo "pm_cm_deg = $&pmcm"
.endc
.end
