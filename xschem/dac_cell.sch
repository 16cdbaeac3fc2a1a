v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_cell  Quarter-rate CML DAC cell} -420 -420 0 0 0.4 0.4 {}
T {Four switch pairs share one tail, one pair per lane. The tail carries weight x 258 uA.} -420 -380 0 0 0.25 0.25 {}
C {ipin.sym} -420 -300 0 0 {name=p1 lab=sp0}
C {ipin.sym} -420 -270 0 0 {name=p2 lab=sp1}
C {ipin.sym} -420 -240 0 0 {name=p3 lab=sp2}
C {ipin.sym} -420 -210 0 0 {name=p4 lab=sp3}
C {ipin.sym} -420 -180 0 0 {name=p5 lab=sn0}
C {ipin.sym} -420 -150 0 0 {name=p6 lab=sn1}
C {ipin.sym} -420 -120 0 0 {name=p7 lab=sn2}
C {ipin.sym} -420 -90 0 0 {name=p8 lab=sn3}
C {ipin.sym} -420 -60 0 0 {name=p9 lab=vbias}
C {opin.sym} 420 -300 0 0 {name=p10 lab=outp}
C {opin.sym} 420 -270 0 0 {name=p11 lab=outn}
C {iopin.sym} 420 -240 0 1 {name=p12 lab=vss}
C {nfet.sym} -300 -80 0 0 {name=swp0 model=nmos_slvt nfin='20*weight'}
C {lab_pin.sym} -320 -80 0 0 {name=l1 lab=sp0}
C {lab_pin.sym} -280 -110 0 1 {name=l2 lab=outp}
C {lab_pin.sym} -280 -50 0 1 {name=l3 lab=tail}
C {lab_pin.sym} -280 -80 0 1 {name=l4 lab=vss}
C {nfet.sym} -220 -80 0 0 {name=swn0 model=nmos_slvt nfin='20*weight'}
C {lab_pin.sym} -240 -80 0 0 {name=l5 lab=sn0}
C {lab_pin.sym} -200 -110 0 1 {name=l6 lab=outn}
C {lab_pin.sym} -200 -50 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -200 -80 0 1 {name=l8 lab=vss}
C {nfet.sym} -140 -80 0 0 {name=swp1 model=nmos_slvt nfin='20*weight'}
C {lab_pin.sym} -160 -80 0 0 {name=l9 lab=sp1}
C {lab_pin.sym} -120 -110 0 1 {name=l10 lab=outp}
C {lab_pin.sym} -120 -50 0 1 {name=l11 lab=tail}
C {lab_pin.sym} -120 -80 0 1 {name=l12 lab=vss}
C {nfet.sym} -60 -80 0 0 {name=swn1 model=nmos_slvt nfin='20*weight'}
C {lab_pin.sym} -80 -80 0 0 {name=l13 lab=sn1}
C {lab_pin.sym} -40 -110 0 1 {name=l14 lab=outn}
C {lab_pin.sym} -40 -50 0 1 {name=l15 lab=tail}
C {lab_pin.sym} -40 -80 0 1 {name=l16 lab=vss}
C {nfet.sym} 20 -80 0 0 {name=swp2 model=nmos_slvt nfin='20*weight'}
C {lab_pin.sym} 0 -80 0 0 {name=l17 lab=sp2}
C {lab_pin.sym} 40 -110 0 1 {name=l18 lab=outp}
C {lab_pin.sym} 40 -50 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 40 -80 0 1 {name=l20 lab=vss}
C {nfet.sym} 100 -80 0 0 {name=swn2 model=nmos_slvt nfin='20*weight'}
C {lab_pin.sym} 80 -80 0 0 {name=l21 lab=sn2}
C {lab_pin.sym} 120 -110 0 1 {name=l22 lab=outn}
C {lab_pin.sym} 120 -50 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 120 -80 0 1 {name=l24 lab=vss}
C {nfet.sym} 180 -80 0 0 {name=swp3 model=nmos_slvt nfin='20*weight'}
C {lab_pin.sym} 160 -80 0 0 {name=l25 lab=sp3}
C {lab_pin.sym} 200 -110 0 1 {name=l26 lab=outp}
C {lab_pin.sym} 200 -50 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 200 -80 0 1 {name=l28 lab=vss}
C {nfet.sym} 260 -80 0 0 {name=swn3 model=nmos_slvt nfin='20*weight'}
C {lab_pin.sym} 240 -80 0 0 {name=l29 lab=sn3}
C {lab_pin.sym} 280 -110 0 1 {name=l30 lab=outn}
C {lab_pin.sym} 280 -50 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 280 -80 0 1 {name=l32 lab=vss}
T {switches: 20 fins a unit. At ss the on switch must pass 258 uA with about 0.47 V of gate drive and leave the tail 0.19 V when the output falls to 0.33 V. 4 fins a unit could not pass the unit current there.} -300 -200 0 0 0.2 0.2 {}
C {nfet.sym} 0 100 0 0 {name=tail model=nmos_slvt nfin='40*weight'}
C {lab_pin.sym} -20 100 0 0 {name=l33 lab=vbias}
C {lab_pin.sym} 20 70 0 1 {name=l34 lab=tail}
C {lab_pin.sym} 20 130 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l36 lab=vss}
T {tail: 40 fins a unit, 6.5 uA a fin. Its vdsat of 0.155 V at ss stays below a drain at 0.19 V. Current sigma a unit is 2.1, 2.8 and 3.4 % at ss, tt and ff, and more fins do not lower it.} 60 80 0 0 0.2 0.2 {}
T {cross capacitors: 0.2 fF a unit from each switch gate to the other output, so that a gate edge kicks both outputs alike. At tt 0.3 fF left a 7.9 mV dip and 0.55 fF 11.8 mV, against 6.1 mV here.} -300 200 0 0 0.2 0.2 {}
C {capa.sym} -300 300 0 0 {name=cx0 m=1 value='0.20f*weight*cspread' device=capacitor}
C {lab_pin.sym} -300 270 0 0 {name=lc0a lab=sn0}
C {lab_pin.sym} -300 330 0 0 {name=lc0b lab=outp}
C {capa.sym} -220 300 0 0 {name=cx1 m=1 value='0.20f*weight*cspread' device=capacitor}
C {lab_pin.sym} -220 270 0 0 {name=lc1a lab=sp0}
C {lab_pin.sym} -220 330 0 0 {name=lc1b lab=outn}
C {capa.sym} -140 300 0 0 {name=cx2 m=1 value='0.20f*weight*cspread' device=capacitor}
C {lab_pin.sym} -140 270 0 0 {name=lc2a lab=sn1}
C {lab_pin.sym} -140 330 0 0 {name=lc2b lab=outp}
C {capa.sym} -60 300 0 0 {name=cx3 m=1 value='0.20f*weight*cspread' device=capacitor}
C {lab_pin.sym} -60 270 0 0 {name=lc3a lab=sp1}
C {lab_pin.sym} -60 330 0 0 {name=lc3b lab=outn}
C {capa.sym} 20 300 0 0 {name=cx4 m=1 value='0.20f*weight*cspread' device=capacitor}
C {lab_pin.sym} 20 270 0 0 {name=lc4a lab=sn2}
C {lab_pin.sym} 20 330 0 0 {name=lc4b lab=outp}
C {capa.sym} 100 300 0 0 {name=cx5 m=1 value='0.20f*weight*cspread' device=capacitor}
C {lab_pin.sym} 100 270 0 0 {name=lc5a lab=sp2}
C {lab_pin.sym} 100 330 0 0 {name=lc5b lab=outn}
C {capa.sym} 180 300 0 0 {name=cx6 m=1 value='0.20f*weight*cspread' device=capacitor}
C {lab_pin.sym} 180 270 0 0 {name=lc6a lab=sn3}
C {lab_pin.sym} 180 330 0 0 {name=lc6b lab=outp}
C {capa.sym} 260 300 0 0 {name=cx7 m=1 value='0.20f*weight*cspread' device=capacitor}
C {lab_pin.sym} 260 270 0 0 {name=lc7a lab=sp3}
C {lab_pin.sym} 260 330 0 0 {name=lc7b lab=outn}
