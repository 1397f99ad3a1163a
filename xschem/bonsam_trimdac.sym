v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generated="by make symbols from bonsam_trimdac.sch"
}
T {@symname} -81 -6 0 0 0.3 0.3 {}
T {@name} 135 -112 0 0 0.2 0.2 {}
P 4 5 130 -100 -130 -100 -130 100 130 100 130 -100 {}
B 5 147.5 -92.5 152.5 -87.5 {name=vdd dir=inout}
L 7 130 -90 150 -90 {}
T {vdd} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=vss dir=inout}
L 7 130 -70 150 -70 {}
T {vss} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=itp dir=inout}
L 7 130 -50 150 -50 {}
T {itp} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=itn dir=inout}
L 7 130 -30 150 -30 {}
T {itn} 125 -34 0 1 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=code0 dir=in}
L 4 -150 -90 -130 -90 {}
T {code0} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=code1 dir=in}
L 4 -150 -70 -130 -70 {}
T {code1} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=code2 dir=in}
L 4 -150 -50 -130 -50 {}
T {code2} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=code3 dir=in}
L 4 -150 -30 -130 -30 {}
T {code3} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=code4 dir=in}
L 4 -150 -10 -130 -10 {}
T {code4} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=code5 dir=in}
L 4 -150 10 -130 10 {}
T {code5} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=code6 dir=in}
L 4 -150 30 -130 30 {}
T {code6} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=half dir=in}
L 4 -150 50 -130 50 {}
T {half} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=ibt dir=in}
L 4 -150 70 -130 70 {}
T {ibt} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=vcm dir=in}
L 4 -150 90 -130 90 {}
T {vcm} -125 86 0 0 0.2 0.2 {}
