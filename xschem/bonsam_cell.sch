v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C1 model=cap_mim_m3_1 W=11.02 L=11.02 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 1 {name=l1 sig_type=std_logic lab=bp}
C {lab_pin.sym} 200 130 0 1 {name=l2 sig_type=std_logic lab=ap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 100 0 0 {name=C3 model=cap_mim_m3_1 W=11.02 L=11.02 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=l117 sig_type=std_logic lab=bp}
C {lab_pin.sym} 380 130 0 1 {name=l118 sig_type=std_logic lab=ap}
T {0.5 pF a side as two 0.25 pF units (C1 and C3), for the kT/C and pedestal budget, top plate on the amplifier side.
The drawn cross-quad needs two units a side to give P and N one centroid.
11.02 um keeps the pair at 502 fF typical, the value of the single 15.66 um unit} 200 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 100 0 0 {name=C2 model=cap_mim_m3_1 W=11.02 L=11.02 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l3 sig_type=std_logic lab=bn}
C {lab_pin.sym} 620 130 0 1 {name=l4 sig_type=std_logic lab=an}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=C4 model=cap_mim_m3_1 W=11.02 L=11.02 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 1 {name=l119 sig_type=std_logic lab=bn}
C {lab_pin.sym} 800 130 0 1 {name=l120 sig_type=std_logic lab=an}
T {matches C1 and C3} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 100 0 0 {name=MWN1
W=20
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
C {lab_pin.sym} 1060 70 0 1 {name=l5 sig_type=std_logic lab=wbp}
C {lab_pin.sym} 1020 100 0 0 {name=l6 sig_type=std_logic lab=wrd}
C {lab_pin.sym} 1060 130 0 1 {name=l7 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1060 100 0 1 {name=l8 sig_type=std_logic lab=vcm}
T {W, body at vcm in the isolated p-well of S: 195 Ohm with MWP1 at 0.9 V, 526 Ohm at 1.05 V (its worst) in ss_cold} 1120 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 100 0 0 {name=MWP1
W=20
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
C {lab_pin.sym} 1480 70 0 1 {name=l9 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1440 100 0 0 {name=l10 sig_type=std_logic lab=wrb}
C {lab_pin.sym} 1480 130 0 1 {name=l11 sig_type=std_logic lab=wbp}
C {lab_pin.sym} 1480 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {carries the upper half of the bus swing} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 280 0 0 {name=MWN2
W=20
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
C {lab_pin.sym} 220 250 0 1 {name=l13 sig_type=std_logic lab=wbn}
C {lab_pin.sym} 180 280 0 0 {name=l14 sig_type=std_logic lab=wrd}
C {lab_pin.sym} 220 310 0 1 {name=l15 sig_type=std_logic lab=an}
C {lab_pin.sym} 220 280 0 1 {name=l16 sig_type=std_logic lab=vcm}
T {matches MWN1} 280 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 280 0 0 {name=MWP2
W=20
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
C {lab_pin.sym} 640 250 0 1 {name=l17 sig_type=std_logic lab=an}
C {lab_pin.sym} 600 280 0 0 {name=l18 sig_type=std_logic lab=wrb}
C {lab_pin.sym} 640 310 0 1 {name=l19 sig_type=std_logic lab=wbn}
C {lab_pin.sym} 640 280 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {matches MWP1} 700 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 280 0 0 {name=MS1
W=10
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
C {lab_pin.sym} 1060 250 0 1 {name=l21 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1020 280 0 0 {name=l22 sig_type=std_logic lab=smpd}
C {lab_pin.sym} 1060 310 0 1 {name=l23 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1060 280 0 1 {name=l24 sig_type=std_logic lab=vcm}
T {S, body at vcm in an isolated p-well: 480 Ohm in ss_cold, against 1.6 kOhm with a substrate body} 1120 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 280 0 0 {name=MD1
W=5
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
C {lab_pin.sym} 1480 250 0 1 {name=l25 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1440 280 0 0 {name=l26 sig_type=std_logic lab=smpx}
C {lab_pin.sym} 1480 310 0 1 {name=l27 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1480 280 0 1 {name=l28 sig_type=std_logic lab=vcm}
T {half-size dummy, switched one inverter after S} 1540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 460 0 0 {name=MS2
W=10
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
C {lab_pin.sym} 220 430 0 1 {name=l29 sig_type=std_logic lab=bn}
C {lab_pin.sym} 180 460 0 0 {name=l30 sig_type=std_logic lab=smpd}
C {lab_pin.sym} 220 490 0 1 {name=l31 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 220 460 0 1 {name=l32 sig_type=std_logic lab=vcm}
T {matches MS1} 280 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 460 0 0 {name=MD2
W=5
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
C {lab_pin.sym} 640 430 0 1 {name=l33 sig_type=std_logic lab=bn}
C {lab_pin.sym} 600 460 0 0 {name=l34 sig_type=std_logic lab=smpx}
C {lab_pin.sym} 640 490 0 1 {name=l35 sig_type=std_logic lab=bn}
C {lab_pin.sym} 640 460 0 1 {name=l36 sig_type=std_logic lab=vcm}
T {matches MD1} 700 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 460 0 0 {name=MAN1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 430 0 1 {name=l37 sig_type=std_logic lab=rop}
C {lab_pin.sym} 1020 460 0 0 {name=l38 sig_type=std_logic lab=rdd}
C {lab_pin.sym} 1060 490 0 1 {name=l39 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1060 460 0 1 {name=l40 sig_type=std_logic lab=vss}
T {RA, outside the hold node, so only settling sets it} 1120 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 460 0 0 {name=MAP1
W=4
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
C {lab_pin.sym} 1480 430 0 1 {name=l41 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1440 460 0 0 {name=l42 sig_type=std_logic lab=rdb}
C {lab_pin.sym} 1480 490 0 1 {name=l43 sig_type=std_logic lab=rop}
C {lab_pin.sym} 1480 460 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {RA upper half} 1540 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 640 0 0 {name=MAN2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 610 0 1 {name=l45 sig_type=std_logic lab=ron}
C {lab_pin.sym} 180 640 0 0 {name=l46 sig_type=std_logic lab=rdd}
C {lab_pin.sym} 220 670 0 1 {name=l47 sig_type=std_logic lab=an}
C {lab_pin.sym} 220 640 0 1 {name=l48 sig_type=std_logic lab=vss}
T {matches MAN1} 280 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 640 0 0 {name=MAP2
W=4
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
C {lab_pin.sym} 640 610 0 1 {name=l49 sig_type=std_logic lab=an}
C {lab_pin.sym} 600 640 0 0 {name=l50 sig_type=std_logic lab=rdb}
C {lab_pin.sym} 640 670 0 1 {name=l51 sig_type=std_logic lab=ron}
C {lab_pin.sym} 640 640 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {matches MAP1} 700 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 640 0 0 {name=MB1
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
C {lab_pin.sym} 1060 610 0 1 {name=l53 sig_type=std_logic lab=rip}
C {lab_pin.sym} 1020 640 0 0 {name=l54 sig_type=std_logic lab=rdd}
C {lab_pin.sym} 1060 670 0 1 {name=l55 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1060 640 0 1 {name=l56 sig_type=std_logic lab=vcm}
T {RB, small to keep the read input bus light; shares the isolated p-well} 1120 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 640 0 0 {name=MB2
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
C {lab_pin.sym} 1480 610 0 1 {name=l57 sig_type=std_logic lab=rin}
C {lab_pin.sym} 1440 640 0 0 {name=l58 sig_type=std_logic lab=rdd}
C {lab_pin.sym} 1480 670 0 1 {name=l59 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1480 640 0 1 {name=l60 sig_type=std_logic lab=vcm}
T {matches MB1} 1540 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 820 0 0 {name=MW1N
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
C {lab_pin.sym} 220 790 0 1 {name=l61 sig_type=std_logic lab=wrb}
C {lab_pin.sym} 180 820 0 0 {name=l62 sig_type=std_logic lab=wr}
C {lab_pin.sym} 220 850 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 820 0 1 {name=l64 sig_type=std_logic lab=vss}
T {also drives both W p-gates, 240 fF} 280 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 820 0 0 {name=MW1P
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
C {lab_pin.sym} 640 790 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 820 0 0 {name=l66 sig_type=std_logic lab=wr}
C {lab_pin.sym} 640 850 0 1 {name=l67 sig_type=std_logic lab=wrb}
C {lab_pin.sym} 640 820 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {twice MW1N for equal edges} 700 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 820 0 0 {name=MW2N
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 790 0 1 {name=l69 sig_type=std_logic lab=wrd}
C {lab_pin.sym} 1020 820 0 0 {name=l70 sig_type=std_logic lab=wrb}
C {lab_pin.sym} 1060 850 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 820 0 1 {name=l72 sig_type=std_logic lab=vss}
T {drives both W gates} 1120 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 820 0 0 {name=MW2P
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 790 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 820 0 0 {name=l74 sig_type=std_logic lab=wrb}
C {lab_pin.sym} 1480 850 0 1 {name=l75 sig_type=std_logic lab=wrd}
C {lab_pin.sym} 1480 820 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {twice MW2N} 1540 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MS1N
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
C {lab_pin.sym} 220 970 0 1 {name=l77 sig_type=std_logic lab=smpb}
C {lab_pin.sym} 180 1000 0 0 {name=l78 sig_type=std_logic lab=smp}
C {lab_pin.sym} 220 1030 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1000 0 1 {name=l80 sig_type=std_logic lab=vss}
T {light load on the strobe line} 280 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1000 0 0 {name=MS1P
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
C {lab_pin.sym} 640 970 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1000 0 0 {name=l82 sig_type=std_logic lab=smp}
C {lab_pin.sym} 640 1030 0 1 {name=l83 sig_type=std_logic lab=smpb}
C {lab_pin.sym} 640 1000 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {twice MS1N} 700 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1000 0 0 {name=MS2N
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 970 0 1 {name=l85 sig_type=std_logic lab=smpd}
C {lab_pin.sym} 1020 1000 0 0 {name=l86 sig_type=std_logic lab=smpb}
C {lab_pin.sym} 1060 1030 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1000 0 1 {name=l88 sig_type=std_logic lab=vss}
T {fast fall on the S gates sets the aperture} 1120 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1000 0 0 {name=MS2P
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 970 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 1000 0 0 {name=l90 sig_type=std_logic lab=smpb}
C {lab_pin.sym} 1480 1030 0 1 {name=l91 sig_type=std_logic lab=smpd}
C {lab_pin.sym} 1480 1000 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {twice MS2N} 1540 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1180 0 0 {name=MS3N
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
C {lab_pin.sym} 220 1150 0 1 {name=l93 sig_type=std_logic lab=smpx}
C {lab_pin.sym} 180 1180 0 0 {name=l94 sig_type=std_logic lab=smpd}
C {lab_pin.sym} 220 1210 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1180 0 1 {name=l96 sig_type=std_logic lab=vss}
T {dummies turn on after S is off} 280 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1180 0 0 {name=MS3P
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
C {lab_pin.sym} 640 1150 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1180 0 0 {name=l98 sig_type=std_logic lab=smpd}
C {lab_pin.sym} 640 1210 0 1 {name=l99 sig_type=std_logic lab=smpx}
C {lab_pin.sym} 640 1180 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {twice MS3N} 700 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1180 0 0 {name=MR1N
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
C {lab_pin.sym} 1060 1150 0 1 {name=l101 sig_type=std_logic lab=rdb}
C {lab_pin.sym} 1020 1180 0 0 {name=l102 sig_type=std_logic lab=rd}
C {lab_pin.sym} 1060 1210 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1180 0 1 {name=l104 sig_type=std_logic lab=vss}
T {light load on the strobe line} 1120 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1180 0 0 {name=MR1P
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
C {lab_pin.sym} 1480 1150 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 1180 0 0 {name=l106 sig_type=std_logic lab=rd}
C {lab_pin.sym} 1480 1210 0 1 {name=l107 sig_type=std_logic lab=rdb}
C {lab_pin.sym} 1480 1180 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {twice MR1N} 1540 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1360 0 0 {name=MR2N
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
C {lab_pin.sym} 220 1330 0 1 {name=l109 sig_type=std_logic lab=rdd}
C {lab_pin.sym} 180 1360 0 0 {name=l110 sig_type=std_logic lab=rdb}
C {lab_pin.sym} 220 1390 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1360 0 1 {name=l112 sig_type=std_logic lab=vss}
T {RA and RB gates, 100 fF} 280 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1360 0 0 {name=MR2P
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
C {lab_pin.sym} 640 1330 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1360 0 0 {name=l114 sig_type=std_logic lab=rdb}
C {lab_pin.sym} 640 1390 0 1 {name=l115 sig_type=std_logic lab=rdd}
C {lab_pin.sym} 640 1360 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {twice MR2N} 700 1400 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=wbp}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=wbn}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=rop}
C {iopin.sym} -400 0 0 0 {name=p6 lab=ron}
C {iopin.sym} -400 40 0 0 {name=p7 lab=rip}
C {iopin.sym} -400 80 0 0 {name=p8 lab=rin}
C {iopin.sym} -400 120 0 0 {name=p9 lab=vcm}
C {ipin.sym} -400 160 0 0 {name=p10 lab=wr}
C {ipin.sym} -400 200 0 0 {name=p11 lab=smp}
C {ipin.sym} -400 240 0 0 {name=p12 lab=rd}
