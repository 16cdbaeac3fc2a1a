v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname weight=@weight"
template="name=x1 weight=1"}
V {}
S {}
E {}
P 4 5 -60 -100 60 -100 60 100 -60 100 -60 -100 {}
L 4 -80 -90 -60 -90 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 60 -30 80 -30 {}
L 4 60 30 80 30 {}
L 4 -80 80 -60 80 {}
L 4 0 100 0 120 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=sp0 dir=in}
B 5 -82.5 -72.5 -77.5 -67.5 {name=sp1 dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=sp2 dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=sp3 dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=sn0 dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=sn1 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=sn2 dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=sn3 dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=outp dir=out}
B 5 77.5 27.5 82.5 32.5 {name=outn dir=out}
B 5 -82.5 77.5 -77.5 82.5 {name=vbias dir=in}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {sp0} -55 -95 0 0 0.15 0.15 {}
T {sp1} -55 -75 0 0 0.15 0.15 {}
T {sp2} -55 -55 0 0 0.15 0.15 {}
T {sp3} -55 -35 0 0 0.15 0.15 {}
T {sn0} -55 -15 0 0 0.15 0.15 {}
T {sn1} -55 5 0 0 0.15 0.15 {}
T {sn2} -55 25 0 0 0.15 0.15 {}
T {sn3} -55 45 0 0 0.15 0.15 {}
T {outp} 20 -35 0 0 0.15 0.15 {}
T {outn} 20 25 0 0 0.15 0.15 {}
T {vbias} -55 75 0 0 0.15 0.15 {}
T {vss} -10 85 0 0 0.15 0.15 {}
T {@symname} -30 -120 0 0 0.2 0.2 {}
T {@name weight=@weight} -30 105 0 0 0.2 0.2 {}
