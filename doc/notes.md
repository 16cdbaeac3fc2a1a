# Design notes

Each entry is a failure met while designing the lane, with its cause and the fix. Figures come from scratch decks of the block at the corner named, on the schematic.

## 1. DAC switches too small for the slow corner
At ss a 4-fin switch a unit could not pass 258 uA at any bias up to 0.5 V, because a hot slvt fin carries only about 20 uA at 0.5 V of gate drive. The switches were raised to 20 fins a unit.

## 2. DAC tail out of saturation at ss
A 25-fin tail a unit had a saturation voltage of 0.20 V at ss against a drain at 0.16 V, so the current fell 7.6 % at a 0.33 V output. The tail was raised to 40 fins a unit (0.155 V saturation voltage, 4.5 % compression with the 20-fin switches).

## 3. DAC bias ratio in whole fins
100 uA cannot be mirrored to 258 uA a unit with whole fins at 40 fins a unit. The bias uses a 16-fin replica tail under an 8-fin replica switch, whose lower drain voltage absorbs the difference in density (8.04 mA full scale at tt).

## 4. Current gap at each window handover
With full-swing gates that cross at mid-supply, no switch conducts for a moment at each handover and the tail node collapses to about 0.06 V. The near-end glitch is about -55 mV at code 31 at every corner (-23 mV at code 21). Not fixed: opening the next window about 10 ps early cut it to -10 mV in a test run, so the pulse generator's overlap is the lever. It is listed for the next pass on the pulse generator.

## 5. TSPC glitch on a held qb
A held qb of 1 dipped 276 mV at every clock edge at ss, because the clocked nmos of the third stage sat next to qb and conducted before y fell. The clocked nmos was moved to the bottom of the stack, the second stage raised to 12 fins and the keeper pmos set to 2 fins. The dip is now 78 mV.

## 6. pulse_and fall slower than rise
At ss the fall was 2.7 ps slower than the rise, which widened the window by 4 ps, because the NAND pull-up (10 fins) was weak. The NAND pmos was raised to 12 fins and the inverter set to 16/14 (window error +0.9 ps at ss into 4 fF).

## 7. Corrector rising edge followed the code
With a plain inverter and switched capacitors behind a NOR, the fixed rise path was faster than the ramp's fall, so the rising edge moved with the code and the falling edge saturated. rise_n is now held until ramp_n has fallen, and the fixed delay was lengthened.

## 8. Corrector range shrank at ff with ideal capacitors
With ideal capacitors scaled by cspread the ss step was 2.2 times the ff step, which gave average steps of 1.13 ps at ss. Kit pfet capacitors, whose capacitance grows at ff, brought the ratio to about 1.35.

## 9. Corrector code not monotonic at ss
The bit-0 step was 1.9 ps and the 7 to 8 step -2.1 ps, because an 8-fin switch alone loads the ramp by about 1.2 ps. Bits 0 to 2 got dummy switches that are on while the bit is off, and the capacitors of bits 3 to 6 were trimmed in simulation.

## 10. Corrector range lopsided at ff
A 56 % input had 7 codes of headroom and a 42 % input 24. The capacitors were scaled down by about 10 % to a range of 16.5 %.

## 11. Whole-lane operating point did not converge
In the whole lane, gmin stepping, source stepping and the transient operating point all failed, with singular-matrix warnings on the internal nodes of the corrector's MOS capacitors (kit pfets with source and drain on one net, and all four terminals on vdd where a load was parked). With ideal capacitors in their place the same lane converged by source stepping. The corrector's loads are now inverters whose outputs are driven (dump<k>), loaded through their gates, so no kit device has its source and drain on one net, and the fixed-delay capacitor became an inverter likewise. Load nodes are parked at vdd while their bit is off, so none floats. With them the lane runs of the full sign-off run (commit 78a6a5e) reach their transient at tt, ss and ff. The operating point is still close to the edge at ss: in a scratch deck that solves it twice, the first solve at ss failed (source stepping and the transient operating point) and the second converged, and gmin stepping fails at every corner before source stepping succeeds.

## 12. Second retime undefined at the operating point
With the clocks static, the complementary retime's outputs are held only by their keepers, so the operating point could leave both lane-0 outputs low and the DAC tail off at t = 0. The lane bench sets lane 0's retimed data with .nodeset, so the DAC current flows in the operating point as planned.

## 13. Channel fit
A first set of package losses gave 8.05 dB at 4 GHz, and the lossy ladder's twinax values were scaled by 0.993 to give 8.00 dB. A study with independent sqrt(f) series and f-shaped shunt branches in short cells reflected at -16 dB near 0.5 GHz, so each series R-L branch has a matching shunt R-C branch that keeps the cell at 50 ohm. The shunt loss therefore follows the series curve (sqrt(f) bending towards f) and not f alone.

## 14. Lane measurement window past the last time point
The first lane run at tt stopped in the energy measurement with "window 8e-09 to 2.8e-08 s is outside the run", because the nominal stop time, computed as 224 × 125 ps, lies a rounding error above the last time point of the run. The window now ends at the last time point of the run.

