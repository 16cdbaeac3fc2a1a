v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulse_and  AND gate of the pulse generator} -100 -460 0 0 0.4 0.4 {}
T {The slice feeds the closing edge to a in both ANDs, so p1 alone ends every window.
A fast rise and a slower fall keep the closing switch on until the next one conducts.} -100 -420 0 0 0.25 0.25 {}
C {ipin.sym} 20 -200 0 0 {name=pin0 lab=a}
C {ipin.sym} 20 80 0 0 {name=pin1 lab=b}
C {opin.sym} 480 -60 0 0 {name=pin2 lab=y}
C {iopin.sym} 20 -260 0 1 {name=pin3 lab=vdd}
C {iopin.sym} 20 160 0 1 {name=pin4 lab=vss}
N 20 -260 120 -260 {lab=vdd}
N 120 -260 240 -260 {lab=vdd}
N 240 -260 420 -260 {lab=vdd}
N 120 -260 120 -230 {lab=vdd}
N 240 -260 240 -230 {lab=vdd}
N 420 -260 420 -230 {lab=vdd}
N 120 -230 120 -200 {lab=vdd}
N 240 -230 240 -200 {lab=vdd}
N 420 -230 420 -200 {lab=vdd}
C {pfet.sym} 100 -200 0 0 {name=p1 model=pmos_slvt nfin=40}
T {closing pull-up, sized for about 3 ps of
window overlap at vdd/2 at tt} 20 -330 0 0 0.15 0.15 {}
C {pfet.sym} 220 -200 0 0 {name=p2 model=pmos_slvt nfin=8}
C {lab_pin.sym} 200 -200 0 0 {name=l1 lab=b}
T {holds nand while b is low;
b never ends a window} 250 -190 0 0 0.15 0.15 {}
N 20 -200 80 -200 {lab=a}
N 120 -170 120 -130 {lab=nand}
N 240 -170 240 -130 {lab=nand}
N 120 -130 240 -130 {lab=nand}
N 120 -130 120 -70 {lab=nand}
N 240 -130 360 -130 {lab=nand}
C {nfet.sym} 100 -40 0 0 {name=n1 model=nmos_slvt nfin=24}
C {lab_pin.sym} 80 -40 0 0 {name=l2 lab=a}
T {opening pull-down: a fast
nand fall gives a fast output rise} 160 -60 0 0 0.15 0.15 {}
N 120 -10 120 50 {lab=mid}
C {nfet.sym} 100 80 0 0 {name=n2 model=nmos_slvt nfin=24}
N 20 80 80 80 {lab=b}
T {equal to n1} 160 90 0 0 0.15 0.15 {}
N 120 -40 150 -40 {lab=vss}
N 150 -40 150 80 {lab=vss}
N 120 80 150 80 {lab=vss}
N 150 80 150 160 {lab=vss}
N 120 110 120 160 {lab=vss}
N 20 160 120 160 {lab=vss}
N 120 160 150 160 {lab=vss}
N 150 160 420 160 {lab=vss}
N 360 -200 360 -130 {lab=nand}
N 360 -130 360 80 {lab=nand}
N 360 -200 380 -200 {lab=nand}
N 360 80 380 80 {lab=nand}
C {pfet.sym} 400 -200 0 0 {name=p3 model=pmos_slvt nfin=48}
T {fast rise, about 3 ps 20-80 %
into a weight-8 switch at tt} 450 -250 0 0 0.15 0.15 {}
C {nfet.sym} 400 80 0 0 {name=n3 model=nmos_slvt nfin=16}
T {slower fall, so the closing switch
stays on through the handover} 450 90 0 0 0.15 0.15 {}
N 420 80 420 110 {lab=vss}
N 420 110 420 160 {lab=vss}
N 420 -170 420 -60 {lab=y}
N 420 -60 420 50 {lab=y}
N 420 -60 480 -60 {lab=y}
