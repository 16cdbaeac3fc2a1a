v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm  Chopped StrongARM comparator with output latch} -1300 -620 0 0 0.4 0.4 {}
T {The chopper swaps the inputs while chop is 1. The StrongARM decides on the rising edge of cmp_clk and resets while it is low. Inverters isolate its outputs from the NOR latch, whose load would otherwise depend on the stored state and bias the next decision. The latch holds cmp from one cmp_clk to the next. cmp is 1 when sense_p is above sense_n with chop 0.} -1300 -580 0 0 0.22 0.22 {}
C {ipin.sym} -1300 -480 0 0 {name=p1 lab=sense_p}
C {ipin.sym} -1300 -450 0 0 {name=p2 lab=sense_n}
C {ipin.sym} -1300 -420 0 0 {name=p3 lab=cmp_clk}
C {ipin.sym} -1300 -390 0 0 {name=p4 lab=chop}
C {iopin.sym} -1150 -480 0 1 {name=p5 lab=vdd}
C {iopin.sym} -1150 -450 0 1 {name=p6 lab=vss}
C {opin.sym} 1500 -210 0 0 {name=p7 lab=cmp}
T {chop inverter} -1260 -100 0 0 0.2 0.2 {}
C {pfet.sym} -1200 -300 0 0 {name=pchop model=pmos_slvt nfin=2}
C {nfet.sym} -1200 -180 0 0 {name=nchop model=nmos_slvt nfin=2}
N -1220 -300 -1220 -240 {lab=chop}
N -1220 -240 -1220 -180 {lab=chop}
N -1280 -240 -1220 -240 {lab=chop}
C {lab_pin.sym} -1280 -240 0 0 {name=l1 lab=chop}
N -1180 -270 -1180 -240 {lab=chop_n}
N -1180 -240 -1180 -210 {lab=chop_n}
N -1180 -240 -1120 -240 {lab=chop_n}
C {lab_pin.sym} -1120 -240 0 1 {name=l2 lab=chop_n}
N -1180 -330 -1180 -350 {lab=vdd}
C {lab_pin.sym} -1180 -350 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -1180 -300 0 1 {name=l4 lab=vdd}
N -1180 -150 -1180 -130 {lab=vss}
C {lab_pin.sym} -1180 -130 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -1180 -180 0 1 {name=l6 lab=vss}
T {2 fins, because chop changes only between searches} -1300 -120 0 0 0.15 0.15 {}
T {Chopper. sense_p goes to inp and sense_n to inn while chop is 0, crossed while chop is 1.} -900 -420 0 0 0.2 0.2 {}
C {nfet.sym} -900 -300 0 0 {name=nt1 model=nmos_slvt nfin=2}
C {pfet.sym} -740 -300 0 1 {name=pt1 model=pmos_slvt nfin=2}
N -880 -330 -820 -330 {lab=sense_p}
N -820 -330 -760 -330 {lab=sense_p}
N -820 -330 -820 -360 {lab=sense_p}
C {lab_pin.sym} -820 -360 0 1 {name=l7 lab=sense_p}
N -880 -270 -820 -270 {lab=inp}
N -820 -270 -760 -270 {lab=inp}
N -820 -270 -820 -240 {lab=inp}
C {lab_pin.sym} -820 -240 0 1 {name=l8 lab=inp}
C {lab_pin.sym} -920 -300 0 0 {name=l9 lab=chop_n}
C {lab_pin.sym} -720 -300 0 1 {name=l10 lab=chop}
C {lab_pin.sym} -880 -300 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -760 -300 0 0 {name=l12 lab=vdd}
C {nfet.sym} -600 -300 0 0 {name=nt2 model=nmos_slvt nfin=2}
C {pfet.sym} -440 -300 0 1 {name=pt2 model=pmos_slvt nfin=2}
N -580 -330 -520 -330 {lab=sense_n}
N -520 -330 -460 -330 {lab=sense_n}
N -520 -330 -520 -360 {lab=sense_n}
C {lab_pin.sym} -520 -360 0 1 {name=l13 lab=sense_n}
N -580 -270 -520 -270 {lab=inn}
N -520 -270 -460 -270 {lab=inn}
N -520 -270 -520 -240 {lab=inn}
C {lab_pin.sym} -520 -240 0 1 {name=l14 lab=inn}
C {lab_pin.sym} -620 -300 0 0 {name=l15 lab=chop_n}
C {lab_pin.sym} -420 -300 0 1 {name=l16 lab=chop}
C {lab_pin.sym} -580 -300 0 1 {name=l17 lab=vss}
C {lab_pin.sym} -460 -300 0 0 {name=l18 lab=vdd}
C {nfet.sym} -900 -100 0 0 {name=nt3 model=nmos_slvt nfin=2}
C {pfet.sym} -740 -100 0 1 {name=pt3 model=pmos_slvt nfin=2}
N -880 -130 -820 -130 {lab=sense_n}
N -820 -130 -760 -130 {lab=sense_n}
N -820 -130 -820 -160 {lab=sense_n}
C {lab_pin.sym} -820 -160 0 1 {name=l19 lab=sense_n}
N -880 -70 -820 -70 {lab=inp}
N -820 -70 -760 -70 {lab=inp}
N -820 -70 -820 -40 {lab=inp}
C {lab_pin.sym} -820 -40 0 1 {name=l20 lab=inp}
C {lab_pin.sym} -920 -100 0 0 {name=l21 lab=chop}
C {lab_pin.sym} -720 -100 0 1 {name=l22 lab=chop_n}
C {lab_pin.sym} -880 -100 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -760 -100 0 0 {name=l24 lab=vdd}
C {nfet.sym} -600 -100 0 0 {name=nt4 model=nmos_slvt nfin=2}
C {pfet.sym} -440 -100 0 1 {name=pt4 model=pmos_slvt nfin=2}
N -580 -130 -520 -130 {lab=sense_p}
N -520 -130 -460 -130 {lab=sense_p}
N -520 -130 -520 -160 {lab=sense_p}
C {lab_pin.sym} -520 -160 0 1 {name=l25 lab=sense_p}
N -580 -70 -520 -70 {lab=inn}
N -520 -70 -460 -70 {lab=inn}
N -520 -70 -520 -40 {lab=inn}
C {lab_pin.sym} -520 -40 0 1 {name=l26 lab=inn}
C {lab_pin.sym} -620 -100 0 0 {name=l27 lab=chop}
C {lab_pin.sym} -420 -100 0 1 {name=l28 lab=chop_n}
C {lab_pin.sym} -580 -100 0 1 {name=l29 lab=vss}
C {lab_pin.sym} -460 -100 0 0 {name=l30 lab=vdd}
T {Transmission gates of 2 fins. They only charge the input gates, so their resistance adds no offset, and sense_p and sense_n see equal loads in both chop states.} -900 0 0 0 0.15 0.15 {}
T {cmp_clk buffer} -1260 300 0 0 0.2 0.2 {}
C {pfet.sym} -1200 100 0 0 {name=pclk1 model=pmos_slvt nfin=2}
C {nfet.sym} -1200 220 0 0 {name=nclk1 model=nmos_slvt nfin=2}
N -1220 100 -1220 160 {lab=cmp_clk}
N -1220 160 -1220 220 {lab=cmp_clk}
N -1280 160 -1220 160 {lab=cmp_clk}
C {lab_pin.sym} -1280 160 0 0 {name=l31 lab=cmp_clk}
N -1180 130 -1180 160 {}
N -1180 160 -1180 190 {}
N -1180 160 -1020 160 {}
N -1180 70 -1180 50 {lab=vdd}
C {lab_pin.sym} -1180 50 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} -1180 100 0 1 {name=l33 lab=vdd}
N -1180 250 -1180 270 {lab=vss}
C {lab_pin.sym} -1180 270 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -1180 220 0 1 {name=l35 lab=vss}
T {2 fins, a light load for the four comparators on cmp_clk} -1300 320 0 0 0.15 0.15 {}
C {pfet.sym} -1000 100 0 0 {name=pclk2 model=pmos_slvt nfin=4}
C {nfet.sym} -1000 220 0 0 {name=nclk2 model=nmos_slvt nfin=4}
N -1020 100 -1020 160 {}
N -1020 160 -1020 220 {}
N -980 130 -980 160 {lab=clk}
N -980 160 -980 190 {lab=clk}
N -980 160 -920 160 {lab=clk}
C {lab_pin.sym} -920 160 0 1 {name=l36 lab=clk}
N -980 70 -980 50 {lab=vdd}
C {lab_pin.sym} -980 50 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -980 100 0 1 {name=l38 lab=vdd}
N -980 250 -980 270 {lab=vss}
C {lab_pin.sym} -980 270 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -980 220 0 1 {name=l40 lab=vss}
T {4 fins, a fanout of four into the tail and reset gates} -1060 320 0 0 0.15 0.15 {}
T {StrongARM} -60 -440 0 0 0.2 0.2 {}
N -260 -360 -200 -360 {lab=vdd}
N -200 -360 -80 -360 {lab=vdd}
N -80 -360 80 -360 {lab=vdd}
N 80 -360 200 -360 {lab=vdd}
C {lab_pin.sym} -260 -360 0 0 {name=l41 lab=vdd}
C {pfet.sym} -220 -300 0 0 {name=preset1 model=pmos_slvt nfin=2}
N -200 -330 -200 -360 {lab=vdd}
C {lab_pin.sym} -240 -300 0 0 {name=l42 lab=clk}
C {lab_pin.sym} -200 -300 0 1 {name=l43 lab=vdd}
N -200 -270 -80 -270 {lab=outn}
N -200 -270 -260 -270 {lab=outn}
C {lab_pin.sym} -260 -270 0 0 {name=l44 lab=outn}
T {reset, 2 fins, precharges well inside the 2 ns low time} -420 -260 0 0 0.15 0.15 {}
C {pfet.sym} -60 -300 0 1 {name=platch1 model=pmos_slvt nfin=4}
N -80 -330 -80 -360 {lab=vdd}
C {lab_pin.sym} -80 -300 0 0 {name=l45 lab=vdd}
N -80 -270 -80 -250 {lab=outn}
N -80 -250 -80 -210 {lab=outn}
N -40 -300 -40 -230 {lab=outp}
N -40 -230 -40 -180 {lab=outp}
C {nfet.sym} -60 -180 0 1 {name=nlatch1 model=nmos_slvt nfin=4}
C {lab_pin.sym} -80 -180 0 0 {name=l46 lab=vss}
T {latch, 4 fins, half the pair. An 8-fin latch lowered the offset sigma by only 0.2 mV.} -40 -420 0 0 0.15 0.15 {}
C {pfet.sym} -220 -150 0 0 {name=preset3 model=pmos_slvt nfin=2}
C {lab_pin.sym} -240 -150 0 0 {name=l47 lab=clk}
N -200 -180 -200 -200 {lab=vdd}
C {lab_pin.sym} -200 -200 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} -200 -150 0 1 {name=l49 lab=vdd}
N -200 -120 -80 -120 {}
N -80 -150 -80 -120 {}
N -80 -120 -80 -90 {}
C {nfet.sym} -100 -60 0 0 {name=nin1 model=nmos_slvt nfin=8}
C {lab_pin.sym} -120 -60 0 0 {name=l50 lab=inp}
C {lab_pin.sym} -80 -60 0 1 {name=l51 lab=vss}
T {input pair, 8 fins for 7.5 mV offset sigma} -330 -20 0 0 0.15 0.15 {}
N -80 -30 -80 0 {}
N -80 0 0 0 {}
N 0 0 80 0 {}
N 80 0 80 -30 {}
N 0 0 0 30 {}
C {nfet.sym} -20 60 0 0 {name=ntail model=nmos_slvt nfin=8}
C {lab_pin.sym} -40 60 0 0 {name=l52 lab=clk}
C {lab_pin.sym} 0 60 0 1 {name=l53 lab=vss}
N 0 90 0 110 {lab=vss}
C {lab_pin.sym} 0 110 0 1 {name=l54 lab=vss}
T {tail, 8 fins like the pair, a decision in 25 to 45 ps at 70 mV} 30 80 0 0 0.15 0.15 {}
C {pfet.sym} 220 -300 0 1 {name=preset2 model=pmos_slvt nfin=2}
N 200 -330 200 -360 {lab=vdd}
C {lab_pin.sym} 240 -300 0 1 {name=l55 lab=clk}
C {lab_pin.sym} 200 -300 0 0 {name=l56 lab=vdd}
N 200 -270 80 -270 {lab=outp}
N 200 -270 260 -270 {lab=outp}
C {lab_pin.sym} 260 -270 0 1 {name=l57 lab=outp}
C {pfet.sym} 60 -300 0 0 {name=platch2 model=pmos_slvt nfin=4}
N 80 -330 80 -360 {lab=vdd}
C {lab_pin.sym} 80 -300 0 1 {name=l58 lab=vdd}
N 80 -270 80 -230 {lab=outp}
N 80 -230 80 -210 {lab=outp}
N 40 -300 40 -250 {lab=outn}
N 40 -250 40 -180 {lab=outn}
N -80 -250 40 -250 {lab=outn}
N -40 -230 80 -230 {lab=outp}
C {nfet.sym} 60 -180 0 0 {name=nlatch2 model=nmos_slvt nfin=4}
C {lab_pin.sym} 80 -180 0 1 {name=l59 lab=vss}
C {pfet.sym} 220 -150 0 1 {name=preset4 model=pmos_slvt nfin=2}
C {lab_pin.sym} 240 -150 0 1 {name=l60 lab=clk}
N 200 -180 200 -200 {lab=vdd}
C {lab_pin.sym} 200 -200 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 200 -150 0 0 {name=l62 lab=vdd}
N 200 -120 80 -120 {}
N 80 -150 80 -120 {}
N 80 -120 80 -90 {}
C {nfet.sym} 100 -60 0 1 {name=nin2 model=nmos_slvt nfin=8}
C {lab_pin.sym} 120 -60 0 1 {name=l63 lab=inn}
C {lab_pin.sym} 80 -60 0 0 {name=l64 lab=vss}
T {output buffers, 2 fins, equal loads on outp and outn whatever the latch holds} 420 -420 0 0 0.15 0.15 {}
C {pfet.sym} 500 -300 0 0 {name=pset model=pmos_slvt nfin=2}
C {nfet.sym} 500 -180 0 0 {name=nset model=nmos_slvt nfin=2}
N 480 -300 480 -240 {lab=outn}
N 480 -240 480 -180 {lab=outn}
N 420 -240 480 -240 {lab=outn}
C {lab_pin.sym} 420 -240 0 0 {name=l65 lab=outn}
N 520 -270 520 -240 {lab=set}
N 520 -240 520 -210 {lab=set}
N 520 -240 580 -240 {lab=set}
C {lab_pin.sym} 580 -240 0 1 {name=l66 lab=set}
N 520 -330 520 -350 {lab=vdd}
C {lab_pin.sym} 520 -350 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 520 -300 0 1 {name=l68 lab=vdd}
N 520 -150 520 -130 {lab=vss}
C {lab_pin.sym} 520 -130 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 520 -180 0 1 {name=l70 lab=vss}
C {pfet.sym} 500 0 0 0 {name=prst model=pmos_slvt nfin=2}
C {nfet.sym} 500 120 0 0 {name=nrst model=nmos_slvt nfin=2}
N 480 0 480 60 {lab=outp}
N 480 60 480 120 {lab=outp}
N 420 60 480 60 {lab=outp}
C {lab_pin.sym} 420 60 0 0 {name=l71 lab=outp}
N 520 30 520 60 {lab=rst}
N 520 60 520 90 {lab=rst}
N 520 60 580 60 {lab=rst}
C {lab_pin.sym} 580 60 0 1 {name=l72 lab=rst}
N 520 -30 520 -50 {lab=vdd}
C {lab_pin.sym} 520 -50 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l74 lab=vdd}
N 520 150 520 170 {lab=vss}
C {lab_pin.sym} 520 170 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 520 120 0 1 {name=l76 lab=vss}
T {NOR latch, 2 fins, only holds cmp between decisions} 760 -460 0 0 0.15 0.15 {}
C {pfet.sym} 800 -330 0 0 {name=pq1 model=pmos_slvt nfin=2}
C {pfet.sym} 800 -240 0 0 {name=pq2 model=pmos_slvt nfin=2}
C {nfet.sym} 800 -120 0 0 {name=nq1 model=nmos_slvt nfin=2}
C {nfet.sym} 900 -120 0 0 {name=nq2 model=nmos_slvt nfin=2}
N 820 -360 820 -380 {lab=vdd}
C {lab_pin.sym} 820 -380 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 820 -330 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 820 -240 0 1 {name=l79 lab=vdd}
N 820 -300 820 -270 {}
N 820 -210 820 -180 {lab=q}
N 820 -180 820 -150 {lab=q}
N 820 -180 920 -180 {lab=q}
N 920 -180 920 -150 {lab=q}
N 920 -180 980 -180 {lab=q}
C {lab_pin.sym} 980 -180 0 1 {name=l80 lab=q}
N 820 -90 820 -60 {lab=vss}
N 820 -60 920 -60 {lab=vss}
N 920 -60 920 -90 {lab=vss}
C {lab_pin.sym} 820 -60 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 820 -120 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 920 -120 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 780 -330 0 0 {name=l84 lab=rst}
C {lab_pin.sym} 780 -240 0 0 {name=l85 lab=qb}
C {lab_pin.sym} 780 -120 0 0 {name=l86 lab=rst}
C {lab_pin.sym} 880 -120 0 0 {name=l87 lab=qb}
C {pfet.sym} 1100 -330 0 0 {name=pqb1 model=pmos_slvt nfin=2}
C {pfet.sym} 1100 -240 0 0 {name=pqb2 model=pmos_slvt nfin=2}
C {nfet.sym} 1100 -120 0 0 {name=nqb1 model=nmos_slvt nfin=2}
C {nfet.sym} 1200 -120 0 0 {name=nqb2 model=nmos_slvt nfin=2}
N 1120 -360 1120 -380 {lab=vdd}
C {lab_pin.sym} 1120 -380 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1120 -330 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1120 -240 0 1 {name=l90 lab=vdd}
N 1120 -300 1120 -270 {}
N 1120 -210 1120 -180 {lab=qb}
N 1120 -180 1120 -150 {lab=qb}
N 1120 -180 1220 -180 {lab=qb}
N 1220 -180 1220 -150 {lab=qb}
N 1220 -180 1280 -180 {lab=qb}
C {lab_pin.sym} 1280 -180 0 1 {name=l91 lab=qb}
N 1120 -90 1120 -60 {lab=vss}
N 1120 -60 1220 -60 {lab=vss}
N 1220 -60 1220 -90 {lab=vss}
C {lab_pin.sym} 1120 -60 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 1120 -120 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1220 -120 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1080 -330 0 0 {name=l95 lab=set}
C {lab_pin.sym} 1080 -240 0 0 {name=l96 lab=q}
C {lab_pin.sym} 1080 -120 0 0 {name=l97 lab=set}
C {lab_pin.sym} 1180 -120 0 0 {name=l98 lab=q}
T {output inverter, 4 fins, drives the wire to the logic} 1340 -340 0 0 0.15 0.15 {}
C {pfet.sym} 1400 -270 0 0 {name=pout model=pmos_slvt nfin=4}
C {nfet.sym} 1400 -150 0 0 {name=nout model=nmos_slvt nfin=4}
N 1380 -270 1380 -210 {lab=qb}
N 1380 -210 1380 -150 {lab=qb}
N 1340 -210 1380 -210 {lab=qb}
C {lab_pin.sym} 1340 -210 0 0 {name=l99 lab=qb}
N 1420 -240 1420 -210 {lab=cmp}
N 1420 -210 1420 -180 {lab=cmp}
N 1420 -210 1500 -210 {lab=cmp}
N 1420 -300 1420 -320 {lab=vdd}
C {lab_pin.sym} 1420 -320 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 1420 -270 0 1 {name=l101 lab=vdd}
N 1420 -120 1420 -100 {lab=vss}
C {lab_pin.sym} 1420 -100 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1420 -150 0 1 {name=l103 lab=vss}
