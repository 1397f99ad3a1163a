v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MSW1N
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
C {lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=swb}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=swap}
C {lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {static during a search, so small} 280 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=MSW1P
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
C {lab_pin.sym} 640 70 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 100 0 0 {name=l6 sig_type=std_logic lab=swap}
C {lab_pin.sym} 640 130 0 1 {name=l7 sig_type=std_logic lab=swb}
C {lab_pin.sym} 640 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 100 0 0 {name=MSW2N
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
C {lab_pin.sym} 1060 70 0 1 {name=l9 sig_type=std_logic lab=swd}
C {lab_pin.sym} 1020 100 0 0 {name=l10 sig_type=std_logic lab=swb}
C {lab_pin.sym} 1060 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 100 0 0 {name=MSW2P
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
C {lab_pin.sym} 1480 70 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 100 0 0 {name=l14 sig_type=std_logic lab=swb}
C {lab_pin.sym} 1480 130 0 1 {name=l15 sig_type=std_logic lab=swd}
C {lab_pin.sym} 1480 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 280 0 0 {name=MTN1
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
C {lab_pin.sym} 220 250 0 1 {name=l17 sig_type=std_logic lab=inp}
C {lab_pin.sym} 180 280 0 0 {name=l18 sig_type=std_logic lab=swb}
C {lab_pin.sym} 220 310 0 1 {name=l19 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 220 280 0 1 {name=l20 sig_type=std_logic lab=vss}
T {straight path at swap low; lvt and wide, so its mismatch leaves no offset that the swap keeps} 280 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 280 0 0 {name=MTP1
W=10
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
C {lab_pin.sym} 640 250 0 1 {name=l21 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 600 280 0 0 {name=l22 sig_type=std_logic lab=swd}
C {lab_pin.sym} 640 310 0 1 {name=l23 sig_type=std_logic lab=inp}
C {lab_pin.sym} 640 280 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {lvt, a pfet_01v8 is nearly off at 0.9 V in ss_cold} 700 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 280 0 0 {name=MTN2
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
C {lab_pin.sym} 1060 250 0 1 {name=l25 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1020 280 0 0 {name=l26 sig_type=std_logic lab=swb}
C {lab_pin.sym} 1060 310 0 1 {name=l27 sig_type=std_logic lab=gn0}
C {lab_pin.sym} 1060 280 0 1 {name=l28 sig_type=std_logic lab=vss}
T {matches MTN1} 1120 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 280 0 0 {name=MTP2
W=10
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
C {lab_pin.sym} 1480 250 0 1 {name=l29 sig_type=std_logic lab=gn0}
C {lab_pin.sym} 1440 280 0 0 {name=l30 sig_type=std_logic lab=swd}
C {lab_pin.sym} 1480 310 0 1 {name=l31 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1480 280 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {matches MTP1} 1540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 460 0 0 {name=MTN3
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
C {lab_pin.sym} 220 430 0 1 {name=l33 sig_type=std_logic lab=inn}
C {lab_pin.sym} 180 460 0 0 {name=l34 sig_type=std_logic lab=swd}
C {lab_pin.sym} 220 490 0 1 {name=l35 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 220 460 0 1 {name=l36 sig_type=std_logic lab=vss}
T {crossed path at swap high, matches MTN1} 280 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 460 0 0 {name=MTP3
W=10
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
C {lab_pin.sym} 640 430 0 1 {name=l37 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 600 460 0 0 {name=l38 sig_type=std_logic lab=swb}
C {lab_pin.sym} 640 490 0 1 {name=l39 sig_type=std_logic lab=inn}
C {lab_pin.sym} 640 460 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {matches MTP1} 700 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 460 0 0 {name=MTN4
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
C {lab_pin.sym} 1060 430 0 1 {name=l41 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1020 460 0 0 {name=l42 sig_type=std_logic lab=swd}
C {lab_pin.sym} 1060 490 0 1 {name=l43 sig_type=std_logic lab=gn0}
C {lab_pin.sym} 1060 460 0 1 {name=l44 sig_type=std_logic lab=vss}
T {matches MTN3} 1120 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 460 0 0 {name=MTP4
W=10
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
C {lab_pin.sym} 1480 430 0 1 {name=l45 sig_type=std_logic lab=gn0}
C {lab_pin.sym} 1440 460 0 0 {name=l46 sig_type=std_logic lab=swb}
C {lab_pin.sym} 1480 490 0 1 {name=l47 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1480 460 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {matches MTP3} 1540 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=MCK1N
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
C {lab_pin.sym} 220 610 0 1 {name=l49 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 180 640 0 0 {name=l50 sig_type=std_logic lab=cclk}
C {lab_pin.sym} 220 670 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 640 0 1 {name=l52 sig_type=std_logic lab=vss}
T {opens the nfet of the hold switch first} 280 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 640 0 0 {name=MCK1P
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
C {lab_pin.sym} 640 610 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 640 0 0 {name=l54 sig_type=std_logic lab=cclk}
C {lab_pin.sym} 640 670 0 1 {name=l55 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 640 640 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 640 0 0 {name=MCK2N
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
C {lab_pin.sym} 1060 610 0 1 {name=l57 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 1020 640 0 0 {name=l58 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1060 670 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 640 0 1 {name=l60 sig_type=std_logic lab=vss}
T {opens the pfet of the hold switch} 1120 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 640 0 0 {name=MCK2P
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
C {lab_pin.sym} 1480 610 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 640 0 0 {name=l62 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1480 670 0 1 {name=l63 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 1480 640 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 820 0 0 {name=MCK3N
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
C {lab_pin.sym} 220 790 0 1 {name=l65 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 180 820 0 0 {name=l66 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 220 850 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 820 0 1 {name=l68 sig_type=std_logic lab=vss}
T {two stages of delay keep the tail off until the gates are held} 280 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 820 0 0 {name=MCK3P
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
C {lab_pin.sym} 640 790 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 820 0 0 {name=l70 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 640 850 0 1 {name=l71 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 640 820 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 820 0 0 {name=MCK4N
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
C {lab_pin.sym} 1060 790 0 1 {name=l73 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1020 820 0 0 {name=l74 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1060 850 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 820 0 1 {name=l76 sig_type=std_logic lab=vss}
T {drives the tail and four precharge gates} 1120 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 820 0 0 {name=MCK4P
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
C {lab_pin.sym} 1480 790 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 820 0 0 {name=l78 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1480 850 0 1 {name=l79 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1480 820 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1000 0 0 {name=MSN1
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
C {lab_pin.sym} 220 970 0 1 {name=l81 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 180 1000 0 0 {name=l82 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 220 1030 0 1 {name=l83 sig_type=std_logic lab=gp}
C {lab_pin.sym} 220 1000 0 1 {name=l84 sig_type=std_logic lab=vss}
T {hold switch, open while the latch decides, so the kick stays off the swap gates} 280 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1000 0 0 {name=MSP1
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
C {lab_pin.sym} 640 970 0 1 {name=l85 sig_type=std_logic lab=gp}
C {lab_pin.sym} 600 1000 0 0 {name=l86 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 640 1030 0 1 {name=l87 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 640 1000 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {with MSN1 about 3 kOhm at ss_cold; injection is an offset that the swap removes} 700 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1000 0 0 {name=MSN2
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
C {lab_pin.sym} 1060 970 0 1 {name=l89 sig_type=std_logic lab=gn0}
C {lab_pin.sym} 1020 1000 0 0 {name=l90 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1060 1030 0 1 {name=l91 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1060 1000 0 1 {name=l92 sig_type=std_logic lab=vss}
T {matches MSN1} 1120 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 1000 0 0 {name=MSP2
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
C {lab_pin.sym} 1480 970 0 1 {name=l93 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1440 1000 0 0 {name=l94 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 1480 1030 0 1 {name=l95 sig_type=std_logic lab=gn0}
C {lab_pin.sym} 1480 1000 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {matches MSP1} 1540 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1180 0 0 {name=CH1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1150 0 1 {name=l97 sig_type=std_logic lab=gp}
C {lab_pin.sym} 200 1210 0 1 {name=l98 sig_type=std_logic lab=vss}
T {98 fF holds the gate against the kick, and adds to the readout load, so no larger} 280 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1180 0 0 {name=CH2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 1150 0 1 {name=l99 sig_type=std_logic lab=gn}
C {lab_pin.sym} 620 1210 0 1 {name=l100 sig_type=std_logic lab=vss}
T {matches CH1} 700 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1180 0 0 {name=MTAIL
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
C {lab_pin.sym} 1060 1150 0 1 {name=l101 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 1180 0 0 {name=l102 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1060 1210 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1180 0 1 {name=l104 sig_type=std_logic lab=vss}
T {tail, decides in about 1.3 ns at 0.25 mV} 1120 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1180 0 0 {name=MIN1
W=16
L=0.5
nf=8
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
C {lab_pin.sym} 1480 1150 0 1 {name=l105 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1440 1180 0 0 {name=l106 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1480 1210 0 1 {name=l107 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1480 1180 0 1 {name=l108 sig_type=std_logic lab=vss}
T {input pair, 2.2 mV sigma of its own} 1540 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1360 0 0 {name=MIN2
W=16
L=0.5
nf=8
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
C {lab_pin.sym} 220 1330 0 1 {name=l109 sig_type=std_logic lab=xb}
C {lab_pin.sym} 180 1360 0 0 {name=l110 sig_type=std_logic lab=gn}
C {lab_pin.sym} 220 1390 0 1 {name=l111 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 1360 0 1 {name=l112 sig_type=std_logic lab=vss}
T {matches MIN1} 280 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1360 0 0 {name=MLN1
W=2
L=0.3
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
C {lab_pin.sym} 640 1330 0 1 {name=l113 sig_type=std_logic lab=oa}
C {lab_pin.sym} 600 1360 0 0 {name=l114 sig_type=std_logic lab=ob}
C {lab_pin.sym} 640 1390 0 1 {name=l115 sig_type=std_logic lab=xa}
C {lab_pin.sym} 640 1360 0 1 {name=l116 sig_type=std_logic lab=vss}
T {latch, offset divided by the gain of the input pair} 700 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1360 0 0 {name=MLN2
W=2
L=0.3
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
C {lab_pin.sym} 1060 1330 0 1 {name=l117 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1020 1360 0 0 {name=l118 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1060 1390 0 1 {name=l119 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1060 1360 0 1 {name=l120 sig_type=std_logic lab=vss}
T {matches MLN1} 1120 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1360 0 0 {name=MLP1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 1330 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 1360 0 0 {name=l122 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1480 1390 0 1 {name=l123 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1480 1360 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {latch load} 1540 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1540 0 0 {name=MLP2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1510 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1540 0 0 {name=l126 sig_type=std_logic lab=oa}
C {lab_pin.sym} 220 1570 0 1 {name=l127 sig_type=std_logic lab=ob}
C {lab_pin.sym} 220 1540 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {matches MLP1} 280 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1540 0 0 {name=MRS1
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
C {lab_pin.sym} 640 1510 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1540 0 0 {name=l130 sig_type=std_logic lab=ck}
C {lab_pin.sym} 640 1570 0 1 {name=l131 sig_type=std_logic lab=oa}
C {lab_pin.sym} 640 1540 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {precharge} 700 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1540 0 0 {name=MRS2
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
C {lab_pin.sym} 1060 1510 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1540 0 0 {name=l134 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1060 1570 0 1 {name=l135 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1060 1540 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1540 0 0 {name=MRS3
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
C {lab_pin.sym} 1480 1510 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 1540 0 0 {name=l138 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1480 1570 0 1 {name=l139 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1480 1540 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {precharge of the pair drains} 1540 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1720 0 0 {name=MRS4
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
C {lab_pin.sym} 220 1690 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1720 0 0 {name=l142 sig_type=std_logic lab=ck}
C {lab_pin.sym} 220 1750 0 1 {name=l143 sig_type=std_logic lab=xb}
C {lab_pin.sym} 220 1720 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 1720 0 0 {name=MOA1N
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
C {lab_pin.sym} 640 1690 0 1 {name=l145 sig_type=std_logic lab=sa}
C {lab_pin.sym} 600 1720 0 0 {name=l146 sig_type=std_logic lab=oa}
C {lab_pin.sym} 640 1750 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1720 0 1 {name=l148 sig_type=std_logic lab=vss}
T {low threshold ignores the common fall of oa and ob} 700 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1720 0 0 {name=MOA1P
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
C {lab_pin.sym} 1060 1690 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1720 0 0 {name=l150 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1060 1750 0 1 {name=l151 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1060 1720 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1720 0 0 {name=MOB1N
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
C {lab_pin.sym} 1480 1690 0 1 {name=l153 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1440 1720 0 0 {name=l154 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1480 1750 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1720 0 1 {name=l156 sig_type=std_logic lab=vss}
T {matches MOA1N} 1540 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1900 0 0 {name=MOB1P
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
C {lab_pin.sym} 220 1870 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1900 0 0 {name=l158 sig_type=std_logic lab=ob}
C {lab_pin.sym} 220 1930 0 1 {name=l159 sig_type=std_logic lab=sb}
C {lab_pin.sym} 220 1900 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 1900 0 0 {name=MQN1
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
C {lab_pin.sym} 640 1870 0 1 {name=l161 sig_type=std_logic lab=q}
C {lab_pin.sym} 600 1900 0 0 {name=l162 sig_type=std_logic lab=sb}
C {lab_pin.sym} 640 1930 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1900 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1900 0 0 {name=MQN2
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
C {lab_pin.sym} 1060 1870 0 1 {name=l165 sig_type=std_logic lab=q}
C {lab_pin.sym} 1020 1900 0 0 {name=l166 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1060 1930 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1900 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1900 0 0 {name=MQP1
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
C {lab_pin.sym} 1480 1870 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 1900 0 0 {name=l170 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1480 1930 0 1 {name=l171 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1480 1900 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 2080 0 0 {name=MQP2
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
C {lab_pin.sym} 220 2050 0 1 {name=l173 sig_type=std_logic lab=nq}
C {lab_pin.sym} 180 2080 0 0 {name=l174 sig_type=std_logic lab=qb}
C {lab_pin.sym} 220 2110 0 1 {name=l175 sig_type=std_logic lab=q}
C {lab_pin.sym} 220 2080 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 2080 0 0 {name=MQBN1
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
C {lab_pin.sym} 640 2050 0 1 {name=l177 sig_type=std_logic lab=qb}
C {lab_pin.sym} 600 2080 0 0 {name=l178 sig_type=std_logic lab=sa}
C {lab_pin.sym} 640 2110 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 2080 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2080 0 0 {name=MQBN2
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
C {lab_pin.sym} 1060 2050 0 1 {name=l181 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1020 2080 0 0 {name=l182 sig_type=std_logic lab=q}
C {lab_pin.sym} 1060 2110 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2080 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2080 0 0 {name=MQBP1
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
C {lab_pin.sym} 1480 2050 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 2080 0 0 {name=l186 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1480 2110 0 1 {name=l187 sig_type=std_logic lab=nqb}
C {lab_pin.sym} 1480 2080 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 2260 0 0 {name=MQBP2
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
C {lab_pin.sym} 220 2230 0 1 {name=l189 sig_type=std_logic lab=nqb}
C {lab_pin.sym} 180 2260 0 0 {name=l190 sig_type=std_logic lab=q}
C {lab_pin.sym} 220 2290 0 1 {name=l191 sig_type=std_logic lab=qb}
C {lab_pin.sym} 220 2260 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 2260 0 0 {name=MBN1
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
C {lab_pin.sym} 640 2230 0 1 {name=l193 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 600 2260 0 0 {name=l194 sig_type=std_logic lab=qb}
C {lab_pin.sym} 640 2290 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 2260 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2260 0 0 {name=MBP1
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
C {lab_pin.sym} 1060 2230 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 2260 0 0 {name=l198 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1060 2290 0 1 {name=l199 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1060 2260 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2260 0 0 {name=MBN2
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
C {lab_pin.sym} 1480 2230 0 1 {name=l201 sig_type=std_logic lab=qx}
C {lab_pin.sym} 1440 2260 0 0 {name=l202 sig_type=std_logic lab=q}
C {lab_pin.sym} 1480 2290 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 2260 0 1 {name=l204 sig_type=std_logic lab=vss}
T {balances the latch load} 1540 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2440 0 0 {name=MBP2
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
C {lab_pin.sym} 220 2410 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 2440 0 0 {name=l206 sig_type=std_logic lab=q}
C {lab_pin.sym} 220 2470 0 1 {name=l207 sig_type=std_logic lab=qx}
C {lab_pin.sym} 220 2440 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=swap}
C {ipin.sym} -400 0 0 0 {name=p6 lab=cclk}
C {opin.sym} -400 40 0 0 {name=p7 lab=cmp}
T {twice MSW1N} 700 140 0 0 0.2 0.2 {}
T {second swap buffer, minimum} 1120 140 0 0 0.2 0.2 {}
T {twice MSW2N} 1540 140 0 0 0.2 0.2 {}
T {twice MCK1N} 700 680 0 0 0.2 0.2 {}
T {twice MCK2N} 1540 680 0 0 0.2 0.2 {}
T {twice MCK3N} 700 860 0 0 0.2 0.2 {}
T {twice MCK4N} 1540 860 0 0 0.2 0.2 {}
T {matches MRS1} 1120 1580 0 0 0.2 0.2 {}
T {matches MRS3} 280 1760 0 0 0.2 0.2 {}
T {weak pull-up, half of MOA1N} 1120 1760 0 0 0.2 0.2 {}
T {matches MOA1P} 280 1940 0 0 0.2 0.2 {}
T {sr latch, small: only loads MOB1} 700 1940 0 0 0.2 0.2 {}
T {matches MQN1} 1120 1940 0 0 0.2 0.2 {}
T {stacked pull-up, four times MQN1} 1540 1940 0 0 0.2 0.2 {}
T {matches MQP1} 280 2120 0 0 0.2 0.2 {}
T {matches MQN1} 700 2120 0 0 0.2 0.2 {}
T {matches MQN1} 1120 2120 0 0 0.2 0.2 {}
T {matches MQP1} 1540 2120 0 0 0.2 0.2 {}
T {matches MQP1} 280 2300 0 0 0.2 0.2 {}
T {drives cmp into the bridge or the logic} 700 2300 0 0 0.2 0.2 {}
T {twice MBN1} 1120 2300 0 0 0.2 0.2 {}
T {matches MBP1} 280 2480 0 0 0.2 0.2 {}
