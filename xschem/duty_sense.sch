v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {duty_sense  Two-pole RC average of a phase and its complement} -320 -420 0 0 0.4 0.4 {}
T {in is the corrected phase at the clk_buf output, where the slices see it. Each side averages through two poles of about 5 ns, so sense_p - sense_n approaches (2D - 1) vdd with under 1 mV of 2 GHz ripple. The second pole has 20 times the resistance and 1/20 of the capacitance of the first, so it hardly loads the first.} -320 -380 0 0 0.22 0.22 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} 340 -200 0 0 {name=p2 lab=sense_p}
C {opin.sym} 340 0 0 0 {name=p3 lab=sense_n}
C {iopin.sym} -300 160 0 1 {name=p4 lab=vdd}
C {iopin.sym} -300 200 0 1 {name=p5 lab=vss}
N -300 0 -200 0 {lab=in}
N -200 0 -120 0 {lab=in}
N -200 -200 -200 0 {lab=in}
N -200 -200 0 -200 {lab=in}
C {pfet.sym} -100 -60 0 0 {name=pinv model=pmos_slvt nfin=20}
C {nfet.sym} -100 60 0 0 {name=ninv model=nmos_slvt nfin=14}
N -120 -60 -120 0 {lab=in}
N -120 0 -120 60 {lab=in}
N -80 -30 -80 0 {lab=in_n}
N -80 0 -80 30 {lab=in_n}
N -80 0 0 0 {lab=in_n}
C {lab_wire.sym} -40 0 0 0 {name=l1 lab=in_n}
N -80 -90 -80 -110 {lab=vdd}
C {lab_pin.sym} -80 -110 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -80 -60 0 1 {name=l3 lab=vdd}
N -80 90 -80 110 {lab=vss}
C {lab_pin.sym} -80 110 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -80 60 0 1 {name=l5 lab=vss}
T {Complement inverter, 20/14 fins. Every clock-path device has at least 8 fins, and the 10:7 ratio holds the sense error at 50 % duty within 1.5 mV at every corner with the six slices on the phase.} -420 140 0 0 0.15 0.15 {}
C {res.sym} 30 -200 1 0 {name=R1p value='20k*rspread' m=1}
N 60 -200 120 -200 {lab=mid_p}
C {lab_wire.sym} 90 -200 0 0 {name=l6 lab=mid_p}
C {capa.sym} 120 -170 0 0 {name=C1p value='250f*cspread' m=1}
C {lab_pin.sym} 120 -140 0 1 {name=l7 lab=vss}
N 120 -200 150 -200 {lab=mid_p}
C {res.sym} 180 -200 1 0 {name=R2p value='400k*rspread' m=1}
N 210 -200 280 -200 {lab=sense_p}
C {capa.sym} 280 -170 0 0 {name=C2p value='12.5f*cspread' m=1}
C {lab_pin.sym} 280 -140 0 1 {name=l8 lab=vss}
N 280 -200 340 -200 {lab=sense_p}
T {first pole, 20k and 250f (5 ns). The 20 kohm keeps the phase current near 17 uA.} 0 -290 0 0 0.15 0.15 {}
T {second pole, 400k and 12.5f (5 ns)} 160 -250 0 0 0.15 0.15 {}
C {res.sym} 30 0 1 0 {name=R1n value='20k*rspread' m=1}
N 60 0 120 0 {lab=mid_n}
C {lab_wire.sym} 90 0 0 0 {name=l9 lab=mid_n}
C {capa.sym} 120 30 0 0 {name=C1n value='250f*cspread' m=1}
C {lab_pin.sym} 120 60 0 1 {name=l10 lab=vss}
N 120 0 150 0 {lab=mid_n}
C {res.sym} 180 0 1 0 {name=R2n value='400k*rspread' m=1}
N 210 0 280 0 {lab=sense_n}
C {capa.sym} 280 30 0 0 {name=C2n value='12.5f*cspread' m=1}
C {lab_pin.sym} 280 60 0 1 {name=l11 lab=vss}
N 280 0 340 0 {lab=sense_n}
T {same two poles on the complement} 0 90 0 0 0.15 0.15 {}
