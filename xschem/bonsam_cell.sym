v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generated="by make symbols from bonsam_cell.sch"
}
T {@symname} -67.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -102 0 0 0.2 0.2 {}
P 4 5 130 -90 -130 -90 -130 90 130 90 130 -90 {}
B 5 147.5 -82.5 152.5 -77.5 {name=vdd dir=inout}
L 7 130 -80 150 -80 {}
T {vdd} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=vss dir=inout}
L 7 130 -60 150 -60 {}
T {vss} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=wbp dir=inout}
L 7 130 -40 150 -40 {}
T {wbp} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=wbn dir=inout}
L 7 130 -20 150 -20 {}
T {wbn} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=rop dir=inout}
L 7 130 0 150 0 {}
T {rop} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=ron dir=inout}
L 7 130 20 150 20 {}
T {ron} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=rip dir=inout}
L 7 130 40 150 40 {}
T {rip} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=rin dir=inout}
L 7 130 60 150 60 {}
T {rin} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=vcm dir=inout}
L 7 130 80 150 80 {}
T {vcm} 125 76 0 1 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=wr dir=in}
L 4 -150 -80 -130 -80 {}
T {wr} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=smp dir=in}
L 4 -150 -60 -130 -60 {}
T {smp} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=rd dir=in}
L 4 -150 -40 -130 -40 {}
T {rd} -125 -44 0 0 0.2 0.2 {}