## 15. Larger time steps abort on ASAP7
With the largest time step at 2 to 5 ps, the retimer runs with the corrector aborted with "Timestep too small" at a kit inverter (psel 1 stopped at about 150 ps). Every transistor run keeps a largest step of 1 ps, which puts the 28 ns lane run near 28 CPU minutes at tt.

## 16. Corrector codes went backwards at the carries
After the loads became inverters, the 8-fin pull-down of each load inverter made bit 0 too heavy, and the 8-fin switches slowed bits 3 and up, so some carries stepped backwards. The ramp pull-up was raised to 12 fins, the switches of bits 3 to 6 to 16, 32, 48 and 96 fins, and the loads retrimmed.

## 17. Corrector bit weights measured alone did not add up
A bit weighed on its own from code 0 underestimates the upper bits, because the ramp slows as the total load grows. Each bit was trimmed on its own carry step, lowest bit first.

## 18. Corrector step of 1.25 ps at ss
From code 36 up, the steps at codes 4 modulo 8 reached 1.25 ps at ss, above the 1.2 ps that design review DR-3 allows, because bit 2 weighs more when the total load is large. The bit-2 load went from 63 to 59 fins, and the worst step at ss is now 1.13 ps over all 127 steps (scratch deck, schematic).

## 19. Lane bench caught the wrong exception name
bench/lane.py caught dcc_code.DccError, but the module raises DccCodeError, so a corrector failure would have ended in an AttributeError. The name was corrected before the first lane run.

## Handover overlap in the pulse generator
In the handover bench (one weight-8 slice at code 31, the other 23 units switching on copies of its gates, pads and channel, phases trimmed to half a cycle), adjacent switch gates crossed near 0.44 V with 6.3 ps rises (20 to 80 %) at tt, and the tail fell to 0.16 V at tt and 0.11 V at ss. A switch conducts only once its gate is a threshold above the tail, at 0.45 to 0.55 V over the corners, so a crossing at mid-supply leaves no switch on. Because that threshold lies above mid-supply, an overlap at the threshold is also an overlap at vdd/2, and each window at vdd/2 grows by the overlap rather than staying at 125 ps. pulse_and is now a skewed gate. Its output has a 48-fin pull-up and a 16-fin pull-down, the nmos stack 24 fins, input a a 40-fin pull-up and input b an 8-fin one. slice.spice feeds the closing phase to input a of each window AND, as the window already was on a of each gate AND, so every window ends through the 40-fin pull-up and b never ends one. Adjacent gates now overlap by 3.4 to 4.8 ps at vdd/2, the rise is 2.7 ps at tt and the tail stays above 0.25 V at tt and 0.17 V at ss. The largest near-end dip went from 31.6, 25.6 and 40.4 mV to 16.9, 11.0 and 23.7 mV at tt, ss and ff (handover bench, schematic, commit b1edaea), and the windows at vdd/2 from 127.5, 128.0 and 127.2 ps to 128.9, 129.8 and 128.4 ps. This closes the current gap of entry 4, whose 55 mV came from a DAC driven by kit inverters. The slice's load on each phase rose from 10.4 to 12.4 fF at tt.

## Switch-gate charge at the handover
The dip that is left is charge, not a current gap. The opening switch takes its gate charge through the tail and the pad before the closing switch gives its own back, so the pad sees a dip and then a bump. A scratch deck of the DAC with ideal ramps on its gates found no edge time and overlap that brought the code-31 dip (scaled from a weight-8 cell) below about 17 mV at tt and 24 mV at ff. With the edges aligned the tail starves, and with the gates apart the uncancelled charge of one weight-8 switch moves the pad by about 8 mV. The same deck with the gates' low level raised to 0.25 V gave 9.6, 6.5 and 16.9 mV at tt, ss and ff. Not fixed. The 10 mV of design review DR-15 is out of reach of the pulse generator alone, and reaching it needs less gate charge at the switches or a charge that cancels it.

## Handover bench started with the data at 0
With a nodeset on the flip-flop outputs only, the operating point left the flip-flops' internal nodes at the state of a 0, so the 1 reached the DAC only at about 740 ps and its 400 mV step rang through the first handovers measured. The dip then read 30.2 mV at tt in place of 16.9 mV. The bench now holds every flip-flop's outputs and internal nodes at the state of a held 1 through the operating point, measures from 0.5 ns, and fails when the settled level moves by more than 1 mV between the two halves of the window (handover bench, schematic).

## Retimer row loaded the flip-flop through input a
The retimer bench loads each flip-flop of its setup and hold row with a pulse_and. It used input a, which now carries 64 fins against 32 on b, while the retimed data drives b in the slice. The row now loads b. The retimer bench at tt gives no lane off the alignment table, 102.6 ps of setup slack and 5.9 ps of hold slack (schematic, commit 8905d85).
