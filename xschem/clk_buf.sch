v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk_buf  Phase buffer to the slices} -300 -260 0 0 0.4 0.4 {}
T {Fanout of four into about 0.7 pF-equivalent of fins; equal n and p fins keep the rise and fall near equal} -300 -220 0 0 0.25 0.25 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} 300 0 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -120 0 1 {name=p3 lab=vdd}
C {iopin.sym} -300 120 0 1 {name=p4 lab=vss}
C {pfet.sym} -100 -60 0 0 {name=p1 model=pmos_slvt nfin=12}
C {nfet.sym} -100 60 0 0 {name=n1 model=nmos_slvt nfin=12}
C {lab_pin.sym} -120 -60 0 0 {name=l1 lab=in}
C {lab_pin.sym} -120 60 0 0 {name=l2 lab=in}
C {lab_pin.sym} -80 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -80 -60 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -80 -30 0 1 {name=l5 lab=mid}
C {lab_pin.sym} -80 30 0 1 {name=l6 lab=mid}
C {lab_pin.sym} -80 60 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -80 90 0 1 {name=l8 lab=vss}
T {first stage: 12 fins, a light load on the corrector} -60 -140 0 0 0.2 0.2 {}
C {pfet.sym} 100 -60 0 0 {name=p2 model=pmos_slvt nfin=48}
C {nfet.sym} 100 60 0 0 {name=n2 model=nmos_slvt nfin=48}
C {lab_pin.sym} 80 -60 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 80 60 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 120 -90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 120 -60 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 120 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 120 30 0 1 {name=l14 lab=out}
C {lab_pin.sym} 120 60 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 120 90 0 1 {name=l16 lab=vss}
T {output stage: 48 fins, fanout of four from the first} 140 -140 0 0 0.2 0.2 {}
