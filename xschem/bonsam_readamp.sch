v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MB0
W=24
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=ibr}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=ibr}
C {lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {10 uA unit of every nmos source; 24 um wide so that the tail ratio, and with it the trim range, holds under mismatch} 280 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=MB1
W=24
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 70 0 1 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 600 100 0 0 {name=l6 sig_type=std_logic lab=ibr}
C {lab_pin.sym} 640 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {one unit into the top diode} 700 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 100 0 0 {name=MB2
W=10
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 70 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 100 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 130 0 1 {name=l11 sig_type=std_logic lab=vbx}
C {lab_pin.sym} 1060 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {unit of MP1} 1120 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 100 0 0 {name=MB2C
W=3.3
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1480 70 0 1 {name=l13 sig_type=std_logic lab=vbx}
C {lab_pin.sym} 1440 100 0 0 {name=l14 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1480 130 0 1 {name=l15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1480 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {MC1 density, so MB2 sees the vds of MP1} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 280 0 0 {name=MB3
W=24
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 250 0 1 {name=l17 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 180 280 0 0 {name=l18 sig_type=std_logic lab=ibr}
C {lab_pin.sym} 220 310 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 280 0 1 {name=l20 sig_type=std_logic lab=vss}
T {one unit} 280 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 280 0 0 {name=MB4
W=1.4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 640 250 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 280 0 0 {name=l22 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 640 310 0 1 {name=l23 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 640 280 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {weak diode, folding nodes 0.27 V below vdd} 700 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 280 0 0 {name=MB5
W=10
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 250 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 280 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 310 0 1 {name=l27 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1060 280 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {one unit} 1120 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 280 0 0 {name=MB6
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 250 0 1 {name=l29 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1440 280 0 0 {name=l30 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1480 310 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 280 0 1 {name=l32 sig_type=std_logic lab=vss}
T {weak diode, bottom sources at 0.2 V} 1540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=MT
W=24
L=1
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 430 0 1 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 460 0 0 {name=l34 sig_type=std_logic lab=ibr}
C {lab_pin.sym} 220 490 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 460 0 1 {name=l36 sig_type=std_logic lab=vss}
T {114 uA at 0.26 V; rop - ron slews 95 V/us into 1.2 pF} 280 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 460 0 0 {name=M1
W=8
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 640 430 0 1 {name=l37 sig_type=std_logic lab=itp}
C {lab_pin.sym} 600 460 0 0 {name=l38 sig_type=std_logic lab=rip}
C {lab_pin.sym} 640 490 0 1 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 640 460 0 1 {name=l40 sig_type=std_logic lab=tail}
T {0.81 mS at tt; body on the tail for headroom at ss_cold} 700 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 460 0 0 {name=M2
W=8
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 430 0 1 {name=l41 sig_type=std_logic lab=itn}
C {lab_pin.sym} 1020 460 0 0 {name=l42 sig_type=std_logic lab=rin}
C {lab_pin.sym} 1060 490 0 1 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 460 0 1 {name=l44 sig_type=std_logic lab=tail}
T {matches M1} 1120 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 460 0 0 {name=MP1
W=10
L=1
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 430 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 460 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1480 490 0 1 {name=l47 sig_type=std_logic lab=itp}
C {lab_pin.sym} 1480 460 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {160 uA; area for offset, vdsat 0.18 V} 1540 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 640 0 0 {name=MP2
W=10
L=1
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 610 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 640 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 670 0 1 {name=l51 sig_type=std_logic lab=itn}
C {lab_pin.sym} 220 640 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {matches MP1} 280 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 640 0 0 {name=MC1
W=30
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 640 610 0 1 {name=l53 sig_type=std_logic lab=itp}
C {lab_pin.sym} 600 640 0 0 {name=l54 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 640 670 0 1 {name=l55 sig_type=std_logic lab=rop}
C {lab_pin.sym} 640 640 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {wide for vdsat 0.25 V at the top of the swing} 700 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 640 0 0 {name=MC2
W=30
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 610 0 1 {name=l57 sig_type=std_logic lab=itn}
C {lab_pin.sym} 1020 640 0 0 {name=l58 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1060 670 0 1 {name=l59 sig_type=std_logic lab=ron}
C {lab_pin.sym} 1060 640 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {matches MC1} 1120 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 640 0 0 {name=MN3
W=10
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 610 0 1 {name=l61 sig_type=std_logic lab=rop}
C {lab_pin.sym} 1440 640 0 0 {name=l62 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1480 670 0 1 {name=l63 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1480 640 0 1 {name=l64 sig_type=std_logic lab=vss}
T {nmos cascode} 1540 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 820 0 0 {name=MN4
W=10
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 790 0 1 {name=l65 sig_type=std_logic lab=ron}
C {lab_pin.sym} 180 820 0 0 {name=l66 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 220 850 0 1 {name=l67 sig_type=std_logic lab=sb}
C {lab_pin.sym} 220 820 0 1 {name=l68 sig_type=std_logic lab=vss}
T {matches MN3} 280 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 820 0 0 {name=MN1
W=3.1
L=0.5
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 790 0 1 {name=l69 sig_type=std_logic lab=sa}
C {lab_pin.sym} 600 820 0 0 {name=l70 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 640 850 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 820 0 1 {name=l72 sig_type=std_logic lab=vss}
T {4.5 times MND; short l keeps the cmfb pole high} 700 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 820 0 0 {name=MN2
W=3.1
L=0.5
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 790 0 1 {name=l73 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1020 820 0 0 {name=l74 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1060 850 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 820 0 1 {name=l76 sig_type=std_logic lab=vss}
T {matches MN1} 1120 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 820 0 0 {name=RS1
W=0.35
L=270
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1460 790 0 1 {name=l77 sig_type=std_logic lab=rop}
C {lab_pin.sym} 1460 850 0 1 {name=l78 sig_type=std_logic lab=cms}
C {lab_pin.sym} 1440 820 0 0 {name=l79 sig_type=std_logic lab=vss}
T {250 kOhm, light load on the output} 1540 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1000 0 0 {name=RS2
W=0.35
L=270
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 970 0 1 {name=l80 sig_type=std_logic lab=ron}
C {lab_pin.sym} 200 1030 0 1 {name=l81 sig_type=std_logic lab=cms}
C {lab_pin.sym} 180 1000 0 0 {name=l82 sig_type=std_logic lab=vss}
T {matches RS1} 280 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1000 0 0 {name=CS1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l83 sig_type=std_logic lab=cms}
C {lab_pin.sym} 620 1030 0 1 {name=l84 sig_type=std_logic lab=rop}
T {50 fF, keeps the sense node fast} 700 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1000 0 0 {name=CS2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 970 0 1 {name=l85 sig_type=std_logic lab=cms}
C {lab_pin.sym} 1040 1030 0 1 {name=l86 sig_type=std_logic lab=ron}
T {matches CS1} 1120 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1000 0 0 {name=MCT
W=24
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 970 0 1 {name=l87 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1440 1000 0 0 {name=l88 sig_type=std_logic lab=ibr}
C {lab_pin.sym} 1480 1030 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1000 0 1 {name=l90 sig_type=std_logic lab=vss}
T {40 uA} 1540 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1180 0 0 {name=MC3
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 1150 0 1 {name=l91 sig_type=std_logic lab=ca}
C {lab_pin.sym} 180 1180 0 0 {name=l92 sig_type=std_logic lab=cms}
C {lab_pin.sym} 220 1210 0 1 {name=l93 sig_type=std_logic lab=ct}
C {lab_pin.sym} 220 1180 0 1 {name=l94 sig_type=std_logic lab=ct}
T {sets the cm loop crossover near 60 MHz} 280 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 1180 0 0 {name=MC4
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 640 1150 0 1 {name=l95 sig_type=std_logic lab=cb}
C {lab_pin.sym} 600 1180 0 0 {name=l96 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 640 1210 0 1 {name=l97 sig_type=std_logic lab=ct}
C {lab_pin.sym} 640 1180 0 1 {name=l98 sig_type=std_logic lab=ct}
T {matches MC3} 700 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1180 0 0 {name=MPA
W=4
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 1150 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1180 0 0 {name=l100 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1060 1210 0 1 {name=l101 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1060 1180 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {small gate load on ca} 1120 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 1180 0 0 {name=MPB
W=4
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1480 1150 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 1180 0 0 {name=l104 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1480 1210 0 1 {name=l105 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1480 1180 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {balances MPA} 1540 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1360 0 0 {name=MPC
W=4
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 1330 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1360 0 0 {name=l108 sig_type=std_logic lab=ca}
C {lab_pin.sym} 220 1390 0 1 {name=l109 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 220 1360 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {copies MPA} 280 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1360 0 0 {name=MND
W=3
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 1330 0 1 {name=l111 sig_type=std_logic lab=sd}
C {lab_pin.sym} 600 1360 0 0 {name=l112 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 640 1390 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1360 0 1 {name=l114 sig_type=std_logic lab=vss}
T {unit of MN1} 700 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1360 0 0 {name=MNDC
W=2.2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 1330 0 1 {name=l115 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1020 1360 0 0 {name=l116 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1060 1390 0 1 {name=l117 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1060 1360 0 1 {name=l118 sig_type=std_logic lab=vss}
T {MN3 density, so MND sees the vds of MN1} 1120 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 1360 0 0 {name=MRI1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1480 1330 0 1 {name=l119 sig_type=std_logic lab=rip}
C {lab_pin.sym} 1440 1360 0 0 {name=l120 sig_type=std_logic lab=rsd}
C {lab_pin.sym} 1480 1390 0 1 {name=l121 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1480 1360 0 1 {name=l122 sig_type=std_logic lab=vcm}
T {small for charge injection; body at vcm, 8 kOhm at ss_cold against 41 kOhm on vss} 1540 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1540 0 0 {name=MRI2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 1510 0 1 {name=l123 sig_type=std_logic lab=rin}
C {lab_pin.sym} 180 1540 0 0 {name=l124 sig_type=std_logic lab=rsd}
C {lab_pin.sym} 220 1570 0 1 {name=l125 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 220 1540 0 1 {name=l126 sig_type=std_logic lab=vcm}
T {matches MRI1} 280 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 1540 0 0 {name=MRO1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 640 1510 0 1 {name=l127 sig_type=std_logic lab=rop}
C {lab_pin.sym} 600 1540 0 0 {name=l128 sig_type=std_logic lab=rsd}
C {lab_pin.sym} 640 1570 0 1 {name=l129 sig_type=std_logic lab=ron}
C {lab_pin.sym} 640 1540 0 1 {name=l130 sig_type=std_logic lab=vss}
T {shorts the outputs between reads} 700 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1540 0 0 {name=MRO2
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 1510 0 1 {name=l131 sig_type=std_logic lab=ron}
C {lab_pin.sym} 1020 1540 0 0 {name=l132 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 1060 1570 0 1 {name=l133 sig_type=std_logic lab=rop}
C {lab_pin.sym} 1060 1540 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {upper half of the output range} 1120 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1540 0 0 {name=MR1N
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 1510 0 1 {name=l135 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 1440 1540 0 0 {name=l136 sig_type=std_logic lab=rrst}
C {lab_pin.sym} 1480 1570 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1540 0 1 {name=l138 sig_type=std_logic lab=vss}
T {input inverter} 1540 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1720 0 0 {name=MR1P
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1690 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1720 0 0 {name=l140 sig_type=std_logic lab=rrst}
C {lab_pin.sym} 220 1750 0 1 {name=l141 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 220 1720 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 1720 0 0 {name=MR2N
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 1690 0 1 {name=l143 sig_type=std_logic lab=rsd}
C {lab_pin.sym} 600 1720 0 0 {name=l144 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 640 1750 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1720 0 1 {name=l146 sig_type=std_logic lab=vss}
T {drives the reset switches} 700 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1720 0 0 {name=MR2P
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 1690 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1720 0 0 {name=l148 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 1060 1750 0 1 {name=l149 sig_type=std_logic lab=rsd}
C {lab_pin.sym} 1060 1720 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=rip}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=rin}
C {opin.sym} -400 -40 0 0 {name=p5 lab=rop}
C {opin.sym} -400 0 0 0 {name=p6 lab=ron}
C {ipin.sym} -400 40 0 0 {name=p7 lab=vcm}
C {ipin.sym} -400 80 0 0 {name=p8 lab=ibr}
C {ipin.sym} -400 120 0 0 {name=p9 lab=rrst}
C {iopin.sym} -400 160 0 0 {name=p10 lab=itp}
C {iopin.sym} -400 200 0 0 {name=p11 lab=itn}
T {ibr takes 10 uA from the bench} -400 540 0 0 0.2 0.2 {}
T {M1, M2, MC3, MC4, MRI1 and MRI2 sit in isolated p-wells} -400 570 0 0 0.2 0.2 {}
T {twice MR1N} 280 1760 0 0 0.2 0.2 {}
T {twice MR2N} 1120 1760 0 0 0.2 0.2 {}
