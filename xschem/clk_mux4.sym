v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -130 60 -130 {}
L 4 -60 130 60 130 {}
L 4 -60 -130 -60 130 {}
L 4 60 -130 60 130 {}
L 4 0 -150 0 -130 {}
L 4 0 130 0 150 {}
L 4 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=ck0 dir=in}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=ck90 dir=in}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ck180 dir=in}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ck270 dir=in}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=psel0 dir=in}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=psel1 dir=in}
L 4 60 -100 80 -100 {}
B 5 77.5 -102.5 82.5 -97.5 {name=out dir=out}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout}
T {ck0} -55 -106 0 0 0.15 0.15 {}
T {ck90} -55 -66 0 0 0.15 0.15 {}
T {ck180} -55 -26 0 0 0.15 0.15 {}
T {ck270} -55 14 0 0 0.15 0.15 {}
T {psel0} -55 54 0 0 0.15 0.15 {}
T {psel1} -55 94 0 0 0.15 0.15 {}
T {out} 55 -106 0 1 0.15 0.15 {}
T {vdd} 5 -146 0 0 0.15 0.15 {}
T {vss} 5 136 0 0 0.15 0.15 {}
T {@symname} -30 -160 0 0 0.2 0.2 {}
T {@name} 5 135 0 0 0.2 0.2 {}
