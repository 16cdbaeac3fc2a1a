v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -70 -70 70 -70 70 70 -70 70 -70 -70 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 20 -70 20 {}
L 4 -90 40 -70 40 {}
L 4 70 0 90 0 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=sense_p dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=sense_n dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=cmp_clk dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=chop dir=in}
B 5 87.5 -2.5 92.5 2.5 {name=cmp dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {sense_p} -65 -45 0 0 0.15 0.15 {}
T {sense_n} -65 -25 0 0 0.15 0.15 {}
T {cmp_clk} -65 15 0 0 0.15 0.15 {}
T {chop} -65 35 0 0 0.15 0.15 {}
T {cmp} 40 -5 0 0 0.15 0.15 {}
T {vdd} -8 -65 0 0 0.15 0.15 {}
T {vss} -8 55 0 0 0.15 0.15 {}
T {@symname} -35 -90 0 0 0.2 0.2 {}
T {@name} 10 75 0 0 0.2 0.2 {}
