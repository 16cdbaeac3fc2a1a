v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcc_bias  Ramp source bias for the correctors} -420 -360 0 0 0.4 0.4 {}
T {The DAC's tail bias sets the current of a pfet diode, whose gate drives the ramp sources of the four correctors. The capacitor holds the diode's gate at a fixed drop below vdd while the supply ripples, so the sources keep their current.} -420 -320 0 0 0.25 0.25 {}
C {ipin.sym} -420 -240 0 0 {name=p1 lab=vbias}
C {opin.sym} 420 -240 0 0 {name=p2 lab=vbp}
C {iopin.sym} -420 -200 0 1 {name=p3 lab=vdd}
C {iopin.sym} -420 -160 0 1 {name=p4 lab=vss}
C {pfet.sym} -100 -60 0 0 {name=diode model=pmos_slvt nfin=16}
C {lab_pin.sym} -120 -60 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} -80 -90 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -80 -30 0 1 {name=l3 lab=vbp}
C {lab_pin.sym} -80 -60 0 1 {name=l4 lab=vdd}
T {diode: 6.25 uA a fin, the density of the ramp sources} -40 -100 0 0 0.2 0.2 {}
C {nfet.sym} -100 60 0 0 {name=mirror model=nmos_slvt nfin=16}
C {lab_pin.sym} -120 60 0 0 {name=l5 lab=vbias}
C {lab_pin.sym} -80 30 0 1 {name=l6 lab=vbp}
C {lab_pin.sym} -80 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -80 60 0 1 {name=l8 lab=vss}
T {mirror of the DAC's 16-fin tail replica: 100 uA} -40 40 0 0 0.2 0.2 {}
C {capa.sym} 300 -60 0 0 {name=C1 value='1p*cspread' m=1}
C {lab_pin.sym} 300 -90 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 300 -30 0 1 {name=l10 lab=vbp}
T {1 pF to vdd: ideal, because the PDK has no capacitor} 340 -60 0 0 0.2 0.2 {}
