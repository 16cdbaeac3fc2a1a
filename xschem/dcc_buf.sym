v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 0 -40 0 {}
L 4 -60 -20 -40 -20 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 -30 60 -30 40 {}
L 4 -20 60 -20 40 {}
L 4 -10 60 -10 40 {}
L 4 0 60 0 40 {}
L 4 10 60 10 40 {}
L 4 20 60 20 40 {}
L 4 30 60 30 40 {}
L 4 60 40 40 40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 -32.5 57.5 -27.5 62.5 {name=c0 dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=c1 dir=in}
B 5 -12.5 57.5 -7.5 62.5 {name=c2 dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=c3 dir=in}
B 5 7.5 57.5 12.5 62.5 {name=c4 dir=in}
B 5 17.5 57.5 22.5 62.5 {name=c5 dir=in}
B 5 27.5 57.5 32.5 62.5 {name=c6 dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vbp dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 57.5 37.5 62.5 42.5 {name=vss dir=inout}
T {@symname} -30 -30 0 0 0.2 0.2 {}
T {@name} 45 -25 0 0 0.2 0.2 {}
T {c0} -34 30 0 0 0.08 0.08 {}
T {c6} 26 30 0 0 0.08 0.08 {}
T {vbp} -37 -24 0 0 0.08 0.08 {}
