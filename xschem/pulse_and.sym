v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname logic=@logic drive=@drive stack=@stack"
template="name=x1 logic=1 drive=1 stack=1"}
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
B 5 -82.5 -22.5 -77.5 -17.5 {name=a dir=in}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=b dir=in}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=y dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {a} -55 -26 0 0 0.15 0.15 {}
T {b} -55 14 0 0 0.15 0.15 {}
T {y} 55 -26 0 1 0.15 0.15 {}
T {vdd} 5 -66 0 0 0.15 0.15 {}
T {vss} 5 56 0 0 0.15 0.15 {}
T {@symname} -30 -80 0 0 0.2 0.2 {}
T {@name} 5 55 0 0 0.2 0.2 {}
