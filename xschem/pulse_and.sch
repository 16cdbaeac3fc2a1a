v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulse_and  AND gate of the pulse generator} -400 -400 0 0 0.4 0.4 {}
T {Both window edges pass this gate, so the NAND and inverter are sized for equal rise and fall delays. logic scales the NAND's pull-ups, stack its nmos stack and drive the output inverter. A switch driver takes all three equal to its cell's weight, so each unit of switch gate sees the same driver. The lane's shared window gate takes logic 3.5, stack 4.375 and drive 14 (42p, 70n, 224p and 196n fins).} -400 -380 0 0 0.25 0.25 {}
C {ipin.sym} -400 -280 0 0 {name=pin0 lab=a}
C {ipin.sym} -400 -240 0 0 {name=pin1 lab=b}
C {opin.sym} -400 -200 0 0 {name=pin2 lab=y}
C {iopin.sym} -400 -160 0 0 {name=pin3 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=pin4 lab=vss}
C {pfet.sym} -100 -260 0 0 {name=p1 model=pmos_slvt nfin='12*logic'}
C {lab_pin.sym} -120 -260 0 0 {name=l1 lab=a}
C {lab_pin.sym} -80 -290 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -80 -260 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -80 -230 0 1 {name=l4 lab=nand}
T {NAND rise, sized so the falling edge keeps up with the rising} -75 -220 0 0 0.15 0.15 {}
C {nfet.sym} -100 -100 0 0 {name=n1 model=nmos_slvt nfin='16*stack'}
C {lab_pin.sym} -120 -100 0 0 {name=l5 lab=a}
C {lab_pin.sym} -80 -130 0 1 {name=l6 lab=nand}
C {lab_pin.sym} -80 -100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -80 -70 0 1 {name=l8 lab=mid}
T {top of the stack, the window input. In the window gate the strong stack and weak pull-ups make the opening edge lead the closing one, so adjacent switch gates cross above v_on at every corner} -75 -60 0 0 0.15 0.15 {}
C {nfet.sym} -100 60 0 0 {name=n2 model=nmos_slvt nfin='16*stack'}
C {lab_pin.sym} -120 60 0 0 {name=l9 lab=b}
C {lab_pin.sym} -80 30 0 1 {name=l10 lab=mid}
C {lab_pin.sym} -80 60 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -80 90 0 1 {name=l12 lab=vss}
T {bottom of the stack, equal to n1} -75 100 0 0 0.15 0.15 {}
C {pfet.sym} 200 -260 0 0 {name=p2 model=pmos_slvt nfin='12*logic'}
C {lab_pin.sym} 180 -260 0 0 {name=l13 lab=b}
C {lab_pin.sym} 220 -290 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 220 -260 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 220 -230 0 1 {name=l16 lab=nand}
T {NAND rise, closes the first window on b} 225 -220 0 0 0.15 0.15 {}
C {pfet.sym} 500 -260 0 0 {name=p3 model=pmos_slvt nfin='16*drive'}
C {lab_pin.sym} 480 -260 0 0 {name=l17 lab=nand}
C {lab_pin.sym} 520 -290 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 520 -260 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 520 -230 0 1 {name=l20 lab=y}
T {output rise, 16 fins a unit of switch gate (20 switch fins)} 525 -220 0 0 0.15 0.15 {}
C {nfet.sym} 500 -100 0 0 {name=n3 model=nmos_slvt nfin='14*drive'}
C {lab_pin.sym} 480 -100 0 0 {name=l21 lab=nand}
C {lab_pin.sym} 520 -130 0 1 {name=l22 lab=y}
C {lab_pin.sym} 520 -100 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 520 -70 0 1 {name=l24 lab=vss}
T {output fall, matched to the rise} 525 -60 0 0 0.15 0.15 {}
