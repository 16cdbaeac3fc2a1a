v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=d dir=in}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=clk dir=in}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=q dir=out}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=qb dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {d} -55 -26 0 0 0.15 0.15 {}
T {clk} -55 14 0 0 0.15 0.15 {}
T {q} 55 -26 0 1 0.15 0.15 {}
T {qb} 55 14 0 1 0.15 0.15 {}
T {vdd} 5 -66 0 0 0.15 0.15 {}
T {vss} 5 56 0 0 0.15 0.15 {}
T {@symname} -30 -80 0 0 0.2 0.2 {}
T {@name} 5 55 0 0 0.2 0.2 {}
