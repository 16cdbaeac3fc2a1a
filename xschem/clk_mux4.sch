v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk_mux4  Phase select for the first retime clock} -400 -400 0 0 0.4 0.4 {}
T {NAND-NAND select, so the rising edge passes one stacked pull-down and one pmos. Every device carries at least 8 fins.} -400 -360 0 0 0.25 0.25 {}
C {ipin.sym} -400 -280 0 0 {name=pin0 lab=ck0}
C {ipin.sym} -400 -240 0 0 {name=pin1 lab=ck90}
C {ipin.sym} -400 -200 0 0 {name=pin2 lab=ck180}
C {ipin.sym} -400 -160 0 0 {name=pin3 lab=ck270}
C {ipin.sym} -400 -120 0 0 {name=pin4 lab=psel0}
C {ipin.sym} -400 -80 0 0 {name=pin5 lab=psel1}
C {opin.sym} -400 -40 0 0 {name=pin6 lab=out}
C {iopin.sym} -400 0 0 0 {name=pin7 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=pin8 lab=vss}
C {pfet.sym} -100 -260 0 0 {name=p1 model=pmos_slvt nfin=8}
C {lab_pin.sym} -120 -260 0 0 {name=l1 lab=psel0}
C {lab_pin.sym} -80 -290 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -80 -260 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -80 -230 0 1 {name=l4 lab=psel0b}
T {select inverter, 8-fin minimum} -75 -220 0 0 0.15 0.15 {}
C {nfet.sym} -100 -100 0 0 {name=n1 model=nmos_slvt nfin=8}
C {lab_pin.sym} -120 -100 0 0 {name=l5 lab=psel0}
C {lab_pin.sym} -80 -130 0 1 {name=l6 lab=psel0b}
C {lab_pin.sym} -80 -100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -80 -70 0 1 {name=l8 lab=vss}
T {select inverter, 8-fin minimum} -75 -60 0 0 0.15 0.15 {}
C {pfet.sym} -100 60 0 0 {name=p2 model=pmos_slvt nfin=8}
C {lab_pin.sym} -120 60 0 0 {name=l9 lab=psel1}
C {lab_pin.sym} -80 30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -80 60 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -80 90 0 1 {name=l12 lab=psel1b}
T {select inverter, 8-fin minimum} -75 100 0 0 0.15 0.15 {}
C {nfet.sym} -100 220 0 0 {name=n2 model=nmos_slvt nfin=8}
C {lab_pin.sym} -120 220 0 0 {name=l13 lab=psel1}
C {lab_pin.sym} -80 190 0 1 {name=l14 lab=psel1b}
C {lab_pin.sym} -80 220 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -80 250 0 1 {name=l16 lab=vss}
T {select inverter, 8-fin minimum} -75 260 0 0 0.15 0.15 {}
C {pfet.sym} 200 -260 0 0 {name=p3 model=pmos_slvt nfin=8}
C {lab_pin.sym} 180 -260 0 0 {name=l17 lab=psel1}
C {lab_pin.sym} 220 -290 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 220 -260 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 220 -230 0 1 {name=l20 lab=t0}
T {NOR decode of select 0, static} 225 -220 0 0 0.15 0.15 {}
C {pfet.sym} 200 -100 0 0 {name=p4 model=pmos_slvt nfin=8}
C {lab_pin.sym} 180 -100 0 0 {name=l21 lab=psel0}
C {lab_pin.sym} 220 -130 0 1 {name=l22 lab=t0}
C {lab_pin.sym} 220 -100 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 220 -70 0 1 {name=l24 lab=sel0}
T {static, 8-fin minimum} 225 -60 0 0 0.15 0.15 {}
C {nfet.sym} 200 60 0 0 {name=n3 model=nmos_slvt nfin=8}
C {lab_pin.sym} 180 60 0 0 {name=l25 lab=psel1}
C {lab_pin.sym} 220 30 0 1 {name=l26 lab=sel0}
C {lab_pin.sym} 220 60 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 90 0 1 {name=l28 lab=vss}
T {static, 8-fin minimum} 225 100 0 0 0.15 0.15 {}
C {nfet.sym} 200 220 0 0 {name=n4 model=nmos_slvt nfin=8}
C {lab_pin.sym} 180 220 0 0 {name=l29 lab=psel0}
C {lab_pin.sym} 220 190 0 1 {name=l30 lab=sel0}
C {lab_pin.sym} 220 220 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 220 250 0 1 {name=l32 lab=vss}
T {static, 8-fin minimum} 225 260 0 0 0.15 0.15 {}
C {pfet.sym} 500 -260 0 0 {name=p5 model=pmos_slvt nfin=8}
C {lab_pin.sym} 480 -260 0 0 {name=l33 lab=psel1}
C {lab_pin.sym} 520 -290 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 520 -260 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 520 -230 0 1 {name=l36 lab=t1}
T {NOR decode of select 1, static} 525 -220 0 0 0.15 0.15 {}
C {pfet.sym} 500 -100 0 0 {name=p6 model=pmos_slvt nfin=8}
C {lab_pin.sym} 480 -100 0 0 {name=l37 lab=psel0b}
C {lab_pin.sym} 520 -130 0 1 {name=l38 lab=t1}
C {lab_pin.sym} 520 -100 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 520 -70 0 1 {name=l40 lab=sel1}
T {static, 8-fin minimum} 525 -60 0 0 0.15 0.15 {}
C {nfet.sym} 500 60 0 0 {name=n5 model=nmos_slvt nfin=8}
C {lab_pin.sym} 480 60 0 0 {name=l41 lab=psel1}
C {lab_pin.sym} 520 30 0 1 {name=l42 lab=sel1}
C {lab_pin.sym} 520 60 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 520 90 0 1 {name=l44 lab=vss}
T {static, 8-fin minimum} 525 100 0 0 0.15 0.15 {}
C {nfet.sym} 500 220 0 0 {name=n6 model=nmos_slvt nfin=8}
C {lab_pin.sym} 480 220 0 0 {name=l45 lab=psel0b}
C {lab_pin.sym} 520 190 0 1 {name=l46 lab=sel1}
C {lab_pin.sym} 520 220 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 520 250 0 1 {name=l48 lab=vss}
T {static, 8-fin minimum} 525 260 0 0 0.15 0.15 {}
C {pfet.sym} 800 -260 0 0 {name=p7 model=pmos_slvt nfin=8}
C {lab_pin.sym} 780 -260 0 0 {name=l49 lab=psel1b}
C {lab_pin.sym} 820 -290 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 820 -260 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 820 -230 0 1 {name=l52 lab=t2}
T {NOR decode of select 2, static} 825 -220 0 0 0.15 0.15 {}
C {pfet.sym} 800 -100 0 0 {name=p8 model=pmos_slvt nfin=8}
C {lab_pin.sym} 780 -100 0 0 {name=l53 lab=psel0}
C {lab_pin.sym} 820 -130 0 1 {name=l54 lab=t2}
C {lab_pin.sym} 820 -100 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 820 -70 0 1 {name=l56 lab=sel2}
T {static, 8-fin minimum} 825 -60 0 0 0.15 0.15 {}
C {nfet.sym} 800 60 0 0 {name=n7 model=nmos_slvt nfin=8}
C {lab_pin.sym} 780 60 0 0 {name=l57 lab=psel1b}
C {lab_pin.sym} 820 30 0 1 {name=l58 lab=sel2}
C {lab_pin.sym} 820 60 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 820 90 0 1 {name=l60 lab=vss}
T {static, 8-fin minimum} 825 100 0 0 0.15 0.15 {}
C {nfet.sym} 800 220 0 0 {name=n8 model=nmos_slvt nfin=8}
C {lab_pin.sym} 780 220 0 0 {name=l61 lab=psel0}
C {lab_pin.sym} 820 190 0 1 {name=l62 lab=sel2}
C {lab_pin.sym} 820 220 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 820 250 0 1 {name=l64 lab=vss}
T {static, 8-fin minimum} 825 260 0 0 0.15 0.15 {}
C {pfet.sym} 1100 -260 0 0 {name=p9 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1080 -260 0 0 {name=l65 lab=psel1b}
C {lab_pin.sym} 1120 -290 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1120 -260 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1120 -230 0 1 {name=l68 lab=t3}
T {NOR decode of select 3, static} 1125 -220 0 0 0.15 0.15 {}
C {pfet.sym} 1100 -100 0 0 {name=p10 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1080 -100 0 0 {name=l69 lab=psel0b}
C {lab_pin.sym} 1120 -130 0 1 {name=l70 lab=t3}
C {lab_pin.sym} 1120 -100 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1120 -70 0 1 {name=l72 lab=sel3}
T {static, 8-fin minimum} 1125 -60 0 0 0.15 0.15 {}
C {nfet.sym} 1100 60 0 0 {name=n9 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1080 60 0 0 {name=l73 lab=psel1b}
C {lab_pin.sym} 1120 30 0 1 {name=l74 lab=sel3}
C {lab_pin.sym} 1120 60 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1120 90 0 1 {name=l76 lab=vss}
T {static, 8-fin minimum} 1125 100 0 0 0.15 0.15 {}
C {nfet.sym} 1100 220 0 0 {name=n10 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1080 220 0 0 {name=l77 lab=psel0b}
C {lab_pin.sym} 1120 190 0 1 {name=l78 lab=sel3}
C {lab_pin.sym} 1120 220 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1120 250 0 1 {name=l80 lab=vss}
T {static, 8-fin minimum} 1125 260 0 0 0.15 0.15 {}
C {pfet.sym} 1400 -260 0 0 {name=p11 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1380 -260 0 0 {name=l81 lab=ck0}
C {lab_pin.sym} 1420 -290 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1420 -260 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1420 -230 0 1 {name=l84 lab=nb0}
T {first NAND, 8 fins keep the phase load small} 1425 -220 0 0 0.15 0.15 {}
C {pfet.sym} 1400 -100 0 0 {name=p12 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1380 -100 0 0 {name=l85 lab=sel0}
C {lab_pin.sym} 1420 -130 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1420 -100 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1420 -70 0 1 {name=l88 lab=nb0}
T {static select input} 1425 -60 0 0 0.15 0.15 {}
C {nfet.sym} 1400 60 0 0 {name=n11 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1380 60 0 0 {name=l89 lab=ck0}
C {lab_pin.sym} 1420 30 0 1 {name=l90 lab=nb0}
C {lab_pin.sym} 1420 60 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1420 90 0 1 {name=l92 lab=m0}
T {phase at the top of the stack for speed} 1425 100 0 0 0.15 0.15 {}
C {nfet.sym} 1400 220 0 0 {name=n12 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1380 220 0 0 {name=l93 lab=sel0}
C {lab_pin.sym} 1420 190 0 1 {name=l94 lab=m0}
C {lab_pin.sym} 1420 220 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1420 250 0 1 {name=l96 lab=vss}
T {wide select nmos, no phase load} 1425 260 0 0 0.15 0.15 {}
C {pfet.sym} 1700 -260 0 0 {name=p13 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1680 -260 0 0 {name=l97 lab=ck90}
C {lab_pin.sym} 1720 -290 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1720 -260 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1720 -230 0 1 {name=l100 lab=nb1}
T {first NAND, 8 fins keep the phase load small} 1725 -220 0 0 0.15 0.15 {}
C {pfet.sym} 1700 -100 0 0 {name=p14 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1680 -100 0 0 {name=l101 lab=sel1}
C {lab_pin.sym} 1720 -130 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1720 -100 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1720 -70 0 1 {name=l104 lab=nb1}
T {static select input} 1725 -60 0 0 0.15 0.15 {}
C {nfet.sym} 1700 60 0 0 {name=n13 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1680 60 0 0 {name=l105 lab=ck90}
C {lab_pin.sym} 1720 30 0 1 {name=l106 lab=nb1}
C {lab_pin.sym} 1720 60 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1720 90 0 1 {name=l108 lab=m1}
T {phase at the top of the stack for speed} 1725 100 0 0 0.15 0.15 {}
C {nfet.sym} 1700 220 0 0 {name=n14 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1680 220 0 0 {name=l109 lab=sel1}
C {lab_pin.sym} 1720 190 0 1 {name=l110 lab=m1}
C {lab_pin.sym} 1720 220 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1720 250 0 1 {name=l112 lab=vss}
T {wide select nmos, no phase load} 1725 260 0 0 0.15 0.15 {}
C {pfet.sym} 2000 -260 0 0 {name=p15 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1980 -260 0 0 {name=l113 lab=ck180}
C {lab_pin.sym} 2020 -290 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 2020 -260 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 2020 -230 0 1 {name=l116 lab=nb2}
T {first NAND, 8 fins keep the phase load small} 2025 -220 0 0 0.15 0.15 {}
C {pfet.sym} 2000 -100 0 0 {name=p16 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1980 -100 0 0 {name=l117 lab=sel2}
C {lab_pin.sym} 2020 -130 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 2020 -100 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2020 -70 0 1 {name=l120 lab=nb2}
T {static select input} 2025 -60 0 0 0.15 0.15 {}
C {nfet.sym} 2000 60 0 0 {name=n15 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1980 60 0 0 {name=l121 lab=ck180}
C {lab_pin.sym} 2020 30 0 1 {name=l122 lab=nb2}
C {lab_pin.sym} 2020 60 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2020 90 0 1 {name=l124 lab=m2}
T {phase at the top of the stack for speed} 2025 100 0 0 0.15 0.15 {}
C {nfet.sym} 2000 220 0 0 {name=n16 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1980 220 0 0 {name=l125 lab=sel2}
C {lab_pin.sym} 2020 190 0 1 {name=l126 lab=m2}
C {lab_pin.sym} 2020 220 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2020 250 0 1 {name=l128 lab=vss}
T {wide select nmos, no phase load} 2025 260 0 0 0.15 0.15 {}
C {pfet.sym} 2300 -260 0 0 {name=p17 model=pmos_slvt nfin=8}
C {lab_pin.sym} 2280 -260 0 0 {name=l129 lab=ck270}
C {lab_pin.sym} 2320 -290 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 2320 -260 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 2320 -230 0 1 {name=l132 lab=nb3}
T {first NAND, 8 fins keep the phase load small} 2325 -220 0 0 0.15 0.15 {}
C {pfet.sym} 2300 -100 0 0 {name=p18 model=pmos_slvt nfin=8}
C {lab_pin.sym} 2280 -100 0 0 {name=l133 lab=sel3}
C {lab_pin.sym} 2320 -130 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 2320 -100 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 2320 -70 0 1 {name=l136 lab=nb3}
T {static select input} 2325 -60 0 0 0.15 0.15 {}
C {nfet.sym} 2300 60 0 0 {name=n17 model=nmos_slvt nfin=8}
C {lab_pin.sym} 2280 60 0 0 {name=l137 lab=ck270}
C {lab_pin.sym} 2320 30 0 1 {name=l138 lab=nb3}
C {lab_pin.sym} 2320 60 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2320 90 0 1 {name=l140 lab=m3}
T {phase at the top of the stack for speed} 2325 100 0 0 0.15 0.15 {}
C {nfet.sym} 2300 220 0 0 {name=n18 model=nmos_slvt nfin=16}
C {lab_pin.sym} 2280 220 0 0 {name=l141 lab=sel3}
C {lab_pin.sym} 2320 190 0 1 {name=l142 lab=m3}
C {lab_pin.sym} 2320 220 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2320 250 0 1 {name=l144 lab=vss}
T {wide select nmos, no phase load} 2325 260 0 0 0.15 0.15 {}
C {pfet.sym} 2600 -260 0 0 {name=p19 model=pmos_slvt nfin=16}
C {lab_pin.sym} 2580 -260 0 0 {name=l145 lab=nb0}
C {lab_pin.sym} 2620 -290 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 2620 -260 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 2620 -230 0 1 {name=l148 lab=out}
T {second NAND pull-up, one device for the rising edge} 2625 -220 0 0 0.15 0.15 {}
C {pfet.sym} 2600 -100 0 0 {name=p20 model=pmos_slvt nfin=16}
C {lab_pin.sym} 2580 -100 0 0 {name=l149 lab=nb1}
C {lab_pin.sym} 2620 -130 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 2620 -100 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 2620 -70 0 1 {name=l152 lab=out}
T {second NAND pull-up, one device for the rising edge} 2625 -60 0 0 0.15 0.15 {}
C {pfet.sym} 2600 60 0 0 {name=p21 model=pmos_slvt nfin=16}
C {lab_pin.sym} 2580 60 0 0 {name=l153 lab=nb2}
C {lab_pin.sym} 2620 30 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 2620 60 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2620 90 0 1 {name=l156 lab=out}
T {second NAND pull-up, one device for the rising edge} 2625 100 0 0 0.15 0.15 {}
C {pfet.sym} 2600 220 0 0 {name=p22 model=pmos_slvt nfin=16}
C {lab_pin.sym} 2580 220 0 0 {name=l157 lab=nb3}
C {lab_pin.sym} 2620 190 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 2620 220 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 2620 250 0 1 {name=l160 lab=out}
T {second NAND pull-up, one device for the rising edge} 2625 260 0 0 0.15 0.15 {}
C {nfet.sym} 2900 -260 0 0 {name=n19 model=nmos_slvt nfin=16}
C {lab_pin.sym} 2880 -260 0 0 {name=l161 lab=nb0}
C {lab_pin.sym} 2920 -290 0 1 {name=l162 lab=out}
C {lab_pin.sym} 2920 -260 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 2920 -230 0 1 {name=l164 lab=s1}
T {four-high stack, sets only the falling edge} 2925 -220 0 0 0.15 0.15 {}
C {nfet.sym} 2900 -100 0 0 {name=n20 model=nmos_slvt nfin=16}
C {lab_pin.sym} 2880 -100 0 0 {name=l165 lab=nb1}
C {lab_pin.sym} 2920 -130 0 1 {name=l166 lab=s1}
C {lab_pin.sym} 2920 -100 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2920 -70 0 1 {name=l168 lab=s2}
T {four-high stack, sets only the falling edge} 2925 -60 0 0 0.15 0.15 {}
C {nfet.sym} 2900 60 0 0 {name=n21 model=nmos_slvt nfin=16}
C {lab_pin.sym} 2880 60 0 0 {name=l169 lab=nb2}
C {lab_pin.sym} 2920 30 0 1 {name=l170 lab=s2}
C {lab_pin.sym} 2920 60 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2920 90 0 1 {name=l172 lab=s3}
T {four-high stack, sets only the falling edge} 2925 100 0 0 0.15 0.15 {}
C {nfet.sym} 2900 220 0 0 {name=n22 model=nmos_slvt nfin=16}
C {lab_pin.sym} 2880 220 0 0 {name=l173 lab=nb3}
C {lab_pin.sym} 2920 190 0 1 {name=l174 lab=s3}
C {lab_pin.sym} 2920 220 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2920 250 0 1 {name=l176 lab=vss}
T {four-high stack, sets only the falling edge} 2925 260 0 0 0.15 0.15 {}
