* ----------------------------------------------------------------------------
* dac_gates.spice  Switch-gate drive of the DAC at a static code
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- one slice
* Lane 0's gate pulse_and pair as slice wires it, scaled with the cell's
* weight. A kit inverter holds the retimed complement, and a second one
* driven from it the true bit. The nodesets start every gate net at its rail,
* because without them the operating point falls back to gmin stepping, some
* 300 Newton iterations instead of under 20.
.subckt slice_gates win sp sn vbench vdd bit=0 weight=1
Vbit   in 0 {bit*vdd}
Xcomp  0 vbench in dc INVx2_ASAP7_75t_R
Xtrue  0 vbench dc dt INVx2_ASAP7_75t_R
Xgatet win dt  sn   vdd 0 pulse_and logic={weight} stack={weight} drive={weight}
Xgatec win dc  sp   vdd 0 pulse_and logic={weight} stack={weight} drive={weight}
.nodeset v(dc)={vdd*(1-bit)} v(dt)={vdd*bit} v(sn)={vdd*bit} v(sp)={vdd*(1-bit)}

Cwire_dc   dc   0 'cwire*cspread'
Cwire_dt   dt   0 'cwire*cspread'
Cwire_sn   sn   0 'cwire*cspread'
Cwire_sp   sp   0 'cwire*cspread'
.ends slice_gates

* ---------------------------------------------------------------- six slices
* ck0 and ck3 are held high, which opens lane 0's window gate, as tx_lane
* holds it, and keeps lanes 1 to 3 closed. Slices 0 to 2 carry the binary bits of the code and slices 3
* to 5 its thermometer bits, by the logic's rule. A bit of 1 raises sn.
.subckt dac_gates sp0 sn0 sp1 sn1 sp2 sn2 sp3 sn3 sp4 sn4 sp5 sn5 vbench vdd code=0
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={code > 7 ? 1 : 0}
.param bit4={code > 15 ? 1 : 0}
.param bit5={code > 23 ? 1 : 0}

Xck0    0 vbench 0 ck0 INVx4_ASAP7_75t_R
Xck3    0 vbench 0 ck3 INVx4_ASAP7_75t_R
Xwin    ck0 ck3 win vdd 0 pulse_and logic=3.5 stack=4.375 drive=14
Xslice0 win sp0 sn0 vbench vdd slice_gates bit={bit0} weight=1
Xslice1 win sp1 sn1 vbench vdd slice_gates bit={bit1} weight=2
Xslice2 win sp2 sn2 vbench vdd slice_gates bit={bit2} weight=4
Xslice3 win sp3 sn3 vbench vdd slice_gates bit={bit3} weight=8
Xslice4 win sp4 sn4 vbench vdd slice_gates bit={bit4} weight=8
Xslice5 win sp5 sn5 vbench vdd slice_gates bit={bit5} weight=8
.nodeset v(ck0)={vdd} v(ck3)={vdd} v(win)={vdd}

Cwire_ck0 ck0 0 'cwire*cspread'
Cwire_ck3 ck3 0 'cwire*cspread'
Cwire_win win 0 'cwire*cspread'
.ends dac_gates
