v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -60 -50 60 -50 60 50 -60 50 -60 -50 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=sense_p dir=out}
B 5 77.5 17.5 82.5 22.5 {name=sense_n dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {in} -55 -5 0 0 0.15 0.15 {}
T {sense_p} 15 -25 0 0 0.15 0.15 {}
T {sense_n} 15 15 0 0 0.15 0.15 {}
T {vdd} -8 -45 0 0 0.15 0.15 {}
T {vss} -8 35 0 0 0.15 0.15 {}
T {@symname} -30 -70 0 0 0.2 0.2 {}
T {@name} 10 55 0 0 0.2 0.2 {}
