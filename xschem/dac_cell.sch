v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_cell  Quarter-rate CML DAC cell} -700 -560 0 0 0.4 0.4 {}
T {Four switch pairs share one tail, one pair per lane. The tail carries weight x 258 uA.
Each switch gate also drives a capacitor to the other output, so a gate edge moves both outputs alike.} -700 -520 0 0 0.25 0.25 {}
C {ipin.sym} -700 -340 0 0 {name=p1 lab=sp0}
C {ipin.sym} -700 -310 0 0 {name=p2 lab=sp1}
C {ipin.sym} -700 -280 0 0 {name=p3 lab=sp2}
C {ipin.sym} -700 -250 0 0 {name=p4 lab=sp3}
C {ipin.sym} -700 -220 0 0 {name=p5 lab=sn0}
C {ipin.sym} -700 -190 0 0 {name=p6 lab=sn1}
C {ipin.sym} -700 -160 0 0 {name=p7 lab=sn2}
C {ipin.sym} -700 -130 0 0 {name=p8 lab=sn3}
C {ipin.sym} -700 -100 0 0 {name=p9 lab=vbias}
C {opin.sym} 640 -340 0 0 {name=p10 lab=outp}
C {opin.sym} 640 -290 0 0 {name=p11 lab=outn}
C {iopin.sym} 200 120 0 0 {name=p12 lab=vss}
N -400 -340 -340 -340 {lab=outp}
N -340 -340 -120 -340 {lab=outp}
N -120 -340 -60 -340 {lab=outp}
N -60 -340 160 -340 {lab=outp}
N 160 -340 220 -340 {lab=outp}
N 220 -340 440 -340 {lab=outp}
N 440 -340 500 -340 {lab=outp}
N 500 -340 640 -340 {lab=outp}
N -480 -290 -260 -290 {lab=outn}
N -260 -290 -200 -290 {lab=outn}
N -200 -290 20 -290 {lab=outn}
N 20 -290 80 -290 {lab=outn}
N 80 -290 300 -290 {lab=outn}
N 300 -290 360 -290 {lab=outn}
N 360 -290 580 -290 {lab=outn}
N 580 -290 640 -290 {lab=outn}
T {cross capacitors: 0.55 fF a unit, a finger capacitor from
each gate to the far output. Trimmed in the handover bench
against the gate-drain and tail charge of a 20-fin switch.
Ideal, because the PDK has no capacitor.} -700 -460 0 0 0.2 0.2 {}
C {capa.sym} -480 -200 0 0 {name=Cxp0 value='0.55f*weight*cspread' m=1}
N -480 -230 -480 -290 {lab=outn}
N -480 -170 -480 -120 {lab=sp0}
N -480 -120 -440 -120 {lab=sp0}
C {lab_pin.sym} -480 -120 0 0 {name=l1 lab=sp0}
C {nfet.sym} -420 -120 0 0 {name=swp0 model=nmos_slvt nfin='20*weight'}
N -400 -150 -400 -340 {lab=outp}
N -400 -90 -400 -40 {lab=tail}
C {lab_pin.sym} -400 -120 0 1 {name=l2 lab=vss}
C {capa.sym} -340 -200 0 0 {name=Cxn0 value='0.55f*weight*cspread' m=1}
N -340 -230 -340 -340 {lab=outp}
N -340 -170 -340 -120 {lab=sn0}
N -340 -120 -300 -120 {lab=sn0}
C {lab_pin.sym} -340 -120 0 0 {name=l3 lab=sn0}
C {nfet.sym} -280 -120 0 0 {name=swn0 model=nmos_slvt nfin='20*weight'}
N -260 -150 -260 -290 {lab=outn}
N -260 -90 -260 -40 {lab=tail}
C {lab_pin.sym} -260 -120 0 1 {name=l4 lab=vss}
C {capa.sym} -200 -200 0 0 {name=Cxp1 value='0.55f*weight*cspread' m=1}
N -200 -230 -200 -290 {lab=outn}
N -200 -170 -200 -120 {lab=sp1}
N -200 -120 -160 -120 {lab=sp1}
C {lab_pin.sym} -200 -120 0 0 {name=l5 lab=sp1}
C {nfet.sym} -140 -120 0 0 {name=swp1 model=nmos_slvt nfin='20*weight'}
N -120 -150 -120 -340 {lab=outp}
N -120 -90 -120 -40 {lab=tail}
C {lab_pin.sym} -120 -120 0 1 {name=l6 lab=vss}
C {capa.sym} -60 -200 0 0 {name=Cxn1 value='0.55f*weight*cspread' m=1}
N -60 -230 -60 -340 {lab=outp}
N -60 -170 -60 -120 {lab=sn1}
N -60 -120 -20 -120 {lab=sn1}
C {lab_pin.sym} -60 -120 0 0 {name=l7 lab=sn1}
C {nfet.sym} 0 -120 0 0 {name=swn1 model=nmos_slvt nfin='20*weight'}
N 20 -150 20 -290 {lab=outn}
N 20 -90 20 -40 {lab=tail}
C {lab_pin.sym} 20 -120 0 1 {name=l8 lab=vss}
C {capa.sym} 80 -200 0 0 {name=Cxp2 value='0.55f*weight*cspread' m=1}
N 80 -230 80 -290 {lab=outn}
N 80 -170 80 -120 {lab=sp2}
N 80 -120 120 -120 {lab=sp2}
C {lab_pin.sym} 80 -120 0 0 {name=l9 lab=sp2}
C {nfet.sym} 140 -120 0 0 {name=swp2 model=nmos_slvt nfin='20*weight'}
N 160 -150 160 -340 {lab=outp}
N 160 -90 160 -40 {lab=tail}
C {lab_pin.sym} 160 -120 0 1 {name=l10 lab=vss}
C {capa.sym} 220 -200 0 0 {name=Cxn2 value='0.55f*weight*cspread' m=1}
N 220 -230 220 -340 {lab=outp}
N 220 -170 220 -120 {lab=sn2}
N 220 -120 260 -120 {lab=sn2}
C {lab_pin.sym} 220 -120 0 0 {name=l11 lab=sn2}
C {nfet.sym} 280 -120 0 0 {name=swn2 model=nmos_slvt nfin='20*weight'}
N 300 -150 300 -290 {lab=outn}
N 300 -90 300 -40 {lab=tail}
C {lab_pin.sym} 300 -120 0 1 {name=l12 lab=vss}
C {capa.sym} 360 -200 0 0 {name=Cxp3 value='0.55f*weight*cspread' m=1}
N 360 -230 360 -290 {lab=outn}
N 360 -170 360 -120 {lab=sp3}
N 360 -120 400 -120 {lab=sp3}
C {lab_pin.sym} 360 -120 0 0 {name=l13 lab=sp3}
C {nfet.sym} 420 -120 0 0 {name=swp3 model=nmos_slvt nfin='20*weight'}
N 440 -150 440 -340 {lab=outp}
N 440 -90 440 -40 {lab=tail}
C {lab_pin.sym} 440 -120 0 1 {name=l14 lab=vss}
C {capa.sym} 500 -200 0 0 {name=Cxn3 value='0.55f*weight*cspread' m=1}
N 500 -230 500 -340 {lab=outp}
N 500 -170 500 -120 {lab=sn3}
N 500 -120 540 -120 {lab=sn3}
C {lab_pin.sym} 500 -120 0 0 {name=l15 lab=sn3}
C {nfet.sym} 560 -120 0 0 {name=swn3 model=nmos_slvt nfin='20*weight'}
N 580 -150 580 -290 {lab=outn}
N 580 -90 580 -40 {lab=tail}
C {lab_pin.sym} 580 -120 0 1 {name=l16 lab=vss}
T {switches: 20 fins a unit. At ss the on switch must pass 258 uA
with about 0.47 V of gate drive and leave the tail 0.19 V when
the output falls to 0.33 V. 4 fins a unit could not pass the
unit current there.} -700 0 0 0 0.2 0.2 {}
N -400 -40 -260 -40 {lab=tail}
C {lab_wire.sym} -330 -40 0 0 {name=l18 lab=tail}
N -260 -40 -120 -40 {lab=tail}
N -120 -40 20 -40 {lab=tail}
N 20 -40 80 -40 {lab=tail}
N 80 -40 160 -40 {lab=tail}
N 160 -40 300 -40 {lab=tail}
N 300 -40 440 -40 {lab=tail}
N 440 -40 580 -40 {lab=tail}
N 80 10 80 -40 {lab=tail}
C {nfet.sym} 60 40 0 0 {name=tail model=nmos_slvt nfin='40*weight'}
C {lab_pin.sym} 40 40 0 0 {name=l17 lab=vbias}
N 80 40 120 40 {lab=vss}
N 120 40 120 120 {lab=vss}
N 80 70 80 120 {lab=vss}
N 80 120 120 120 {lab=vss}
N 120 120 200 120 {lab=vss}
T {tail: 40 fins a unit, 6.5 uA a fin. Its vdsat of 0.155 V at ss
stays below a drain at 0.19 V. Current sigma a unit is 2.1, 2.8
and 3.4 % at ss, tt and ff, and more fins do not lower it.} 160 20 0 0 0.2 0.2 {}
