v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcc_buf  Duty-cycle corrector, 7-bit falling-edge delay} -400 -460 0 0 0.4 0.4 {}
T {ramp is charged by one weak pfet into the selected MOS capacitors, so the code sets its rise and the falling output edge. Bits 0 to 2 carry a dummy switch that is on while the bit is off, because an 8-fin switch alone loads ramp by more than one LSB. The rising output edge comes from a fixed delay (dly1, dly2, rise_n) through the NOR and does not see the code. rise_n can rise only after ramp_n has fallen, so the fixed path never cuts the ramp short. It floats between its edges for part of each cycle.} -400 -420 0 0 0.22 0.22 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {opin.sym} -250 -300 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=c0}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=c1}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=c2}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=c3}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=c4}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=c5}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=c6}
C {iopin.sym} -250 -260 0 1 {name=p10 lab=vdd}
C {iopin.sym} -250 -220 0 1 {name=p11 lab=vss}
C {pfet.sym} -300 0 0 0 {name=pr model=pmos_slvt nfin=8}
C {lab_pin.sym} -280 30 0 1 {name=l1 lab=ramp}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} -280 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -280 0 0 1 {name=l4 lab=vdd}
T {ramp pull-up: least fins, so the code capacitors set a slow falling edge} -360 50 0 0 0.15 0.15 {}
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
C {pfet.sym} 840 0 0 0 {name=pc0 model=pmos_slvt nfin=9}
C {lab_pin.sym} 860 30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l14 lab=load0}
C {lab_pin.sym} 860 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l16 lab=vdd}
T {load capacitor, 1 x 9 fins: the dummy switch cancels this switch's own load} 780 50 0 0 0.15 0.15 {}
C {nfet.sym} 1220 0 0 0 {name=ns1 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1240 -30 0 1 {name=l17 lab=ramp}
C {lab_pin.sym} 1200 0 0 0 {name=l18 lab=c1}
C {lab_pin.sym} 1240 30 0 1 {name=l19 lab=load1}
C {lab_pin.sym} 1240 0 0 1 {name=l20 lab=vss}
T {code switch, 8 fins minimum} 1160 50 0 0 0.15 0.15 {}
C {pfet.sym} 1600 0 0 0 {name=pc1 model=pmos_slvt nfin=18}
C {lab_pin.sym} 1620 30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=load1}
C {lab_pin.sym} 1620 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vdd}
T {load capacitor, 2 x 9 fins: the dummy switch cancels this switch's own load} 1540 50 0 0 0.15 0.15 {}
C {nfet.sym} -300 240 0 0 {name=ns2 model=nmos_slvt nfin=8}
C {lab_pin.sym} -280 210 0 1 {name=l25 lab=ramp}
C {lab_pin.sym} -320 240 0 0 {name=l26 lab=c2}
C {lab_pin.sym} -280 270 0 1 {name=l27 lab=load2}
C {lab_pin.sym} -280 240 0 1 {name=l28 lab=vss}
T {code switch, 8 fins minimum} -360 290 0 0 0.15 0.15 {}
C {pfet.sym} 80 240 0 0 {name=pc2 model=pmos_slvt nfin=36}
C {lab_pin.sym} 100 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 60 240 0 0 {name=l30 lab=load2}
C {lab_pin.sym} 100 210 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 100 240 0 1 {name=l32 lab=vdd}
T {load capacitor, 4 x 9 fins: the dummy switch cancels this switch's own load} 20 290 0 0 0.15 0.15 {}
C {nfet.sym} 460 240 0 0 {name=ns3 model=nmos_slvt nfin=8}
C {lab_pin.sym} 480 210 0 1 {name=l33 lab=ramp}
C {lab_pin.sym} 440 240 0 0 {name=l34 lab=c3}
C {lab_pin.sym} 480 270 0 1 {name=l35 lab=load3}
C {lab_pin.sym} 480 240 0 1 {name=l36 lab=vss}
T {code switch, 8 fins minimum} 400 290 0 0 0.15 0.15 {}
C {pfet.sym} 840 240 0 0 {name=pc3 model=pmos_slvt nfin=71}
C {lab_pin.sym} 860 270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 820 240 0 0 {name=l38 lab=load3}
C {lab_pin.sym} 860 210 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 860 240 0 1 {name=l40 lab=vdd}
T {load capacitor, trimmed in simulation so that with its switch it weighs 8 LSB} 780 290 0 0 0.15 0.15 {}
C {nfet.sym} 1220 240 0 0 {name=ns4 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1240 210 0 1 {name=l41 lab=ramp}
C {lab_pin.sym} 1200 240 0 0 {name=l42 lab=c4}
C {lab_pin.sym} 1240 270 0 1 {name=l43 lab=load4}
C {lab_pin.sym} 1240 240 0 1 {name=l44 lab=vss}
T {code switch, scaled to keep its RC under 10 ps} 1160 290 0 0 0.15 0.15 {}
C {pfet.sym} 1600 240 0 0 {name=pc4 model=pmos_slvt nfin=141}
C {lab_pin.sym} 1620 270 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1580 240 0 0 {name=l46 lab=load4}
C {lab_pin.sym} 1620 210 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1620 240 0 1 {name=l48 lab=vdd}
T {load capacitor, trimmed in simulation so that with its switch it weighs 16 LSB} 1540 290 0 0 0.15 0.15 {}
C {nfet.sym} -300 480 0 0 {name=ns5 model=nmos_slvt nfin=32}
C {lab_pin.sym} -280 450 0 1 {name=l49 lab=ramp}
C {lab_pin.sym} -320 480 0 0 {name=l50 lab=c5}
C {lab_pin.sym} -280 510 0 1 {name=l51 lab=load5}
C {lab_pin.sym} -280 480 0 1 {name=l52 lab=vss}
T {code switch, scaled to keep its RC under 10 ps} -360 530 0 0 0.15 0.15 {}
C {pfet.sym} 80 480 0 0 {name=pc5 model=pmos_slvt nfin=283}
C {lab_pin.sym} 100 510 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 60 480 0 0 {name=l54 lab=load5}
C {lab_pin.sym} 100 450 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 100 480 0 1 {name=l56 lab=vdd}
T {load capacitor, trimmed in simulation so that with its switch it weighs 32 LSB} 20 530 0 0 0.15 0.15 {}
C {nfet.sym} 460 480 0 0 {name=ns6 model=nmos_slvt nfin=64}
C {lab_pin.sym} 480 450 0 1 {name=l57 lab=ramp}
C {lab_pin.sym} 440 480 0 0 {name=l58 lab=c6}
C {lab_pin.sym} 480 510 0 1 {name=l59 lab=load6}
C {lab_pin.sym} 480 480 0 1 {name=l60 lab=vss}
T {code switch, scaled to keep its RC under 10 ps} 400 530 0 0 0.15 0.15 {}
C {pfet.sym} 840 480 0 0 {name=pc6 model=pmos_slvt nfin=569}
C {lab_pin.sym} 860 510 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 820 480 0 0 {name=l62 lab=load6}
C {lab_pin.sym} 860 450 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 860 480 0 1 {name=l64 lab=vdd}
T {load capacitor, trimmed in simulation so that with its switch it weighs 64 LSB} 780 530 0 0 0.15 0.15 {}
C {pfet.sym} 1220 480 0 0 {name=pb0 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1240 510 0 1 {name=l65 lab=c0_n}
C {lab_pin.sym} 1200 480 0 0 {name=l66 lab=c0}
C {lab_pin.sym} 1240 450 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1240 480 0 1 {name=l68 lab=vdd}
T {code inverter for the dummy, minimum} 1160 530 0 0 0.15 0.15 {}
C {nfet.sym} 1600 480 0 0 {name=nb0 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1620 450 0 1 {name=l69 lab=c0_n}
C {lab_pin.sym} 1580 480 0 0 {name=l70 lab=c0}
C {lab_pin.sym} 1620 510 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1620 480 0 1 {name=l72 lab=vss}
T {code inverter for the dummy, minimum} 1540 530 0 0 0.15 0.15 {}
C {nfet.sym} -300 720 0 0 {name=nx0 model=nmos_slvt nfin=8}
C {lab_pin.sym} -280 690 0 1 {name=l73 lab=ramp}
C {lab_pin.sym} -320 720 0 0 {name=l74 lab=c0_n}
C {lab_pin.sym} -280 750 0 1 {name=l75 lab=dummy0}
C {lab_pin.sym} -280 720 0 1 {name=l76 lab=vss}
T {dummy switch, on when the bit is off, so the bit adds only its capacitor} -360 770 0 0 0.15 0.15 {}
C {pfet.sym} 80 720 0 0 {name=pb1 model=pmos_slvt nfin=8}
C {lab_pin.sym} 100 750 0 1 {name=l77 lab=c1_n}
C {lab_pin.sym} 60 720 0 0 {name=l78 lab=c1}
C {lab_pin.sym} 100 690 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 100 720 0 1 {name=l80 lab=vdd}
T {code inverter for the dummy, minimum} 20 770 0 0 0.15 0.15 {}
C {nfet.sym} 460 720 0 0 {name=nb1 model=nmos_slvt nfin=8}
C {lab_pin.sym} 480 690 0 1 {name=l81 lab=c1_n}
C {lab_pin.sym} 440 720 0 0 {name=l82 lab=c1}
C {lab_pin.sym} 480 750 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 480 720 0 1 {name=l84 lab=vss}
T {code inverter for the dummy, minimum} 400 770 0 0 0.15 0.15 {}
C {nfet.sym} 840 720 0 0 {name=nx1 model=nmos_slvt nfin=8}
C {lab_pin.sym} 860 690 0 1 {name=l85 lab=ramp}
C {lab_pin.sym} 820 720 0 0 {name=l86 lab=c1_n}
C {lab_pin.sym} 860 750 0 1 {name=l87 lab=dummy1}
C {lab_pin.sym} 860 720 0 1 {name=l88 lab=vss}
T {dummy switch, on when the bit is off, so the bit adds only its capacitor} 780 770 0 0 0.15 0.15 {}
C {pfet.sym} 1220 720 0 0 {name=pb2 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1240 750 0 1 {name=l89 lab=c2_n}
C {lab_pin.sym} 1200 720 0 0 {name=l90 lab=c2}
C {lab_pin.sym} 1240 690 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1240 720 0 1 {name=l92 lab=vdd}
T {code inverter for the dummy, minimum} 1160 770 0 0 0.15 0.15 {}
C {nfet.sym} 1600 720 0 0 {name=nb2 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1620 690 0 1 {name=l93 lab=c2_n}
C {lab_pin.sym} 1580 720 0 0 {name=l94 lab=c2}
C {lab_pin.sym} 1620 750 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1620 720 0 1 {name=l96 lab=vss}
T {code inverter for the dummy, minimum} 1540 770 0 0 0.15 0.15 {}
C {nfet.sym} -300 960 0 0 {name=nx2 model=nmos_slvt nfin=8}
C {lab_pin.sym} -280 930 0 1 {name=l97 lab=ramp}
C {lab_pin.sym} -320 960 0 0 {name=l98 lab=c2_n}
C {lab_pin.sym} -280 990 0 1 {name=l99 lab=dummy2}
C {lab_pin.sym} -280 960 0 1 {name=l100 lab=vss}
T {dummy switch, on when the bit is off, so the bit adds only its capacitor} -360 1010 0 0 0.15 0.15 {}
C {pfet.sym} 80 960 0 0 {name=pi model=pmos_slvt nfin=8}
C {lab_pin.sym} 100 990 0 1 {name=l101 lab=ramp_n}
C {lab_pin.sym} 60 960 0 0 {name=l102 lab=ramp}
C {lab_pin.sym} 100 930 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 100 960 0 1 {name=l104 lab=vdd}
T {ramp sense, minimum} 20 1010 0 0 0.15 0.15 {}
C {nfet.sym} 460 960 0 0 {name=ni model=nmos_slvt nfin=8}
C {lab_pin.sym} 480 930 0 1 {name=l105 lab=ramp_n}
C {lab_pin.sym} 440 960 0 0 {name=l106 lab=ramp}
C {lab_pin.sym} 480 990 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 480 960 0 1 {name=l108 lab=vss}
T {ramp sense, minimum} 400 1010 0 0 0.15 0.15 {}
C {pfet.sym} 840 960 0 0 {name=pd1 model=pmos_slvt nfin=8}
C {lab_pin.sym} 860 990 0 1 {name=l109 lab=dly1}
C {lab_pin.sym} 820 960 0 0 {name=l110 lab=in}
C {lab_pin.sym} 860 930 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 860 960 0 1 {name=l112 lab=vdd}
T {rise delay input, minimum} 780 1010 0 0 0.15 0.15 {}
C {nfet.sym} 1220 960 0 0 {name=nd1 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1240 930 0 1 {name=l113 lab=dly1}
C {lab_pin.sym} 1200 960 0 0 {name=l114 lab=in}
C {lab_pin.sym} 1240 990 0 1 {name=l115 lab=dly1_s}
C {lab_pin.sym} 1240 960 0 1 {name=l116 lab=vss}
T {two in series: slow fall of dly1} 1160 1010 0 0 0.15 0.15 {}
C {nfet.sym} 1600 960 0 0 {name=nd2 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1620 930 0 1 {name=l117 lab=dly1_s}
C {lab_pin.sym} 1580 960 0 0 {name=l118 lab=in}
C {lab_pin.sym} 1620 990 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1620 960 0 1 {name=l120 lab=vss}
T {two in series: slow fall of dly1} 1540 1010 0 0 0.15 0.15 {}
C {nfet.sym} -300 1200 0 0 {name=ncx model=nmos_slvt nfin=270}
C {lab_pin.sym} -280 1170 0 1 {name=l121 lab=vss}
C {lab_pin.sym} -320 1200 0 0 {name=l122 lab=dly1}
C {lab_pin.sym} -280 1230 0 1 {name=l123 lab=vss}
C {lab_pin.sym} -280 1200 0 1 {name=l124 lab=vss}
T {fixed delay capacitor, sets code 0 near -7 % duty at ff} -360 1250 0 0 0.15 0.15 {}
C {pfet.sym} 80 1200 0 0 {name=pd2 model=pmos_slvt nfin=8}
C {lab_pin.sym} 100 1230 0 1 {name=l125 lab=dly2}
C {lab_pin.sym} 60 1200 0 0 {name=l126 lab=dly1}
C {lab_pin.sym} 100 1170 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 100 1200 0 1 {name=l128 lab=vdd}
T {8 fins minimum} 20 1250 0 0 0.15 0.15 {}
C {nfet.sym} 460 1200 0 0 {name=nd3 model=nmos_slvt nfin=8}
C {lab_pin.sym} 480 1170 0 1 {name=l129 lab=dly2}
C {lab_pin.sym} 440 1200 0 0 {name=l130 lab=dly1}
C {lab_pin.sym} 480 1230 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 480 1200 0 1 {name=l132 lab=vss}
T {8 fins minimum} 400 1250 0 0 0.15 0.15 {}
C {pfet.sym} 840 1200 0 0 {name=ph1 model=pmos_slvt nfin=16}
C {lab_pin.sym} 860 1230 0 1 {name=l133 lab=hold_s}
C {lab_pin.sym} 820 1200 0 0 {name=l134 lab=ramp_n}
C {lab_pin.sym} 860 1170 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 860 1200 0 1 {name=l136 lab=vdd}
T {lets rise_n go high only after ramp has risen} 780 1250 0 0 0.15 0.15 {}
C {pfet.sym} 1220 1200 0 0 {name=ph2 model=pmos_slvt nfin=16}
C {lab_pin.sym} 1240 1230 0 1 {name=l137 lab=rise_n}
C {lab_pin.sym} 1200 1200 0 0 {name=l138 lab=dly2}
C {lab_pin.sym} 1240 1170 0 1 {name=l139 lab=hold_s}
C {lab_pin.sym} 1240 1200 0 1 {name=l140 lab=vdd}
T {series pull-up of rise_n} 1160 1250 0 0 0.15 0.15 {}
C {nfet.sym} 1600 1200 0 0 {name=nh model=nmos_slvt nfin=16}
C {lab_pin.sym} 1620 1170 0 1 {name=l141 lab=rise_n}
C {lab_pin.sym} 1580 1200 0 0 {name=l142 lab=dly2}
C {lab_pin.sym} 1620 1230 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l144 lab=vss}
T {sharp fall of rise_n: the rising output edge} 1540 1250 0 0 0.15 0.15 {}
C {pfet.sym} -300 1440 0 0 {name=po1 model=pmos_slvt nfin=16}
C {lab_pin.sym} -280 1470 0 1 {name=l145 lab=out_s}
C {lab_pin.sym} -320 1440 0 0 {name=l146 lab=ramp}
C {lab_pin.sym} -280 1410 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} -280 1440 0 1 {name=l148 lab=vdd}
T {NOR top device, on long before rise_n falls} -360 1490 0 0 0.15 0.15 {}
C {pfet.sym} 80 1440 0 0 {name=po2 model=pmos_slvt nfin=24}
C {lab_pin.sym} 100 1470 0 1 {name=l149 lab=out}
C {lab_pin.sym} 60 1440 0 0 {name=l150 lab=rise_n}
C {lab_pin.sym} 100 1410 0 1 {name=l151 lab=out_s}
C {lab_pin.sym} 100 1440 0 1 {name=l152 lab=vdd}
T {NOR pull-up into clk_buf's 24 input fins} 20 1490 0 0 0.15 0.15 {}
C {nfet.sym} 460 1440 0 0 {name=no1 model=nmos_slvt nfin=16}
C {lab_pin.sym} 480 1410 0 1 {name=l153 lab=out}
C {lab_pin.sym} 440 1440 0 0 {name=l154 lab=ramp}
C {lab_pin.sym} 480 1470 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 480 1440 0 1 {name=l156 lab=vss}
T {falling output edge from ramp} 400 1490 0 0 0.15 0.15 {}
C {nfet.sym} 840 1440 0 0 {name=no2 model=nmos_slvt nfin=8}
C {lab_pin.sym} 860 1410 0 1 {name=l157 lab=out}
C {lab_pin.sym} 820 1440 0 0 {name=l158 lab=rise_n}
C {lab_pin.sym} 860 1470 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 860 1440 0 1 {name=l160 lab=vss}
T {holds out low, minimum} 780 1490 0 0 0.15 0.15 {}
