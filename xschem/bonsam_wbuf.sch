v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MI1N
W=4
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
C {lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=fast}
C {lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {drives the PMOS leg switches} 280 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=MI1P
W=8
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
C {lab_pin.sym} 640 130 0 1 {name=l5 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 600 100 0 0 {name=l6 sig_type=std_logic lab=fast}
C {lab_pin.sym} 640 70 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {twice MI1N} 700 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 100 0 0 {name=MI2N
W=4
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
C {lab_pin.sym} 1060 70 0 1 {name=l9 sig_type=std_logic lab=fastd}
C {lab_pin.sym} 1020 100 0 0 {name=l10 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 1060 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {drives the NMOS leg switches} 1120 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 100 0 0 {name=MI2P
W=8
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
C {lab_pin.sym} 1480 130 0 1 {name=l13 sig_type=std_logic lab=fastd}
C {lab_pin.sym} 1440 100 0 0 {name=l14 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 1480 70 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {twice MI2N} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 280 0 0 {name=MB0
W=4
L=0.5
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 250 0 1 {name=l17 sig_type=std_logic lab=ibw}
C {lab_pin.sym} 180 280 0 0 {name=l18 sig_type=std_logic lab=ibw}
C {lab_pin.sym} 220 310 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 280 0 1 {name=l20 sig_type=std_logic lab=vss}
T {50 uA into 5 units, 10 uA a unit in both ranges} 280 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 280 0 0 {name=MT
W=4
L=0.5
nf=1
mult=78
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 640 250 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 280 0 0 {name=l22 sig_type=std_logic lab=ibw}
C {lab_pin.sym} 640 310 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 280 0 1 {name=l24 sig_type=std_logic lab=vss}
T {0.72 mA, the slow-range tail} 700 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 280 0 0 {name=MTF
W=4
L=0.5
nf=1
mult=118
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 250 0 1 {name=l25 sig_type=std_logic lab=tailf}
C {lab_pin.sym} 1020 280 0 0 {name=l26 sig_type=std_logic lab=ibw}
C {lab_pin.sym} 1060 310 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 280 0 1 {name=l28 sig_type=std_logic lab=vss}
T {1.05 mA more in fast} 1120 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 280 0 0 {name=MST
W=20
L=0.15
nf=4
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
C {lab_pin.sym} 1480 250 0 1 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1440 280 0 0 {name=l30 sig_type=std_logic lab=fastd}
C {lab_pin.sym} 1480 310 0 1 {name=l31 sig_type=std_logic lab=tailf}
C {lab_pin.sym} 1480 280 0 1 {name=l32 sig_type=std_logic lab=vss}
T {opens MTF at its drain in slow, 40 mV in fast} 1540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 460 0 0 {name=M1
W=200
L=0.25
nf=20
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
C {lab_pin.sym} 220 430 0 1 {name=l33 sig_type=std_logic lab=f1}
C {lab_pin.sym} 180 460 0 0 {name=l34 sig_type=std_logic lab=gp}
C {lab_pin.sym} 220 490 0 1 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 460 0 1 {name=l36 sig_type=std_logic lab=vss}
T {15 mS fast, 7.4 mS slow, near weak inversion in slow} 280 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 460 0 0 {name=M2
W=200
L=0.25
nf=20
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
C {lab_pin.sym} 640 430 0 1 {name=l37 sig_type=std_logic lab=f2}
C {lab_pin.sym} 600 460 0 0 {name=l38 sig_type=std_logic lab=gn}
C {lab_pin.sym} 640 490 0 1 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 640 460 0 1 {name=l40 sig_type=std_logic lab=vss}
T {matches M1} 700 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 460 0 0 {name=M3
W=4
L=0.25
nf=1
mult=45
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 490 0 1 {name=l41 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1020 460 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 430 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 460 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {0.5 mA, pair half tail plus the slow branch} 1120 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 460 0 0 {name=M4
W=4
L=0.25
nf=1
mult=45
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 490 0 1 {name=l45 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1440 460 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1480 430 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 460 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {matches M3} 1540 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 640 0 0 {name=M3F
W=4
L=0.25
nf=1
mult=100
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 670 0 1 {name=l49 sig_type=std_logic lab=f1f}
C {lab_pin.sym} 180 640 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 610 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 640 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {1.05 mA more in fast, same unit as M3} 280 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 640 0 0 {name=M4F
W=4
L=0.25
nf=1
mult=100
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 670 0 1 {name=l53 sig_type=std_logic lab=f2f}
C {lab_pin.sym} 600 640 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 640 610 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 640 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {matches M3F} 700 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 640 0 0 {name=MS3
W=120
L=0.15
nf=24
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
C {lab_pin.sym} 1060 670 0 1 {name=l57 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1020 640 0 0 {name=l58 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 1060 610 0 1 {name=l59 sig_type=std_logic lab=f1f}
C {lab_pin.sym} 1060 640 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {opens M3F at its drain in slow, 35 mV in fast} 1120 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 640 0 0 {name=MS4
W=120
L=0.15
nf=24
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
C {lab_pin.sym} 1480 670 0 1 {name=l61 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1440 640 0 0 {name=l62 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 1480 610 0 1 {name=l63 sig_type=std_logic lab=f2f}
C {lab_pin.sym} 1480 640 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {matches MS3} 1540 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 820 0 0 {name=M5
W=5
L=0.25
nf=1
mult=48
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 850 0 1 {name=l65 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 820 0 0 {name=l66 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 220 790 0 1 {name=l67 sig_type=std_logic lab=f1}
C {lab_pin.sym} 220 820 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {wide for gm at the 0.14 mA slow branch} 280 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 820 0 0 {name=M6
W=5
L=0.25
nf=1
mult=48
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 850 0 1 {name=l69 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 820 0 0 {name=l70 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 640 790 0 1 {name=l71 sig_type=std_logic lab=f2}
C {lab_pin.sym} 640 820 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {matches M5} 700 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 820 0 0 {name=M7
W=5
L=0.25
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
C {lab_pin.sym} 1060 790 0 1 {name=l73 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1020 820 0 0 {name=l74 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1060 850 0 1 {name=l75 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1060 820 0 1 {name=l76 sig_type=std_logic lab=vss}
T {same unit as MC4K} 1120 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 820 0 0 {name=M8
W=5
L=0.25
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
C {lab_pin.sym} 1480 790 0 1 {name=l77 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1440 820 0 0 {name=l78 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1480 850 0 1 {name=l79 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1480 820 0 1 {name=l80 sig_type=std_logic lab=vss}
T {matches M7} 1540 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M9
W=3.4
L=0.25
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
C {lab_pin.sym} 220 970 0 1 {name=l81 sig_type=std_logic lab=s1}
C {lab_pin.sym} 180 1000 0 0 {name=l82 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 220 1030 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1000 0 1 {name=l84 sig_type=std_logic lab=vss}
T {slow branch, 4 times MC4, set by the cmfb} 280 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1000 0 0 {name=M10
W=3.4
L=0.25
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
C {lab_pin.sym} 640 970 0 1 {name=l85 sig_type=std_logic lab=s2}
C {lab_pin.sym} 600 1000 0 0 {name=l86 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 640 1030 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1000 0 1 {name=l88 sig_type=std_logic lab=vss}
T {matches M9} 700 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1000 0 0 {name=M9F
W=3.4
L=0.25
nf=1
mult=15
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 970 0 1 {name=l89 sig_type=std_logic lab=s1f}
C {lab_pin.sym} 1020 1000 0 0 {name=l90 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 1060 1030 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1000 0 1 {name=l92 sig_type=std_logic lab=vss}
T {fast branch extra, 13 times MC4} 1120 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1000 0 0 {name=M10F
W=3.4
L=0.25
nf=1
mult=15
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 970 0 1 {name=l93 sig_type=std_logic lab=s2f}
C {lab_pin.sym} 1440 1000 0 0 {name=l94 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 1480 1030 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1000 0 1 {name=l96 sig_type=std_logic lab=vss}
T {matches M9F} 1540 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1180 0 0 {name=MS9
W=20
L=0.15
nf=4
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
C {lab_pin.sym} 220 1150 0 1 {name=l97 sig_type=std_logic lab=s1}
C {lab_pin.sym} 180 1180 0 0 {name=l98 sig_type=std_logic lab=fastd}
C {lab_pin.sym} 220 1210 0 1 {name=l99 sig_type=std_logic lab=s1f}
C {lab_pin.sym} 220 1180 0 1 {name=l100 sig_type=std_logic lab=vss}
T {opens M9F at its drain in slow} 280 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1180 0 0 {name=MS10
W=20
L=0.15
nf=4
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
C {lab_pin.sym} 640 1150 0 1 {name=l101 sig_type=std_logic lab=s2}
C {lab_pin.sym} 600 1180 0 0 {name=l102 sig_type=std_logic lab=fastd}
C {lab_pin.sym} 640 1210 0 1 {name=l103 sig_type=std_logic lab=s2f}
C {lab_pin.sym} 640 1180 0 1 {name=l104 sig_type=std_logic lab=vss}
T {matches MS9} 700 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1180 0 0 {name=RIN1
W=1.41
L=22.02
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 1150 0 1 {name=l105 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1040 1210 0 1 {name=l106 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1020 1180 0 0 {name=l107 sig_type=std_logic lab=vss}
T {5.4 kOhm for a slow loop gain of 12 with low resistors at 85 C, 1.41 um wide as the layout generator draws} 1120 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 1180 0 0 {name=RIN2
W=1.41
L=22.02
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1460 1150 0 1 {name=l108 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1460 1210 0 1 {name=l109 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1440 1180 0 0 {name=l110 sig_type=std_logic lab=vss}
T {matches RIN1} 1540 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1360 0 0 {name=RF1
W=1.41
L=22.02
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1330 0 1 {name=l111 sig_type=std_logic lab=gp}
C {lab_pin.sym} 200 1390 0 1 {name=l112 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 1360 0 0 {name=l113 sig_type=std_logic lab=vss}
T {5.4 kOhm, unity gain} 280 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 1360 0 0 {name=RF2
W=1.41
L=22.02
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 1330 0 1 {name=l114 sig_type=std_logic lab=gn}
C {lab_pin.sym} 620 1390 0 1 {name=l115 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 1360 0 0 {name=l116 sig_type=std_logic lab=vss}
T {matches RF1} 700 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1360 0 0 {name=CF1 model=cap_mim_m3_1 W=15.5 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1330 0 1 {name=l117 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1040 1390 0 1 {name=l118 sig_type=std_logic lab=outp}
T {660 fF, 1.5 times the 430 fF on gp, so that the feedback factor lags by at most 10 deg near crossover} 1120 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1360 0 0 {name=CF2 model=cap_mim_m3_1 W=15.5 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 1330 0 1 {name=l119 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1460 1390 0 1 {name=l120 sig_type=std_logic lab=outn}
T {matches CF1} 1540 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1540 0 0 {name=CIN1 model=cap_mim_m3_1 W=15.5 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1510 0 1 {name=l121 sig_type=std_logic lab=gp}
C {lab_pin.sym} 200 1570 0 1 {name=l122 sig_type=std_logic lab=inp}
T {equals CF1, so the gain stays flat} 280 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1540 0 0 {name=CIN2 model=cap_mim_m3_1 W=15.5 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 1510 0 1 {name=l123 sig_type=std_logic lab=gn}
C {lab_pin.sym} 620 1570 0 1 {name=l124 sig_type=std_logic lab=inn}
T {matches CIN1} 700 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1540 0 0 {name=RC1
W=0.35
L=214
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 1510 0 1 {name=l125 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1040 1570 0 1 {name=l126 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 1020 1540 0 0 {name=l127 sig_type=std_logic lab=vss}
T {210 kOhm sense, light load on the outputs} 1120 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 1540 0 0 {name=RC2
W=0.35
L=214
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1460 1510 0 1 {name=l128 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1460 1570 0 1 {name=l129 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 1440 1540 0 0 {name=l130 sig_type=std_logic lab=vss}
T {matches RC1} 1540 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1720 0 0 {name=CC1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1690 0 1 {name=l131 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 200 1750 0 1 {name=l132 sig_type=std_logic lab=outp}
T {50 fF, keeps the sense pole out of the loop} 280 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1720 0 0 {name=CC2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 1690 0 1 {name=l133 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 620 1750 0 1 {name=l134 sig_type=std_logic lab=outn}
T {matches CC1} 700 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1720 0 0 {name=MCT
W=4
L=0.25
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 1750 0 1 {name=l135 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 1020 1720 0 0 {name=l136 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 1690 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1720 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {70 uA in both ranges} 1120 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 1720 0 0 {name=MC1
W=200
L=0.35
nf=20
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
C {lab_pin.sym} 1480 1750 0 1 {name=l139 sig_type=std_logic lab=cd1}
C {lab_pin.sym} 1440 1720 0 0 {name=l140 sig_type=std_logic lab=ocm}
C {lab_pin.sym} 1480 1690 0 1 {name=l141 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 1480 1720 0 1 {name=l142 sig_type=std_logic lab=vdd}
T {wide for gm, holds the output cm within 6 mV} 1540 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1900 0 0 {name=MC2
W=200
L=0.35
nf=20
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
C {lab_pin.sym} 220 1930 0 1 {name=l143 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 180 1900 0 0 {name=l144 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 220 1870 0 1 {name=l145 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 220 1900 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {matches MC1} 280 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1900 0 0 {name=MC3K
W=5
L=0.25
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
C {lab_pin.sym} 640 1870 0 1 {name=l147 sig_type=std_logic lab=cd1}
C {lab_pin.sym} 600 1900 0 0 {name=l148 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 640 1930 0 1 {name=l149 sig_type=std_logic lab=cd1s}
C {lab_pin.sym} 640 1900 0 1 {name=l150 sig_type=std_logic lab=vss}
T {matches MC4K} 700 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1900 0 0 {name=MC3
W=3.4
L=0.25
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
C {lab_pin.sym} 1060 1870 0 1 {name=l151 sig_type=std_logic lab=cd1s}
C {lab_pin.sym} 1020 1900 0 0 {name=l152 sig_type=std_logic lab=cd1}
C {lab_pin.sym} 1060 1930 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1900 0 1 {name=l154 sig_type=std_logic lab=vss}
T {matches MC4} 1120 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1900 0 0 {name=MC4K
W=5
L=0.25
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
C {lab_pin.sym} 1480 1870 0 1 {name=l155 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 1440 1900 0 0 {name=l156 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1480 1930 0 1 {name=l157 sig_type=std_logic lab=vcms}
C {lab_pin.sym} 1480 1900 0 1 {name=l158 sig_type=std_logic lab=vss}
T {holds MC4 at the sink drain voltage} 1540 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2080 0 0 {name=MC4
W=3.4
L=0.25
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
C {lab_pin.sym} 220 2050 0 1 {name=l159 sig_type=std_logic lab=vcms}
C {lab_pin.sym} 180 2080 0 0 {name=l160 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 220 2110 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2080 0 1 {name=l162 sig_type=std_logic lab=vss}
T {sink mirror reference, 35 uA} 280 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 2080 0 0 {name=ML1
W=4
L=0.5
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 640 2050 0 1 {name=l163 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 600 2080 0 0 {name=l164 sig_type=std_logic lab=ibw}
C {lab_pin.sym} 640 2110 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 2080 0 1 {name=l166 sig_type=std_logic lab=vss}
T {160 uA, so vbp recovers in a few ns after a leg switches} 700 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2080 0 0 {name=MBP
W=4
L=0.25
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
C {lab_pin.sym} 1060 2110 0 1 {name=l167 sig_type=std_logic lab=bpx}
C {lab_pin.sym} 1020 2080 0 0 {name=l168 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 2050 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 2080 0 1 {name=l170 sig_type=std_logic lab=vdd}
T {top unit replica, 10 uA a unit} 1120 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2080 0 0 {name=MBPK
W=5
L=0.25
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 2110 0 1 {name=l171 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1440 2080 0 0 {name=l172 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1480 2050 0 1 {name=l173 sig_type=std_logic lab=bpx}
C {lab_pin.sym} 1480 2080 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {holds MBP near the drain voltage of M3} 1540 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2260 0 0 {name=ML2
W=4
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 2230 0 1 {name=l175 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 180 2260 0 0 {name=l176 sig_type=std_logic lab=ibw}
C {lab_pin.sym} 220 2290 0 1 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2260 0 1 {name=l178 sig_type=std_logic lab=vss}
T {40 uA} 280 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2260 0 0 {name=MBPC
W=1
L=0.22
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
C {lab_pin.sym} 640 2290 0 1 {name=l179 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 600 2260 0 0 {name=l180 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 640 2230 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 2260 0 1 {name=l182 sig_type=std_logic lab=vdd}
T {about 0.3 V across M3F and MS3 at ss_hot, M5 out of triode at full scale} 700 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2260 0 0 {name=ML3
W=4
L=0.25
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 2290 0 1 {name=l183 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1020 2260 0 0 {name=l184 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 2230 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 2260 0 1 {name=l186 sig_type=std_logic lab=vdd}
T {48 uA} 1120 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2260 0 0 {name=MBNC
W=0.84
L=0.6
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
C {lab_pin.sym} 1480 2230 0 1 {name=l187 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1440 2260 0 0 {name=l188 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1480 2290 0 1 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 2260 0 1 {name=l190 sig_type=std_logic lab=vss}
T {about 0.3 V across M9} 1540 2300 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -40 0 0 {name=p5 lab=outp}
C {opin.sym} -400 0 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 40 0 0 {name=p7 lab=vcm}
C {ipin.sym} -400 80 0 0 {name=p8 lab=ibw}
C {ipin.sym} -400 120 0 0 {name=p9 lab=fast}
T {bias: 50 uA pushed into ibw} -400 460 0 0 0.2 0.2 {}
T {every bias node keeps its current in both ranges; fast adds the legs MTF, M3F, M4F, M9F and M10F at their drains} -400 500 0 0 0.2 0.2 {}
