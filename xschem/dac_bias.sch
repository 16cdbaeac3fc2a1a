v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_bias  Tail bias for the DAC cells} -420 -360 0 0 0.4 0.4 {}
T {A replica of one on switch sits above the diode, so the replica tail sees the drain voltage of the real tails.} -420 -320 0 0 0.25 0.25 {}
C {ipin.sym} -420 -240 0 0 {name=p1 lab=iref}
C {opin.sym} 420 -240 0 0 {name=p2 lab=vbias}
C {iopin.sym} -420 -200 0 1 {name=p3 lab=vdd}
C {iopin.sym} -420 -160 0 1 {name=p4 lab=vss}
C {nfet.sym} -100 -60 0 0 {name=sw model=nmos_slvt nfin=8}
C {lab_pin.sym} -120 -60 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -80 -90 0 1 {name=l2 lab=iref}
C {lab_pin.sym} -80 -30 0 1 {name=l3 lab=mid}
C {lab_pin.sym} -80 -60 0 1 {name=l4 lab=vss}
T {switch replica: 8 fins, 12.5 uA a fin against 12.9 in the cell} -40 -100 0 0 0.2 0.2 {}
C {nfet.sym} -100 60 0 0 {name=diode model=nmos_slvt nfin=16}
C {lab_pin.sym} -120 60 0 0 {name=l5 lab=iref}
C {lab_pin.sym} -80 30 0 1 {name=l6 lab=mid}
C {lab_pin.sym} -80 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -80 60 0 1 {name=l8 lab=vss}
T {tail replica: 16 fins, 6.25 uA a fin against 6.45 in the cell. The lower density makes up for the lower drain voltage and gives 8.04 mA full scale at tt.} -40 40 0 0 0.2 0.2 {}
C {res.sym} 200 -160 1 0 {name=R1 value='2k*rspread' m=1}
C {lab_pin.sym} 170 -160 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 230 -160 0 1 {name=l10 lab=vbias}
T {2 kohm and 1 pF filter the bias at 80 MHz. The capacitor holds vbias while the tail drains jump at a lane handover. Both are ideal because the PDK has no passive devices.} 120 -120 0 0 0.2 0.2 {}
C {capa.sym} 300 -60 0 0 {name=C1 value='1p*cspread' m=1}
C {lab_pin.sym} 300 -90 0 1 {name=l11 lab=vbias}
C {lab_pin.sym} 300 -30 0 1 {name=l12 lab=vss}
