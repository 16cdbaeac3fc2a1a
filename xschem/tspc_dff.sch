v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_dff  Positive-edge TSPC flip-flop, true and complementary outputs} -400 -400 0 0 0.4 0.4 {}
T {qb is the third-stage node and is held static by a weak keeper from q. Devices gated by clk carry at least 8 fins.} -400 -360 0 0 0.25 0.25 {}
C {ipin.sym} -400 -280 0 0 {name=pin0 lab=d}
C {ipin.sym} -400 -240 0 0 {name=pin1 lab=clk}
C {opin.sym} -400 -200 0 0 {name=pin2 lab=q}
C {opin.sym} -400 -160 0 0 {name=pin3 lab=qb}
C {iopin.sym} -400 -120 0 0 {name=pin4 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=pin5 lab=vss}
C {pfet.sym} -100 -260 0 0 {name=p1 model=pmos_slvt nfin=8}
C {lab_pin.sym} -120 -260 0 0 {name=l1 lab=d}
C {lab_pin.sym} -80 -290 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -80 -260 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -80 -230 0 1 {name=l4 lab=s1}
T {data pull-up, in series with the clocked pmos} -75 -220 0 0 0.15 0.15 {}
C {pfet.sym} -100 -100 0 0 {name=p2 model=pmos_slvt nfin=8}
C {lab_pin.sym} -120 -100 0 0 {name=l5 lab=clk}
C {lab_pin.sym} -80 -130 0 1 {name=l6 lab=s1}
C {lab_pin.sym} -80 -100 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -80 -70 0 1 {name=l8 lab=x}
T {clocked, clock-path minimum of 8 fins} -75 -60 0 0 0.15 0.15 {}
C {nfet.sym} -100 60 0 0 {name=n1 model=nmos_slvt nfin=4}
C {lab_pin.sym} -120 60 0 0 {name=l9 lab=d}
C {lab_pin.sym} -80 30 0 1 {name=l10 lab=x}
C {lab_pin.sym} -80 60 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -80 90 0 1 {name=l12 lab=vss}
T {data pull-down, light load on d} -75 100 0 0 0.15 0.15 {}
C {pfet.sym} 200 -260 0 0 {name=p3 model=pmos_slvt nfin=8}
C {lab_pin.sym} 180 -260 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 220 -290 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 220 -260 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 220 -230 0 1 {name=l16 lab=y}
T {precharge, clock-path minimum} 225 -220 0 0 0.15 0.15 {}
C {nfet.sym} 200 -100 0 0 {name=n2 model=nmos_slvt nfin=12}
C {lab_pin.sym} 180 -100 0 0 {name=l17 lab=x}
C {lab_pin.sym} 220 -130 0 1 {name=l18 lab=y}
C {lab_pin.sym} 220 -100 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 -70 0 1 {name=l20 lab=s2}
T {evaluate, fast fall of y keeps the qb dip small} 225 -60 0 0 0.15 0.15 {}
C {nfet.sym} 200 60 0 0 {name=n3 model=nmos_slvt nfin=12}
C {lab_pin.sym} 180 60 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 220 30 0 1 {name=l22 lab=s2}
C {lab_pin.sym} 220 60 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 220 90 0 1 {name=l24 lab=vss}
T {clocked, equal to n2} 225 100 0 0 0.15 0.15 {}
C {pfet.sym} 500 -260 0 0 {name=p4 model=pmos_slvt nfin=8}
C {lab_pin.sym} 480 -260 0 0 {name=l25 lab=y}
C {lab_pin.sym} 520 -290 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 520 -260 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 520 -230 0 1 {name=l28 lab=qb}
T {raises qb into its load} 525 -220 0 0 0.15 0.15 {}
C {nfet.sym} 500 -100 0 0 {name=n5 model=nmos_slvt nfin=8}
C {lab_pin.sym} 480 -100 0 0 {name=l29 lab=y}
C {lab_pin.sym} 520 -130 0 1 {name=l30 lab=qb}
C {lab_pin.sym} 520 -100 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 520 -70 0 1 {name=l32 lab=s3}
T {on top, its precharged source slows the dip at the clock edge} 525 -60 0 0 0.15 0.15 {}
C {nfet.sym} 500 60 0 0 {name=n4 model=nmos_slvt nfin=8}
C {lab_pin.sym} 480 60 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 520 30 0 1 {name=l34 lab=s3}
C {lab_pin.sym} 520 60 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 520 90 0 1 {name=l36 lab=vss}
T {clocked, clock-path minimum} 525 100 0 0 0.15 0.15 {}
C {pfet.sym} 800 -260 0 0 {name=p5 model=pmos_slvt nfin=8}
C {lab_pin.sym} 780 -260 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 820 -290 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 820 -260 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 820 -230 0 1 {name=l40 lab=q}
T {output, drives a tspc_dff and a pulse_and} 825 -220 0 0 0.15 0.15 {}
C {nfet.sym} 800 -100 0 0 {name=n6 model=nmos_slvt nfin=6}
C {lab_pin.sym} 780 -100 0 0 {name=l41 lab=qb}
C {lab_pin.sym} 820 -130 0 1 {name=l42 lab=q}
C {lab_pin.sym} 820 -100 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 820 -70 0 1 {name=l44 lab=vss}
T {output, close to the pmos in drive} 825 -60 0 0 0.15 0.15 {}
C {pfet.sym} 800 60 0 0 {name=p6 model=pmos_slvt nfin=2}
C {lab_pin.sym} 780 60 0 0 {name=l45 lab=q}
C {lab_pin.sym} 820 30 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 820 60 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 820 90 0 1 {name=l48 lab=qb}
T {keeper, weak against n5 and n4} 825 100 0 0 0.15 0.15 {}
C {nfet.sym} 800 220 0 0 {name=n7 model=nmos_slvt nfin=1}
C {lab_pin.sym} 780 220 0 0 {name=l49 lab=q}
C {lab_pin.sym} 820 190 0 1 {name=l50 lab=qb}
C {lab_pin.sym} 820 220 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 820 250 0 1 {name=l52 lab=vss}
T {keeper, weak against p4} 825 260 0 0 0.15 0.15 {}
