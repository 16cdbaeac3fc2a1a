v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -50 -40 50 -40 50 40 -50 40 -50 -40 {}
L 4 -70 0 -50 0 {}
L 4 50 0 70 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=vbias dir=in}
B 5 67.5 -2.5 72.5 2.5 {name=vbp dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vbias} -45 -5 0 0 0.15 0.15 {}
T {vbp} 20 -5 0 0 0.15 0.15 {}
T {@symname} -30 -25 0 0 0.2 0.2 {}
T {@name} 10 45 0 0 0.2 0.2 {}
