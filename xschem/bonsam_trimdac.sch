v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MBT
W=4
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
C {lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=ibt}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=ibt}
C {lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {10 uA unit} 280 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=MRT
W=4
L=1
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 70 0 1 {name=l5 sig_type=std_logic lab=rt}
C {lab_pin.sym} 600 100 0 0 {name=l6 sig_type=std_logic lab=ibt}
C {lab_pin.sym} 640 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {30 uA tail} 700 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 100 0 0 {name=MR1
W=6
L=1.8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 70 0 1 {name=l9 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1020 100 0 0 {name=l10 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1060 130 0 1 {name=l11 sig_type=std_logic lab=rt}
C {lab_pin.sym} 1060 100 0 1 {name=l12 sig_type=std_logic lab=rt}
T {readout pair density at six times its l, for matching} 1120 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 100 0 0 {name=MR2
W=6
L=1.8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1480 70 0 1 {name=l13 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1440 100 0 0 {name=l14 sig_type=std_logic lab=vtap}
C {lab_pin.sym} 1480 130 0 1 {name=l15 sig_type=std_logic lab=rt}
C {lab_pin.sym} 1480 100 0 1 {name=l16 sig_type=std_logic lab=rt}
T {matches MR1} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 280 0 0 {name=MPD
W=8
L=4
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
C {lab_pin.sym} 220 250 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 280 0 0 {name=l18 sig_type=std_logic lab=d2}
C {lab_pin.sym} 220 310 0 1 {name=l19 sig_type=std_logic lab=d2}
C {lab_pin.sym} 220 280 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {long l for mirror accuracy} 280 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 280 0 0 {name=MPM
W=8
L=4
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
C {lab_pin.sym} 640 250 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 280 0 0 {name=l22 sig_type=std_logic lab=d2}
C {lab_pin.sym} 640 310 0 1 {name=l23 sig_type=std_logic lab=d1}
C {lab_pin.sym} 640 280 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {returns the MR2 current to d1} 700 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 280 0 0 {name=MPX
W=8
L=4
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
C {lab_pin.sym} 1060 250 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 280 0 0 {name=l26 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1060 310 0 1 {name=l27 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1060 280 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {carries the difference, gm times the step} 1120 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 280 0 0 {name=MPY
W=8
L=4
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
C {lab_pin.sym} 1480 250 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 280 0 0 {name=l30 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1480 310 0 1 {name=l31 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1480 280 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {half the difference} 1540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=MNR
W=1
L=16
nf=1
mult=65
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 430 0 1 {name=l33 sig_type=std_logic lab=vref}
C {lab_pin.sym} 180 460 0 0 {name=l34 sig_type=std_logic lab=vref}
C {lab_pin.sym} 220 490 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 460 0 1 {name=l36 sig_type=std_logic lab=vss}
T {65 units set the lsb current} 280 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 460 0 0 {name=RT1
W=0.5
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 430 0 1 {name=l37 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 490 0 1 {name=l38 sig_type=std_logic lab=vtap}
C {lab_pin.sym} 600 460 0 0 {name=l39 sig_type=std_logic lab=vss}
T {one unit over 16, 53 mV from a ratio} 700 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 460 0 0 {name=RB1
W=0.5
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 430 0 1 {name=l40 sig_type=std_logic lab=vtap}
C {lab_pin.sym} 1040 490 0 1 {name=l41 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 1020 460 0 0 {name=l42 sig_type=std_logic lab=vss}
T {matches RT1} 1120 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 460 0 0 {name=RB2
W=0.5
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1460 430 0 1 {name=l43 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 1460 490 0 1 {name=l44 sig_type=std_logic lab=rd2}
C {lab_pin.sym} 1440 460 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 640 0 0 {name=RB3
W=0.5
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 610 0 1 {name=l46 sig_type=std_logic lab=rd2}
C {lab_pin.sym} 200 670 0 1 {name=l47 sig_type=std_logic lab=rd3}
C {lab_pin.sym} 180 640 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 640 0 0 {name=RB4
W=0.5
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 610 0 1 {name=l49 sig_type=std_logic lab=rd3}
C {lab_pin.sym} 620 670 0 1 {name=l50 sig_type=std_logic lab=rd4}
C {lab_pin.sym} 600 640 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 640 0 0 {name=RB5
W=0.5
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 610 0 1 {name=l52 sig_type=std_logic lab=rd4}
C {lab_pin.sym} 1040 670 0 1 {name=l53 sig_type=std_logic lab=rd5}
C {lab_pin.sym} 1020 640 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 640 0 0 {name=RB6
W=0.5
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1460 610 0 1 {name=l55 sig_type=std_logic lab=rd5}
C {lab_pin.sym} 1460 670 0 1 {name=l56 sig_type=std_logic lab=rd6}
C {lab_pin.sym} 1440 640 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 820 0 0 {name=RB7
W=0.5
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 790 0 1 {name=l58 sig_type=std_logic lab=rd6}
C {lab_pin.sym} 200 850 0 1 {name=l59 sig_type=std_logic lab=rd7}
C {lab_pin.sym} 180 820 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 820 0 0 {name=RB8
W=0.5
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 790 0 1 {name=l61 sig_type=std_logic lab=rd7}
C {lab_pin.sym} 620 850 0 1 {name=l62 sig_type=std_logic lab=rd8}
C {lab_pin.sym} 600 820 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 820 0 0 {name=RB9
W=0.5
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 790 0 1 {name=l64 sig_type=std_logic lab=rd8}
C {lab_pin.sym} 1040 850 0 1 {name=l65 sig_type=std_logic lab=rd9}
C {lab_pin.sym} 1020 820 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 820 0 0 {name=RB10
W=0.5
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1460 790 0 1 {name=l67 sig_type=std_logic lab=rd9}
C {lab_pin.sym} 1460 850 0 1 {name=l68 sig_type=std_logic lab=rd10}
C {lab_pin.sym} 1440 820 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1000 0 0 {name=RB11
W=0.5
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 970 0 1 {name=l70 sig_type=std_logic lab=rd10}
C {lab_pin.sym} 200 1030 0 1 {name=l71 sig_type=std_logic lab=rd11}
C {lab_pin.sym} 180 1000 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 1000 0 0 {name=RB12
W=0.5
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 970 0 1 {name=l73 sig_type=std_logic lab=rd11}
C {lab_pin.sym} 620 1030 0 1 {name=l74 sig_type=std_logic lab=rd12}
C {lab_pin.sym} 600 1000 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 1000 0 0 {name=RB13
W=0.5
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 970 0 1 {name=l76 sig_type=std_logic lab=rd12}
C {lab_pin.sym} 1040 1030 0 1 {name=l77 sig_type=std_logic lab=rd13}
C {lab_pin.sym} 1020 1000 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 1000 0 0 {name=RB14
W=0.5
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1460 970 0 1 {name=l79 sig_type=std_logic lab=rd13}
C {lab_pin.sym} 1460 1030 0 1 {name=l80 sig_type=std_logic lab=rd14}
C {lab_pin.sym} 1440 1000 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1180 0 0 {name=RB15
W=0.5
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1150 0 1 {name=l82 sig_type=std_logic lab=rd14}
C {lab_pin.sym} 200 1210 0 1 {name=l83 sig_type=std_logic lab=rd15}
C {lab_pin.sym} 180 1180 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 1180 0 0 {name=RB16
W=0.5
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 1150 0 1 {name=l85 sig_type=std_logic lab=rd15}
C {lab_pin.sym} 620 1210 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1180 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1180 0 0 {name=MU0
W=1
L=16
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
C {lab_pin.sym} 1060 1150 0 1 {name=l88 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1020 1180 0 0 {name=l89 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1060 1210 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1180 0 1 {name=l91 sig_type=std_logic lab=vss}
T {two half-lsb units; area for 0.1 lsb dnl sigma} 1120 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1180 0 0 {name=MSP0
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 1150 0 1 {name=l92 sig_type=std_logic lab=itp}
C {lab_pin.sym} 1440 1180 0 0 {name=l93 sig_type=std_logic lab=c0d}
C {lab_pin.sym} 1480 1210 0 1 {name=l94 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1480 1180 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {a low bit steers to itp} 1540 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1360 0 0 {name=MSN0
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1330 0 1 {name=l96 sig_type=std_logic lab=itn}
C {lab_pin.sym} 180 1360 0 0 {name=l97 sig_type=std_logic lab=c0b}
C {lab_pin.sym} 220 1390 0 1 {name=l98 sig_type=std_logic lab=n0}
C {lab_pin.sym} 220 1360 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {a high bit steers to itn and raises the output} 280 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1360 0 0 {name=MU1
W=1
L=16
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
C {lab_pin.sym} 640 1330 0 1 {name=l100 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 1360 0 0 {name=l101 sig_type=std_logic lab=vref}
C {lab_pin.sym} 640 1390 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1360 0 1 {name=l103 sig_type=std_logic lab=vss}
T {every bit is whole units} 700 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1360 0 0 {name=MSP1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 1330 0 1 {name=l104 sig_type=std_logic lab=itp}
C {lab_pin.sym} 1020 1360 0 0 {name=l105 sig_type=std_logic lab=c1d}
C {lab_pin.sym} 1060 1390 0 1 {name=l106 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1060 1360 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1360 0 0 {name=MSN1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 1330 0 1 {name=l108 sig_type=std_logic lab=itn}
C {lab_pin.sym} 1440 1360 0 0 {name=l109 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 1480 1390 0 1 {name=l110 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1480 1360 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1540 0 0 {name=MU2
W=1
L=16
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1510 0 1 {name=l112 sig_type=std_logic lab=n2}
C {lab_pin.sym} 180 1540 0 0 {name=l113 sig_type=std_logic lab=vref}
C {lab_pin.sym} 220 1570 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1540 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 1540 0 0 {name=MSP2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 1510 0 1 {name=l116 sig_type=std_logic lab=itp}
C {lab_pin.sym} 600 1540 0 0 {name=l117 sig_type=std_logic lab=c2d}
C {lab_pin.sym} 640 1570 0 1 {name=l118 sig_type=std_logic lab=n2}
C {lab_pin.sym} 640 1540 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1540 0 0 {name=MSN2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 1510 0 1 {name=l120 sig_type=std_logic lab=itn}
C {lab_pin.sym} 1020 1540 0 0 {name=l121 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 1060 1570 0 1 {name=l122 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1060 1540 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1540 0 0 {name=MU3
W=1
L=16
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 1510 0 1 {name=l124 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1440 1540 0 0 {name=l125 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1480 1570 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1540 0 1 {name=l127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1720 0 0 {name=MSP3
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1690 0 1 {name=l128 sig_type=std_logic lab=itp}
C {lab_pin.sym} 180 1720 0 0 {name=l129 sig_type=std_logic lab=c3d}
C {lab_pin.sym} 220 1750 0 1 {name=l130 sig_type=std_logic lab=n3}
C {lab_pin.sym} 220 1720 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 1720 0 0 {name=MSN3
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 1690 0 1 {name=l132 sig_type=std_logic lab=itn}
C {lab_pin.sym} 600 1720 0 0 {name=l133 sig_type=std_logic lab=c3b}
C {lab_pin.sym} 640 1750 0 1 {name=l134 sig_type=std_logic lab=n3}
C {lab_pin.sym} 640 1720 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1720 0 0 {name=MU4
W=1
L=16
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 1690 0 1 {name=l136 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1020 1720 0 0 {name=l137 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1060 1750 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1720 0 1 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1720 0 0 {name=MSP4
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
C {lab_pin.sym} 1480 1690 0 1 {name=l140 sig_type=std_logic lab=itp}
C {lab_pin.sym} 1440 1720 0 0 {name=l141 sig_type=std_logic lab=c4d}
C {lab_pin.sym} 1480 1750 0 1 {name=l142 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1480 1720 0 1 {name=l143 sig_type=std_logic lab=vdd}
T {width follows the current, so every unit drain sits at one voltage} 1540 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1900 0 0 {name=MSN4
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
C {lab_pin.sym} 220 1870 0 1 {name=l144 sig_type=std_logic lab=itn}
C {lab_pin.sym} 180 1900 0 0 {name=l145 sig_type=std_logic lab=c4b}
C {lab_pin.sym} 220 1930 0 1 {name=l146 sig_type=std_logic lab=n4}
C {lab_pin.sym} 220 1900 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 1900 0 0 {name=MU5
W=1
L=16
nf=1
mult=64
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 1870 0 1 {name=l148 sig_type=std_logic lab=n5}
C {lab_pin.sym} 600 1900 0 0 {name=l149 sig_type=std_logic lab=vref}
C {lab_pin.sym} 640 1930 0 1 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1900 0 1 {name=l151 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1900 0 0 {name=MSP5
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
C {lab_pin.sym} 1060 1870 0 1 {name=l152 sig_type=std_logic lab=itp}
C {lab_pin.sym} 1020 1900 0 0 {name=l153 sig_type=std_logic lab=c5d}
C {lab_pin.sym} 1060 1930 0 1 {name=l154 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1060 1900 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1900 0 0 {name=MSN5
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
C {lab_pin.sym} 1480 1870 0 1 {name=l156 sig_type=std_logic lab=itn}
C {lab_pin.sym} 1440 1900 0 0 {name=l157 sig_type=std_logic lab=c5b}
C {lab_pin.sym} 1480 1930 0 1 {name=l158 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1480 1900 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2080 0 0 {name=MU6
W=1
L=16
nf=1
mult=128
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 2050 0 1 {name=l160 sig_type=std_logic lab=n6}
C {lab_pin.sym} 180 2080 0 0 {name=l161 sig_type=std_logic lab=vref}
C {lab_pin.sym} 220 2110 0 1 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2080 0 1 {name=l163 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 2080 0 0 {name=MSP6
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
C {lab_pin.sym} 640 2050 0 1 {name=l164 sig_type=std_logic lab=itp}
C {lab_pin.sym} 600 2080 0 0 {name=l165 sig_type=std_logic lab=c6d}
C {lab_pin.sym} 640 2110 0 1 {name=l166 sig_type=std_logic lab=n6}
C {lab_pin.sym} 640 2080 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2080 0 0 {name=MSN6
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
C {lab_pin.sym} 1060 2050 0 1 {name=l168 sig_type=std_logic lab=itn}
C {lab_pin.sym} 1020 2080 0 0 {name=l169 sig_type=std_logic lab=c6b}
C {lab_pin.sym} 1060 2110 0 1 {name=l170 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1060 2080 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2080 0 0 {name=MUH
W=1
L=16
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
C {lab_pin.sym} 1480 2050 0 1 {name=l172 sig_type=std_logic lab=nh}
C {lab_pin.sym} 1440 2080 0 0 {name=l173 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1480 2110 0 1 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 2080 0 1 {name=l175 sig_type=std_logic lab=vss}
T {half step} 1540 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2260 0 0 {name=MSPH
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 2230 0 1 {name=l176 sig_type=std_logic lab=itp}
C {lab_pin.sym} 180 2260 0 0 {name=l177 sig_type=std_logic lab=hb}
C {lab_pin.sym} 220 2290 0 1 {name=l178 sig_type=std_logic lab=nh}
C {lab_pin.sym} 220 2260 0 1 {name=l179 sig_type=std_logic lab=vdd}
T {half high lowers the output} 280 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2260 0 0 {name=MSNH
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 2230 0 1 {name=l180 sig_type=std_logic lab=itn}
C {lab_pin.sym} 600 2260 0 0 {name=l181 sig_type=std_logic lab=hd}
C {lab_pin.sym} 640 2290 0 1 {name=l182 sig_type=std_logic lab=nh}
C {lab_pin.sym} 640 2260 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2260 0 0 {name=MI0N1
W=0.42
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
C {lab_pin.sym} 1060 2230 0 1 {name=l184 sig_type=std_logic lab=c0b}
C {lab_pin.sym} 1020 2260 0 0 {name=l185 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1060 2290 0 1 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2260 0 1 {name=l187 sig_type=std_logic lab=vss}
T {minimum inverters, static during a read} 1120 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2260 0 0 {name=MI0P1
W=0.84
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
C {lab_pin.sym} 1480 2230 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 2260 0 0 {name=l189 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1480 2290 0 1 {name=l190 sig_type=std_logic lab=c0b}
C {lab_pin.sym} 1480 2260 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2440 0 0 {name=MI0N2
W=0.42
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
C {lab_pin.sym} 220 2410 0 1 {name=l192 sig_type=std_logic lab=c0d}
C {lab_pin.sym} 180 2440 0 0 {name=l193 sig_type=std_logic lab=c0b}
C {lab_pin.sym} 220 2470 0 1 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2440 0 1 {name=l195 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 2440 0 0 {name=MI0P2
W=0.84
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
C {lab_pin.sym} 640 2410 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 2440 0 0 {name=l197 sig_type=std_logic lab=c0b}
C {lab_pin.sym} 640 2470 0 1 {name=l198 sig_type=std_logic lab=c0d}
C {lab_pin.sym} 640 2440 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2440 0 0 {name=MI1N1
W=0.42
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
C {lab_pin.sym} 1060 2410 0 1 {name=l200 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 1020 2440 0 0 {name=l201 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1060 2470 0 1 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2440 0 1 {name=l203 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2440 0 0 {name=MI1P1
W=0.84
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
C {lab_pin.sym} 1480 2410 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 2440 0 0 {name=l205 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1480 2470 0 1 {name=l206 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 1480 2440 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2620 0 0 {name=MI1N2
W=0.42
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
C {lab_pin.sym} 220 2590 0 1 {name=l208 sig_type=std_logic lab=c1d}
C {lab_pin.sym} 180 2620 0 0 {name=l209 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 220 2650 0 1 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2620 0 1 {name=l211 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 2620 0 0 {name=MI1P2
W=0.84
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
C {lab_pin.sym} 640 2590 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 2620 0 0 {name=l213 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 640 2650 0 1 {name=l214 sig_type=std_logic lab=c1d}
C {lab_pin.sym} 640 2620 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2620 0 0 {name=MI2N1
W=0.42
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
C {lab_pin.sym} 1060 2590 0 1 {name=l216 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 1020 2620 0 0 {name=l217 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1060 2650 0 1 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2620 0 1 {name=l219 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2620 0 0 {name=MI2P1
W=0.84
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
C {lab_pin.sym} 1480 2590 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 2620 0 0 {name=l221 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1480 2650 0 1 {name=l222 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 1480 2620 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2800 0 0 {name=MI2N2
W=0.42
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
C {lab_pin.sym} 220 2770 0 1 {name=l224 sig_type=std_logic lab=c2d}
C {lab_pin.sym} 180 2800 0 0 {name=l225 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 220 2830 0 1 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2800 0 1 {name=l227 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 2800 0 0 {name=MI2P2
W=0.84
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
C {lab_pin.sym} 640 2770 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 2800 0 0 {name=l229 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 640 2830 0 1 {name=l230 sig_type=std_logic lab=c2d}
C {lab_pin.sym} 640 2800 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2800 0 0 {name=MI3N1
W=0.42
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
C {lab_pin.sym} 1060 2770 0 1 {name=l232 sig_type=std_logic lab=c3b}
C {lab_pin.sym} 1020 2800 0 0 {name=l233 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1060 2830 0 1 {name=l234 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2800 0 1 {name=l235 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2800 0 0 {name=MI3P1
W=0.84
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
C {lab_pin.sym} 1480 2770 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 2800 0 0 {name=l237 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1480 2830 0 1 {name=l238 sig_type=std_logic lab=c3b}
C {lab_pin.sym} 1480 2800 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2980 0 0 {name=MI3N2
W=0.42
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
C {lab_pin.sym} 220 2950 0 1 {name=l240 sig_type=std_logic lab=c3d}
C {lab_pin.sym} 180 2980 0 0 {name=l241 sig_type=std_logic lab=c3b}
C {lab_pin.sym} 220 3010 0 1 {name=l242 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2980 0 1 {name=l243 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 2980 0 0 {name=MI3P2
W=0.84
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
C {lab_pin.sym} 640 2950 0 1 {name=l244 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 2980 0 0 {name=l245 sig_type=std_logic lab=c3b}
C {lab_pin.sym} 640 3010 0 1 {name=l246 sig_type=std_logic lab=c3d}
C {lab_pin.sym} 640 2980 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2980 0 0 {name=MI4N1
W=0.42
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
C {lab_pin.sym} 1060 2950 0 1 {name=l248 sig_type=std_logic lab=c4b}
C {lab_pin.sym} 1020 2980 0 0 {name=l249 sig_type=std_logic lab=code4}
C {lab_pin.sym} 1060 3010 0 1 {name=l250 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2980 0 1 {name=l251 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2980 0 0 {name=MI4P1
W=0.84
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
C {lab_pin.sym} 1480 2950 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 2980 0 0 {name=l253 sig_type=std_logic lab=code4}
C {lab_pin.sym} 1480 3010 0 1 {name=l254 sig_type=std_logic lab=c4b}
C {lab_pin.sym} 1480 2980 0 1 {name=l255 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 3160 0 0 {name=MI4N2
W=0.42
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
C {lab_pin.sym} 220 3130 0 1 {name=l256 sig_type=std_logic lab=c4d}
C {lab_pin.sym} 180 3160 0 0 {name=l257 sig_type=std_logic lab=c4b}
C {lab_pin.sym} 220 3190 0 1 {name=l258 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 3160 0 1 {name=l259 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 3160 0 0 {name=MI4P2
W=0.84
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
C {lab_pin.sym} 640 3130 0 1 {name=l260 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 3160 0 0 {name=l261 sig_type=std_logic lab=c4b}
C {lab_pin.sym} 640 3190 0 1 {name=l262 sig_type=std_logic lab=c4d}
C {lab_pin.sym} 640 3160 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3160 0 0 {name=MI5N1
W=0.42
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
C {lab_pin.sym} 1060 3130 0 1 {name=l264 sig_type=std_logic lab=c5b}
C {lab_pin.sym} 1020 3160 0 0 {name=l265 sig_type=std_logic lab=code5}
C {lab_pin.sym} 1060 3190 0 1 {name=l266 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 3160 0 1 {name=l267 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 3160 0 0 {name=MI5P1
W=0.84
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
C {lab_pin.sym} 1480 3130 0 1 {name=l268 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 3160 0 0 {name=l269 sig_type=std_logic lab=code5}
C {lab_pin.sym} 1480 3190 0 1 {name=l270 sig_type=std_logic lab=c5b}
C {lab_pin.sym} 1480 3160 0 1 {name=l271 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 3340 0 0 {name=MI5N2
W=0.42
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
C {lab_pin.sym} 220 3310 0 1 {name=l272 sig_type=std_logic lab=c5d}
C {lab_pin.sym} 180 3340 0 0 {name=l273 sig_type=std_logic lab=c5b}
C {lab_pin.sym} 220 3370 0 1 {name=l274 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 3340 0 1 {name=l275 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 3340 0 0 {name=MI5P2
W=0.84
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
C {lab_pin.sym} 640 3310 0 1 {name=l276 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 3340 0 0 {name=l277 sig_type=std_logic lab=c5b}
C {lab_pin.sym} 640 3370 0 1 {name=l278 sig_type=std_logic lab=c5d}
C {lab_pin.sym} 640 3340 0 1 {name=l279 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3340 0 0 {name=MI6N1
W=0.42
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
C {lab_pin.sym} 1060 3310 0 1 {name=l280 sig_type=std_logic lab=c6b}
C {lab_pin.sym} 1020 3340 0 0 {name=l281 sig_type=std_logic lab=code6}
C {lab_pin.sym} 1060 3370 0 1 {name=l282 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 3340 0 1 {name=l283 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 3340 0 0 {name=MI6P1
W=0.84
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
C {lab_pin.sym} 1480 3310 0 1 {name=l284 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 3340 0 0 {name=l285 sig_type=std_logic lab=code6}
C {lab_pin.sym} 1480 3370 0 1 {name=l286 sig_type=std_logic lab=c6b}
C {lab_pin.sym} 1480 3340 0 1 {name=l287 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 3520 0 0 {name=MI6N2
W=0.42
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
C {lab_pin.sym} 220 3490 0 1 {name=l288 sig_type=std_logic lab=c6d}
C {lab_pin.sym} 180 3520 0 0 {name=l289 sig_type=std_logic lab=c6b}
C {lab_pin.sym} 220 3550 0 1 {name=l290 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 3520 0 1 {name=l291 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 3520 0 0 {name=MI6P2
W=0.84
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
C {lab_pin.sym} 640 3490 0 1 {name=l292 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 3520 0 0 {name=l293 sig_type=std_logic lab=c6b}
C {lab_pin.sym} 640 3550 0 1 {name=l294 sig_type=std_logic lab=c6d}
C {lab_pin.sym} 640 3520 0 1 {name=l295 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3520 0 0 {name=MIHN1
W=0.42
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
C {lab_pin.sym} 1060 3490 0 1 {name=l296 sig_type=std_logic lab=hb}
C {lab_pin.sym} 1020 3520 0 0 {name=l297 sig_type=std_logic lab=half}
C {lab_pin.sym} 1060 3550 0 1 {name=l298 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 3520 0 1 {name=l299 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 3520 0 0 {name=MIHP1
W=0.84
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
C {lab_pin.sym} 1480 3490 0 1 {name=l300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 3520 0 0 {name=l301 sig_type=std_logic lab=half}
C {lab_pin.sym} 1480 3550 0 1 {name=l302 sig_type=std_logic lab=hb}
C {lab_pin.sym} 1480 3520 0 1 {name=l303 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 3700 0 0 {name=MIHN2
W=0.42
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
C {lab_pin.sym} 220 3670 0 1 {name=l304 sig_type=std_logic lab=hd}
C {lab_pin.sym} 180 3700 0 0 {name=l305 sig_type=std_logic lab=hb}
C {lab_pin.sym} 220 3730 0 1 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 3700 0 1 {name=l307 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 3700 0 0 {name=MIHP2
W=0.84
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
C {lab_pin.sym} 640 3670 0 1 {name=l308 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 3700 0 0 {name=l309 sig_type=std_logic lab=hb}
C {lab_pin.sym} 640 3730 0 1 {name=l310 sig_type=std_logic lab=hd}
C {lab_pin.sym} 640 3700 0 1 {name=l311 sig_type=std_logic lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=itp}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=itn}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=code0}
C {ipin.sym} -400 0 0 0 {name=p6 lab=code1}
C {ipin.sym} -400 40 0 0 {name=p7 lab=code2}
C {ipin.sym} -400 80 0 0 {name=p8 lab=code3}
C {ipin.sym} -400 120 0 0 {name=p9 lab=code4}
C {ipin.sym} -400 160 0 0 {name=p10 lab=code5}
C {ipin.sym} -400 200 0 0 {name=p11 lab=code6}
C {ipin.sym} -400 240 0 0 {name=p12 lab=half}
C {ipin.sym} -400 280 0 0 {name=p13 lab=ibt}
C {ipin.sym} -400 320 0 0 {name=p14 lab=vcm}
T {ibt takes 10 uA from the bench} -400 660 0 0 0.2 0.2 {}
T {MR1 and MR2 sit in an isolated p-well} -400 690 0 0 0.2 0.2 {}
T {matches RT1} 1540 500 0 0 0.2 0.2 {}
T {matches RT1} 280 680 0 0 0.2 0.2 {}
T {matches RT1} 700 680 0 0 0.2 0.2 {}
T {matches RT1} 1120 680 0 0 0.2 0.2 {}
T {matches RT1} 1540 680 0 0 0.2 0.2 {}
T {matches RT1} 280 860 0 0 0.2 0.2 {}
T {matches RT1} 700 860 0 0 0.2 0.2 {}
T {matches RT1} 1120 860 0 0 0.2 0.2 {}
T {matches RT1} 1540 860 0 0 0.2 0.2 {}
T {matches RT1} 280 1040 0 0 0.2 0.2 {}
T {matches RT1} 700 1040 0 0 0.2 0.2 {}
T {matches RT1} 1120 1040 0 0 0.2 0.2 {}
T {matches RT1} 1540 1040 0 0 0.2 0.2 {}
T {matches RT1} 280 1220 0 0 0.2 0.2 {}
T {matches RT1} 700 1220 0 0 0.2 0.2 {}
T {bit 2, 8 half-lsb units} 280 1580 0 0 0.2 0.2 {}
T {bit 3, 16 half-lsb units} 1540 1580 0 0 0.2 0.2 {}
T {bit 4, 32 half-lsb units} 1120 1760 0 0 0.2 0.2 {}
T {bit 5, 64 half-lsb units} 700 1940 0 0 0.2 0.2 {}
T {bit 6, 128 half-lsb units} 280 2120 0 0 0.2 0.2 {}
T {steers bit 1 to itp, matches MSN1} 1120 1400 0 0 0.2 0.2 {}
T {steers bit 2 to itp, matches MSN2} 700 1580 0 0 0.2 0.2 {}
T {steers bit 3 to itp, matches MSN3} 280 1760 0 0 0.2 0.2 {}
T {steers bit 5 to itp, matches MSN5} 1120 1940 0 0 0.2 0.2 {}
T {steers bit 6 to itp, matches MSN6} 700 2120 0 0 0.2 0.2 {}
T {steers bit 1 to itn; width follows the bit current} 1540 1400 0 0 0.2 0.2 {}
T {steers bit 2 to itn; width follows the bit current} 1120 1580 0 0 0.2 0.2 {}
T {steers bit 3 to itn; width follows the bit current} 700 1760 0 0 0.2 0.2 {}
T {steers bit 4 to itn; width follows the bit current} 280 1940 0 0 0.2 0.2 {}
T {steers bit 5 to itn; width follows the bit current} 1540 1940 0 0 0.2 0.2 {}
T {steers bit 6 to itn; width follows the bit current} 1120 2120 0 0 0.2 0.2 {}
T {matches MSPH} 700 2300 0 0 0.2 0.2 {}
T {twice the nfet, for equal edges} 1540 2300 0 0 0.2 0.2 {}
T {minimum inverter, as MI0N1} 280 2480 0 0 0.2 0.2 {}
T {twice the nfet, for equal edges} 700 2480 0 0 0.2 0.2 {}
T {minimum inverter, as MI0N1} 1120 2480 0 0 0.2 0.2 {}
T {twice the nfet, for equal edges} 1540 2480 0 0 0.2 0.2 {}
T {minimum inverter, as MI0N1} 280 2660 0 0 0.2 0.2 {}
T {twice the nfet, for equal edges} 700 2660 0 0 0.2 0.2 {}
T {minimum inverter, as MI0N1} 1120 2660 0 0 0.2 0.2 {}
T {twice the nfet, for equal edges} 1540 2660 0 0 0.2 0.2 {}
T {minimum inverter, as MI0N1} 280 2840 0 0 0.2 0.2 {}
T {twice the nfet, for equal edges} 700 2840 0 0 0.2 0.2 {}
T {minimum inverter, as MI0N1} 1120 2840 0 0 0.2 0.2 {}
T {twice the nfet, for equal edges} 1540 2840 0 0 0.2 0.2 {}
T {minimum inverter, as MI0N1} 280 3020 0 0 0.2 0.2 {}
T {twice the nfet, for equal edges} 700 3020 0 0 0.2 0.2 {}
T {minimum inverter, as MI0N1} 1120 3020 0 0 0.2 0.2 {}
T {twice the nfet, for equal edges} 1540 3020 0 0 0.2 0.2 {}
T {minimum inverter, as MI0N1} 280 3200 0 0 0.2 0.2 {}
T {twice the nfet, for equal edges} 700 3200 0 0 0.2 0.2 {}
T {minimum inverter, as MI0N1} 1120 3200 0 0 0.2 0.2 {}
T {twice the nfet, for equal edges} 1540 3200 0 0 0.2 0.2 {}
T {minimum inverter, as MI0N1} 280 3380 0 0 0.2 0.2 {}
T {twice the nfet, for equal edges} 700 3380 0 0 0.2 0.2 {}
T {minimum inverter, as MI0N1} 1120 3380 0 0 0.2 0.2 {}
T {twice the nfet, for equal edges} 1540 3380 0 0 0.2 0.2 {}
T {minimum inverter, as MI0N1} 280 3560 0 0 0.2 0.2 {}
T {twice the nfet, for equal edges} 700 3560 0 0 0.2 0.2 {}
T {minimum inverter, as MI0N1} 1120 3560 0 0 0.2 0.2 {}
T {twice the nfet, for equal edges} 1540 3560 0 0 0.2 0.2 {}
T {minimum inverter, as MI0N1} 280 3740 0 0 0.2 0.2 {}
T {twice the nfet, for equal edges} 700 3740 0 0 0.2 0.2 {}
