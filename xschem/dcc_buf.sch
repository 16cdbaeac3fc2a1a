v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcc_buf  Duty-cycle corrector, 7-bit falling-edge delay} -400 -460 0 0 0.4 0.4 {}
T {ramp is charged by a current source mirrored from vbp into the gates of the selected load inverters, so the code sets its rise and the falling output edge. The source's gate follows vdd through dcc_bias, so the ramp's slope does not follow the supply as a switched pfet's would. The loads are inverters with a driven output (dump<k>) and not MOS capacitors, because a kit device with source and drain on one net makes the operating point of the whole lane singular. Bits 0 to 2 carry a dummy switch that is on while the bit is off, because an 8-fin switch alone loads ramp by more than one LSB. Each switch is scaled with its load to about the same RC, so the bit weights hold their ratio at every total load. The rising output edge comes from a fixed delay (dly1 to dly8, rise_n) through the NOR and does not see the code. That delay is made of eight stages rather than one heavier load, because the rising edges' mismatch is a skew that the duty loop cannot see, and a stage's spread grows with its delay. rise_n can rise only after ramp_n has fallen, so the fixed path never cuts the ramp short. It floats between its edges for part of each cycle.} -400 -420 0 0 0.22 0.22 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {opin.sym} -250 -300 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=c0}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=c1}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=c2}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=c3}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=c4}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=c5}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=c6}
C {ipin.sym} -400 -120 0 0 {name=p12 lab=vbp}
C {iopin.sym} -250 -260 0 1 {name=p10 lab=vdd}
C {iopin.sym} -250 -220 0 1 {name=p11 lab=vss}
C {pfet.sym} -300 0 0 0 {name=pr model=pmos_slvt nfin=24}
C {lab_pin.sym} -280 30 0 1 {name=l1 lab=ramp}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} -280 -30 0 1 {name=l3 lab=rsrc}
C {lab_pin.sym} -280 0 0 1 {name=l4 lab=vdd}
T {ramp switch, wide so the source keeps its drop} -360 50 0 0 0.15 0.15 {}
C {nfet.sym} 80 0 0 0 {name=nr model=nmos_slvt nfin=32}
C {lab_pin.sym} 100 -30 0 1 {name=l5 lab=ramp}
C {lab_pin.sym} 60 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 100 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 100 0 0 1 {name=l8 lab=vss}
T {empties ramp and every load node well before the rising edge} 20 50 0 0 0.15 0.15 {}
C {nfet.sym} 460 0 0 0 {name=ns0 model=nmos_slvt nfin=8}
C {lab_pin.sym} 480 -30 0 1 {name=l9 lab=ramp}
C {lab_pin.sym} 440 0 0 0 {name=l10 lab=c0}
C {lab_pin.sym} 480 30 0 1 {name=l11 lab=load0}
C {lab_pin.sym} 480 0 0 1 {name=l12 lab=vss}
T {code switch, 8 fins minimum} 400 50 0 0 0.15 0.15 {}
C {pfet.sym} 840 0 0 0 {name=pc0 model=pmos_slvt nfin=10}
C {lab_pin.sym} 860 30 0 1 {name=l13 lab=dump0}
C {lab_pin.sym} 820 0 0 0 {name=l14 lab=load0}
C {lab_pin.sym} 860 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l16 lab=vdd}
T {load inverter, 1 LSB: the dummy switch cancels this switch's own load} 780 50 0 0 0.15 0.15 {}
C {nfet.sym} 1220 0 0 0 {name=nc0 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1240 -30 0 1 {name=l17 lab=dump0}
C {lab_pin.sym} 1200 0 0 0 {name=l18 lab=load0}
C {lab_pin.sym} 1240 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1240 0 0 1 {name=l20 lab=vss}
T {load inverter pull-down, minimum: dump<k> is driven, so no device has source and drain on one net} 1160 50 0 0 0.15 0.15 {}
C {nfet.sym} 1600 0 0 0 {name=ns1 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=ramp}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=c1}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=load1}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
T {code switch, 8 fins minimum} 1540 50 0 0 0.15 0.15 {}
C {pfet.sym} -300 240 0 0 {name=pc1 model=pmos_slvt nfin=28}
C {lab_pin.sym} -280 270 0 1 {name=l25 lab=dump1}
C {lab_pin.sym} -320 240 0 0 {name=l26 lab=load1}
C {lab_pin.sym} -280 210 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -280 240 0 1 {name=l28 lab=vdd}
T {load inverter, 2 LSB: the dummy switch cancels this switch's own load} -360 290 0 0 0.15 0.15 {}
C {nfet.sym} 80 240 0 0 {name=nc1 model=nmos_slvt nfin=8}
C {lab_pin.sym} 100 210 0 1 {name=l29 lab=dump1}
C {lab_pin.sym} 60 240 0 0 {name=l30 lab=load1}
C {lab_pin.sym} 100 270 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 100 240 0 1 {name=l32 lab=vss}
T {load inverter pull-down, minimum: dump<k> is driven, so no device has source and drain on one net} 20 290 0 0 0.15 0.15 {}
C {nfet.sym} 460 240 0 0 {name=ns2 model=nmos_slvt nfin=12}
C {lab_pin.sym} 480 210 0 1 {name=l33 lab=ramp}
C {lab_pin.sym} 440 240 0 0 {name=l34 lab=c2}
C {lab_pin.sym} 480 270 0 1 {name=l35 lab=load2}
C {lab_pin.sym} 480 240 0 1 {name=l36 lab=vss}
T {code switch, scaled with its load} 400 290 0 0 0.15 0.15 {}
C {pfet.sym} 840 240 0 0 {name=pc2 model=pmos_slvt nfin=62}
C {lab_pin.sym} 860 270 0 1 {name=l37 lab=dump2}
C {lab_pin.sym} 820 240 0 0 {name=l38 lab=load2}
C {lab_pin.sym} 860 210 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 860 240 0 1 {name=l40 lab=vdd}
T {load inverter, 4 LSB: the dummy switch cancels this switch's own load} 780 290 0 0 0.15 0.15 {}
C {nfet.sym} 1220 240 0 0 {name=nc2 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1240 210 0 1 {name=l41 lab=dump2}
C {lab_pin.sym} 1200 240 0 0 {name=l42 lab=load2}
C {lab_pin.sym} 1240 270 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1240 240 0 1 {name=l44 lab=vss}
T {load inverter pull-down, minimum: dump<k> is driven, so no device has source and drain on one net} 1160 290 0 0 0.15 0.15 {}
C {nfet.sym} 1600 240 0 0 {name=ns3 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1620 210 0 1 {name=l45 lab=ramp}
C {lab_pin.sym} 1580 240 0 0 {name=l46 lab=c3}
C {lab_pin.sym} 1620 270 0 1 {name=l47 lab=load3}
C {lab_pin.sym} 1620 240 0 1 {name=l48 lab=vss}
T {code switch, scaled with its load to one RC} 1540 290 0 0 0.15 0.15 {}
C {pfet.sym} -300 480 0 0 {name=pc3 model=pmos_slvt nfin=98}
C {lab_pin.sym} -280 510 0 1 {name=l49 lab=dump3}
C {lab_pin.sym} -320 480 0 0 {name=l50 lab=load3}
C {lab_pin.sym} -280 450 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} -280 480 0 1 {name=l52 lab=vdd}
T {load inverter, trimmed in simulation so that with its switch it weighs 8 LSB at every carry} -360 530 0 0 0.15 0.15 {}
C {nfet.sym} 80 480 0 0 {name=nc3 model=nmos_slvt nfin=8}
C {lab_pin.sym} 100 450 0 1 {name=l53 lab=dump3}
C {lab_pin.sym} 60 480 0 0 {name=l54 lab=load3}
C {lab_pin.sym} 100 510 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 100 480 0 1 {name=l56 lab=vss}
T {load inverter pull-down, minimum: dump<k> is driven, so no device has source and drain on one net} 20 530 0 0 0.15 0.15 {}
C {nfet.sym} 460 480 0 0 {name=ns4 model=nmos_slvt nfin=36}
C {lab_pin.sym} 480 450 0 1 {name=l57 lab=ramp}
C {lab_pin.sym} 440 480 0 0 {name=l58 lab=c4}
C {lab_pin.sym} 480 510 0 1 {name=l59 lab=load4}
C {lab_pin.sym} 480 480 0 1 {name=l60 lab=vss}
T {code switch, scaled with its load to one RC} 400 530 0 0 0.15 0.15 {}
C {pfet.sym} 840 480 0 0 {name=pc4 model=pmos_slvt nfin=202}
C {lab_pin.sym} 860 510 0 1 {name=l61 lab=dump4}
C {lab_pin.sym} 820 480 0 0 {name=l62 lab=load4}
C {lab_pin.sym} 860 450 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 860 480 0 1 {name=l64 lab=vdd}
T {load inverter, trimmed in simulation so that with its switch it weighs 16 LSB at every carry} 780 530 0 0 0.15 0.15 {}
C {nfet.sym} 1220 480 0 0 {name=nc4 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1240 450 0 1 {name=l65 lab=dump4}
C {lab_pin.sym} 1200 480 0 0 {name=l66 lab=load4}
C {lab_pin.sym} 1240 510 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1240 480 0 1 {name=l68 lab=vss}
T {load inverter pull-down, minimum: dump<k> is driven, so no device has source and drain on one net} 1160 530 0 0 0.15 0.15 {}
C {nfet.sym} 1600 480 0 0 {name=ns5 model=nmos_slvt nfin=80}
C {lab_pin.sym} 1620 450 0 1 {name=l69 lab=ramp}
C {lab_pin.sym} 1580 480 0 0 {name=l70 lab=c5}
C {lab_pin.sym} 1620 510 0 1 {name=l71 lab=load5}
C {lab_pin.sym} 1620 480 0 1 {name=l72 lab=vss}
T {code switch, scaled with its load to one RC} 1540 530 0 0 0.15 0.15 {}
C {pfet.sym} -300 720 0 0 {name=pc5 model=pmos_slvt nfin=406}
C {lab_pin.sym} -280 750 0 1 {name=l73 lab=dump5}
C {lab_pin.sym} -320 720 0 0 {name=l74 lab=load5}
C {lab_pin.sym} -280 690 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} -280 720 0 1 {name=l76 lab=vdd}
T {load inverter, trimmed in simulation so that with its switch it weighs 32 LSB at every carry} -360 770 0 0 0.15 0.15 {}
C {nfet.sym} 80 720 0 0 {name=nc5 model=nmos_slvt nfin=8}
C {lab_pin.sym} 100 690 0 1 {name=l77 lab=dump5}
C {lab_pin.sym} 60 720 0 0 {name=l78 lab=load5}
C {lab_pin.sym} 100 750 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 100 720 0 1 {name=l80 lab=vss}
T {load inverter pull-down, minimum: dump<k> is driven, so no device has source and drain on one net} 20 770 0 0 0.15 0.15 {}
C {nfet.sym} 460 720 0 0 {name=ns6 model=nmos_slvt nfin=160}
C {lab_pin.sym} 480 690 0 1 {name=l81 lab=ramp}
C {lab_pin.sym} 440 720 0 0 {name=l82 lab=c6}
C {lab_pin.sym} 480 750 0 1 {name=l83 lab=load6}
C {lab_pin.sym} 480 720 0 1 {name=l84 lab=vss}
T {code switch, scaled with its load to one RC} 400 770 0 0 0.15 0.15 {}
C {pfet.sym} 840 720 0 0 {name=pc6 model=pmos_slvt nfin=829}
C {lab_pin.sym} 860 750 0 1 {name=l85 lab=dump6}
C {lab_pin.sym} 820 720 0 0 {name=l86 lab=load6}
C {lab_pin.sym} 860 690 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 860 720 0 1 {name=l88 lab=vdd}
T {load inverter, trimmed in simulation so that with its switch it weighs 64 LSB at every carry} 780 770 0 0 0.15 0.15 {}
C {nfet.sym} 1220 720 0 0 {name=nc6 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1240 690 0 1 {name=l89 lab=dump6}
C {lab_pin.sym} 1200 720 0 0 {name=l90 lab=load6}
C {lab_pin.sym} 1240 750 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1240 720 0 1 {name=l92 lab=vss}
T {load inverter pull-down, minimum: dump<k> is driven, so no device has source and drain on one net} 1160 770 0 0 0.15 0.15 {}
C {pfet.sym} 1600 720 0 0 {name=pk0 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1620 750 0 1 {name=l93 lab=load0}
C {lab_pin.sym} 1580 720 0 0 {name=l94 lab=c0}
C {lab_pin.sym} 1620 690 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1620 720 0 1 {name=l96 lab=vdd}
T {parks load node at vdd while the bit is off, so it never floats} 1540 770 0 0 0.15 0.15 {}
C {pfet.sym} -300 960 0 0 {name=pk1 model=pmos_slvt nfin=8}
C {lab_pin.sym} -280 990 0 1 {name=l97 lab=load1}
C {lab_pin.sym} -320 960 0 0 {name=l98 lab=c1}
C {lab_pin.sym} -280 930 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} -280 960 0 1 {name=l100 lab=vdd}
T {parks load node at vdd while the bit is off, so it never floats} -360 1010 0 0 0.15 0.15 {}
C {pfet.sym} 80 960 0 0 {name=pk2 model=pmos_slvt nfin=8}
C {lab_pin.sym} 100 990 0 1 {name=l101 lab=load2}
C {lab_pin.sym} 60 960 0 0 {name=l102 lab=c2}
C {lab_pin.sym} 100 930 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 100 960 0 1 {name=l104 lab=vdd}
T {parks load node at vdd while the bit is off, so it never floats} 20 1010 0 0 0.15 0.15 {}
C {pfet.sym} 460 960 0 0 {name=pk3 model=pmos_slvt nfin=8}
C {lab_pin.sym} 480 990 0 1 {name=l105 lab=load3}
C {lab_pin.sym} 440 960 0 0 {name=l106 lab=c3}
C {lab_pin.sym} 480 930 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 480 960 0 1 {name=l108 lab=vdd}
T {parks load node at vdd while the bit is off, so it never floats} 400 1010 0 0 0.15 0.15 {}
C {pfet.sym} 840 960 0 0 {name=pk4 model=pmos_slvt nfin=8}
C {lab_pin.sym} 860 990 0 1 {name=l109 lab=load4}
C {lab_pin.sym} 820 960 0 0 {name=l110 lab=c4}
C {lab_pin.sym} 860 930 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 860 960 0 1 {name=l112 lab=vdd}
T {parks load node at vdd while the bit is off, so it never floats} 780 1010 0 0 0.15 0.15 {}
C {pfet.sym} 1220 960 0 0 {name=pk5 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1240 990 0 1 {name=l113 lab=load5}
C {lab_pin.sym} 1200 960 0 0 {name=l114 lab=c5}
C {lab_pin.sym} 1240 930 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1240 960 0 1 {name=l116 lab=vdd}
T {parks load node at vdd while the bit is off, so it never floats} 1160 1010 0 0 0.15 0.15 {}
C {pfet.sym} 1600 960 0 0 {name=pk6 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1620 990 0 1 {name=l117 lab=load6}
C {lab_pin.sym} 1580 960 0 0 {name=l118 lab=c6}
C {lab_pin.sym} 1620 930 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1620 960 0 1 {name=l120 lab=vdd}
T {parks load node at vdd while the bit is off, so it never floats} 1540 1010 0 0 0.15 0.15 {}
C {pfet.sym} -300 1200 0 0 {name=pj0 model=pmos_slvt nfin=8}
C {lab_pin.sym} -280 1230 0 1 {name=l121 lab=dummy0}
C {lab_pin.sym} -320 1200 0 0 {name=l122 lab=c0_n}
C {lab_pin.sym} -280 1170 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} -280 1200 0 1 {name=l124 lab=vdd}
T {parks the dummy's far node at vdd while the dummy is off} -360 1250 0 0 0.15 0.15 {}
C {pfet.sym} 80 1200 0 0 {name=pj1 model=pmos_slvt nfin=8}
C {lab_pin.sym} 100 1230 0 1 {name=l125 lab=dummy1}
C {lab_pin.sym} 60 1200 0 0 {name=l126 lab=c1_n}
C {lab_pin.sym} 100 1170 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 100 1200 0 1 {name=l128 lab=vdd}
T {parks the dummy's far node at vdd while the dummy is off} 20 1250 0 0 0.15 0.15 {}
C {pfet.sym} 460 1200 0 0 {name=pj2 model=pmos_slvt nfin=8}
C {lab_pin.sym} 480 1230 0 1 {name=l129 lab=dummy2}
C {lab_pin.sym} 440 1200 0 0 {name=l130 lab=c2_n}
C {lab_pin.sym} 480 1170 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 480 1200 0 1 {name=l132 lab=vdd}
T {parks the dummy's far node at vdd while the dummy is off} 400 1250 0 0 0.15 0.15 {}
C {pfet.sym} 840 1200 0 0 {name=pb0 model=pmos_slvt nfin=8}
C {lab_pin.sym} 860 1230 0 1 {name=l133 lab=c0_n}
C {lab_pin.sym} 820 1200 0 0 {name=l134 lab=c0}
C {lab_pin.sym} 860 1170 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 860 1200 0 1 {name=l136 lab=vdd}
T {code inverter for the dummy, minimum} 780 1250 0 0 0.15 0.15 {}
C {nfet.sym} 1220 1200 0 0 {name=nb0 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1240 1170 0 1 {name=l137 lab=c0_n}
C {lab_pin.sym} 1200 1200 0 0 {name=l138 lab=c0}
C {lab_pin.sym} 1240 1230 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1240 1200 0 1 {name=l140 lab=vss}
T {code inverter for the dummy, minimum} 1160 1250 0 0 0.15 0.15 {}
C {nfet.sym} 1600 1200 0 0 {name=nx0 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1620 1170 0 1 {name=l141 lab=ramp}
C {lab_pin.sym} 1580 1200 0 0 {name=l142 lab=c0_n}
C {lab_pin.sym} 1620 1230 0 1 {name=l143 lab=dummy0}
C {lab_pin.sym} 1620 1200 0 1 {name=l144 lab=vss}
T {dummy switch, on when the bit is off, so the bit adds only its capacitor} 1540 1250 0 0 0.15 0.15 {}
C {pfet.sym} -300 1440 0 0 {name=pb1 model=pmos_slvt nfin=8}
C {lab_pin.sym} -280 1470 0 1 {name=l145 lab=c1_n}
C {lab_pin.sym} -320 1440 0 0 {name=l146 lab=c1}
C {lab_pin.sym} -280 1410 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} -280 1440 0 1 {name=l148 lab=vdd}
T {code inverter for the dummy, minimum} -360 1490 0 0 0.15 0.15 {}
C {nfet.sym} 80 1440 0 0 {name=nb1 model=nmos_slvt nfin=8}
C {lab_pin.sym} 100 1410 0 1 {name=l149 lab=c1_n}
C {lab_pin.sym} 60 1440 0 0 {name=l150 lab=c1}
C {lab_pin.sym} 100 1470 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 100 1440 0 1 {name=l152 lab=vss}
T {code inverter for the dummy, minimum} 20 1490 0 0 0.15 0.15 {}
C {nfet.sym} 460 1440 0 0 {name=nx1 model=nmos_slvt nfin=8}
C {lab_pin.sym} 480 1410 0 1 {name=l153 lab=ramp}
C {lab_pin.sym} 440 1440 0 0 {name=l154 lab=c1_n}
C {lab_pin.sym} 480 1470 0 1 {name=l155 lab=dummy1}
C {lab_pin.sym} 480 1440 0 1 {name=l156 lab=vss}
T {dummy switch, on when the bit is off, so the bit adds only its capacitor} 400 1490 0 0 0.15 0.15 {}
C {pfet.sym} 840 1440 0 0 {name=pb2 model=pmos_slvt nfin=8}
C {lab_pin.sym} 860 1470 0 1 {name=l157 lab=c2_n}
C {lab_pin.sym} 820 1440 0 0 {name=l158 lab=c2}
C {lab_pin.sym} 860 1410 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 860 1440 0 1 {name=l160 lab=vdd}
T {code inverter for the dummy, minimum} 780 1490 0 0 0.15 0.15 {}
C {nfet.sym} 1220 1440 0 0 {name=nb2 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1240 1410 0 1 {name=l161 lab=c2_n}
C {lab_pin.sym} 1200 1440 0 0 {name=l162 lab=c2}
C {lab_pin.sym} 1240 1470 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1240 1440 0 1 {name=l164 lab=vss}
T {code inverter for the dummy, minimum} 1160 1490 0 0 0.15 0.15 {}
C {nfet.sym} 1600 1440 0 0 {name=nx2 model=nmos_slvt nfin=12}
C {lab_pin.sym} 1620 1410 0 1 {name=l165 lab=ramp}
C {lab_pin.sym} 1580 1440 0 0 {name=l166 lab=c2_n}
C {lab_pin.sym} 1620 1470 0 1 {name=l167 lab=dummy2}
C {lab_pin.sym} 1620 1440 0 1 {name=l168 lab=vss}
T {dummy switch, as wide as ns2, on when the bit is off} 1540 1490 0 0 0.15 0.15 {}
C {pfet.sym} -300 1680 0 0 {name=pi model=pmos_slvt nfin=8}
C {lab_pin.sym} -280 1710 0 1 {name=l169 lab=ramp_n}
C {lab_pin.sym} -320 1680 0 0 {name=l170 lab=ramp}
C {lab_pin.sym} -280 1650 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} -280 1680 0 1 {name=l172 lab=vdd}
T {ramp sense, minimum} -360 1730 0 0 0.15 0.15 {}
C {nfet.sym} 80 1680 0 0 {name=ni model=nmos_slvt nfin=8}
C {lab_pin.sym} 100 1650 0 1 {name=l173 lab=ramp_n}
C {lab_pin.sym} 60 1680 0 0 {name=l174 lab=ramp}
C {lab_pin.sym} 100 1710 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 100 1680 0 1 {name=l176 lab=vss}
T {ramp sense, minimum} 20 1730 0 0 0.15 0.15 {}
C {pfet.sym} 460 1680 0 0 {name=pd1 model=pmos_slvt nfin=8}
C {lab_pin.sym} 480 1710 0 1 {name=l177 lab=dly1}
C {lab_pin.sym} 440 1680 0 0 {name=l178 lab=in}
C {lab_pin.sym} 480 1650 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 480 1680 0 1 {name=l180 lab=vdd}
T {rise delay input, minimum} 400 1730 0 0 0.15 0.15 {}
C {nfet.sym} 840 1680 0 0 {name=nd1 model=nmos_slvt nfin=8}
C {lab_pin.sym} 860 1650 0 1 {name=l181 lab=dly1}
C {lab_pin.sym} 820 1680 0 0 {name=l182 lab=in}
C {lab_pin.sym} 860 1710 0 1 {name=l183 lab=dly1_s}
C {lab_pin.sym} 860 1680 0 1 {name=l184 lab=vss}
T {two in series: slow fall of dly1} 780 1730 0 0 0.15 0.15 {}
C {nfet.sym} 1220 1680 0 0 {name=nd2 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1240 1650 0 1 {name=l185 lab=dly1_s}
C {lab_pin.sym} 1200 1680 0 0 {name=l186 lab=in}
C {lab_pin.sym} 1240 1710 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1240 1680 0 1 {name=l188 lab=vss}
T {two in series: slow fall of dly1} 1160 1730 0 0 0.15 0.15 {}
C {nfet.sym} 1600 1680 0 0 {name=ncx model=nmos_slvt nfin=330}
C {lab_pin.sym} 1620 1650 0 1 {name=l189 lab=dumpx}
C {lab_pin.sym} 1580 1680 0 0 {name=l190 lab=dly1}
C {lab_pin.sym} 1620 1710 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1620 1680 0 1 {name=l192 lab=vss}
T {fixed delay load, trimmed with the six inverters to put code 0 near -8.7 % duty at ff} 1540 1730 0 0 0.15 0.15 {}
C {pfet.sym} -300 1920 0 0 {name=pcx model=pmos_slvt nfin=8}
C {lab_pin.sym} -280 1950 0 1 {name=l193 lab=dumpx}
C {lab_pin.sym} -320 1920 0 0 {name=l194 lab=dly1}
C {lab_pin.sym} -280 1890 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} -280 1920 0 1 {name=l196 lab=vdd}
T {drives dumpx high, so ncx is an inverter and not a shorted capacitor} -360 1970 0 0 0.15 0.15 {}
C {pfet.sym} 80 1920 0 0 {name=pd2 model=pmos_slvt nfin=8}
C {lab_pin.sym} 100 1950 0 1 {name=l197 lab=dly2}
C {lab_pin.sym} 60 1920 0 0 {name=l198 lab=dly1}
C {lab_pin.sym} 100 1890 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 100 1920 0 1 {name=l200 lab=vdd}
T {8 fins minimum} 20 1970 0 0 0.15 0.15 {}
C {nfet.sym} 460 1920 0 0 {name=nd3 model=nmos_slvt nfin=8}
C {lab_pin.sym} 480 1890 0 1 {name=l201 lab=dly2}
C {lab_pin.sym} 440 1920 0 0 {name=l202 lab=dly1}
C {lab_pin.sym} 480 1950 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 480 1920 0 1 {name=l204 lab=vss}
T {8 fins minimum} 400 1970 0 0 0.15 0.15 {}
C {pfet.sym} 840 1920 0 0 {name=ph1 model=pmos_slvt nfin=16}
C {lab_pin.sym} 860 1950 0 1 {name=l205 lab=hold_s}
C {lab_pin.sym} 820 1920 0 0 {name=l206 lab=ramp_n}
C {lab_pin.sym} 860 1890 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 860 1920 0 1 {name=l208 lab=vdd}
T {lets rise_n go high only after ramp has risen} 780 1970 0 0 0.15 0.15 {}
C {pfet.sym} 1220 1920 0 0 {name=ph2 model=pmos_slvt nfin=16}
C {lab_pin.sym} 1240 1950 0 1 {name=l209 lab=rise_n}
C {lab_pin.sym} 1200 1920 0 0 {name=l210 lab=dly8}
C {lab_pin.sym} 1240 1890 0 1 {name=l211 lab=hold_s}
C {lab_pin.sym} 1240 1920 0 1 {name=l212 lab=vdd}
T {series pull-up of rise_n} 1160 1970 0 0 0.15 0.15 {}
C {nfet.sym} 1600 1920 0 0 {name=nh model=nmos_slvt nfin=16}
C {lab_pin.sym} 1620 1890 0 1 {name=l213 lab=rise_n}
C {lab_pin.sym} 1580 1920 0 0 {name=l214 lab=dly8}
C {lab_pin.sym} 1620 1950 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1620 1920 0 1 {name=l216 lab=vss}
T {sharp fall of rise_n: the rising output edge} 1540 1970 0 0 0.15 0.15 {}
C {pfet.sym} -300 2160 0 0 {name=po1 model=pmos_slvt nfin=16}
C {lab_pin.sym} -280 2190 0 1 {name=l217 lab=out_s}
C {lab_pin.sym} -320 2160 0 0 {name=l218 lab=ramp}
C {lab_pin.sym} -280 2130 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} -280 2160 0 1 {name=l220 lab=vdd}
T {NOR top device, on long before rise_n falls} -360 2210 0 0 0.15 0.15 {}
C {pfet.sym} 80 2160 0 0 {name=po2 model=pmos_slvt nfin=24}
C {lab_pin.sym} 100 2190 0 1 {name=l221 lab=out}
C {lab_pin.sym} 60 2160 0 0 {name=l222 lab=rise_n}
C {lab_pin.sym} 100 2130 0 1 {name=l223 lab=out_s}
C {lab_pin.sym} 100 2160 0 1 {name=l224 lab=vdd}
T {NOR pull-up into clk_buf's 24 input fins} 20 2210 0 0 0.15 0.15 {}
C {nfet.sym} 460 2160 0 0 {name=no1 model=nmos_slvt nfin=16}
C {lab_pin.sym} 480 2130 0 1 {name=l225 lab=out}
C {lab_pin.sym} 440 2160 0 0 {name=l226 lab=ramp}
C {lab_pin.sym} 480 2190 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 480 2160 0 1 {name=l228 lab=vss}
T {falling output edge from ramp} 400 2210 0 0 0.15 0.15 {}
C {nfet.sym} 840 2160 0 0 {name=no2 model=nmos_slvt nfin=8}
C {lab_pin.sym} 860 2130 0 1 {name=l229 lab=out}
C {lab_pin.sym} 820 2160 0 0 {name=l230 lab=rise_n}
C {lab_pin.sym} 860 2190 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 860 2160 0 1 {name=l232 lab=vss}
T {holds out low, minimum} 780 2210 0 0 0.15 0.15 {}
C {pfet.sym} 1220 2160 0 0 {name=pcs model=pmos_slvt nfin=58}
C {lab_pin.sym} 1240 2190 0 1 {name=l233 lab=rsrc}
C {lab_pin.sym} 1200 2160 0 0 {name=l234 lab=vbp}
C {lab_pin.sym} 1240 2130 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1240 2160 0 1 {name=l236 lab=vdd}
T {ramp current source, 360 uA: 6 uA a fin keeps it saturated to the NOR's trip} 1160 2210 0 0 0.15 0.15 {}
C {pfet.sym} -300 2400 0 0 {name=pe3 model=pmos_slvt nfin=12}
C {lab_pin.sym} -280 2430 0 1 {name=l237 lab=dly3}
C {lab_pin.sym} -320 2400 0 0 {name=l238 lab=dly2}
C {lab_pin.sym} -280 2370 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} -280 2400 0 1 {name=l240 lab=vdd}
T {rise delay stage, 12 fins for a small spread} -360 2450 0 0 0.15 0.15 {}
C {nfet.sym} 80 2400 0 0 {name=ne3 model=nmos_slvt nfin=12}
C {lab_pin.sym} 100 2370 0 1 {name=l241 lab=dly3}
C {lab_pin.sym} 60 2400 0 0 {name=l242 lab=dly2}
C {lab_pin.sym} 100 2430 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 100 2400 0 1 {name=l244 lab=vss}
T {rise delay stage} 20 2450 0 0 0.15 0.15 {}
C {pfet.sym} 460 2400 0 0 {name=pe4 model=pmos_slvt nfin=12}
C {lab_pin.sym} 480 2430 0 1 {name=l245 lab=dly4}
C {lab_pin.sym} 440 2400 0 0 {name=l246 lab=dly3}
C {lab_pin.sym} 480 2370 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 480 2400 0 1 {name=l248 lab=vdd}
T {rise delay stage} 400 2450 0 0 0.15 0.15 {}
C {nfet.sym} 840 2400 0 0 {name=ne4 model=nmos_slvt nfin=12}
C {lab_pin.sym} 860 2370 0 1 {name=l249 lab=dly4}
C {lab_pin.sym} 820 2400 0 0 {name=l250 lab=dly3}
C {lab_pin.sym} 860 2430 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 860 2400 0 1 {name=l252 lab=vss}
T {rise delay stage} 780 2450 0 0 0.15 0.15 {}
C {pfet.sym} 1220 2400 0 0 {name=pe5 model=pmos_slvt nfin=12}
C {lab_pin.sym} 1240 2430 0 1 {name=l253 lab=dly5}
C {lab_pin.sym} 1200 2400 0 0 {name=l254 lab=dly4}
C {lab_pin.sym} 1240 2370 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 1240 2400 0 1 {name=l256 lab=vdd}
T {rise delay stage} 1160 2450 0 0 0.15 0.15 {}
C {nfet.sym} 1600 2400 0 0 {name=ne5 model=nmos_slvt nfin=12}
C {lab_pin.sym} 1620 2370 0 1 {name=l257 lab=dly5}
C {lab_pin.sym} 1580 2400 0 0 {name=l258 lab=dly4}
C {lab_pin.sym} 1620 2430 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 1620 2400 0 1 {name=l260 lab=vss}
T {rise delay stage} 1540 2450 0 0 0.15 0.15 {}
C {pfet.sym} -300 2640 0 0 {name=pe6 model=pmos_slvt nfin=12}
C {lab_pin.sym} -280 2670 0 1 {name=l261 lab=dly6}
C {lab_pin.sym} -320 2640 0 0 {name=l262 lab=dly5}
C {lab_pin.sym} -280 2610 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} -280 2640 0 1 {name=l264 lab=vdd}
T {rise delay stage} -360 2690 0 0 0.15 0.15 {}
C {nfet.sym} 80 2640 0 0 {name=ne6 model=nmos_slvt nfin=12}
C {lab_pin.sym} 100 2610 0 1 {name=l265 lab=dly6}
C {lab_pin.sym} 60 2640 0 0 {name=l266 lab=dly5}
C {lab_pin.sym} 100 2670 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 100 2640 0 1 {name=l268 lab=vss}
T {rise delay stage} 20 2690 0 0 0.15 0.15 {}
C {pfet.sym} 460 2640 0 0 {name=pe7 model=pmos_slvt nfin=12}
C {lab_pin.sym} 480 2670 0 1 {name=l269 lab=dly7}
C {lab_pin.sym} 440 2640 0 0 {name=l270 lab=dly6}
C {lab_pin.sym} 480 2610 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 480 2640 0 1 {name=l272 lab=vdd}
T {rise delay stage} 400 2690 0 0 0.15 0.15 {}
C {nfet.sym} 840 2640 0 0 {name=ne7 model=nmos_slvt nfin=12}
C {lab_pin.sym} 860 2610 0 1 {name=l273 lab=dly7}
C {lab_pin.sym} 820 2640 0 0 {name=l274 lab=dly6}
C {lab_pin.sym} 860 2670 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 860 2640 0 1 {name=l276 lab=vss}
T {rise delay stage} 780 2690 0 0 0.15 0.15 {}
C {pfet.sym} 1220 2640 0 0 {name=pe8 model=pmos_slvt nfin=12}
C {lab_pin.sym} 1240 2670 0 1 {name=l277 lab=dly8}
C {lab_pin.sym} 1200 2640 0 0 {name=l278 lab=dly7}
C {lab_pin.sym} 1240 2610 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 1240 2640 0 1 {name=l280 lab=vdd}
T {rise delay stage} 1160 2690 0 0 0.15 0.15 {}
C {nfet.sym} 1600 2640 0 0 {name=ne8 model=nmos_slvt nfin=12}
C {lab_pin.sym} 1620 2610 0 1 {name=l281 lab=dly8}
C {lab_pin.sym} 1580 2640 0 0 {name=l282 lab=dly7}
C {lab_pin.sym} 1620 2670 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 1620 2640 0 1 {name=l284 lab=vss}
T {rise delay stage} 1540 2690 0 0 0.15 0.15 {}
