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

## 20. Model start-up raced the bench at time zero
In the model self-test (tests/test_model.py, Icarus, real-number model, no corner) the case with ripple and uneven windows differed from its Python reference by 82 µV at the far end. The model planned its first windows at time zero either before or after the bench set the corrector codes, depending on the order of the time-zero processes. The model now starts at corrector code 0 and code 16 whatever the bench drives at time zero, and the live codes apply from slot 2, after which the case agrees within 2 µV.

## 21. Model far-end sum too slow for bring-up
Summing the far end at every window edge took 2.5 s of the 3.9 s that a 1 µs model run with random data took in Icarus. v_far is now summed only at the lines of the wave file and when a bench calls far_end(), which leaves about 1.5 s a microsecond.

## 22. Far-end step still settling at the end of its record
The channel model keeps its delay (2.08 ns in the T line and about 26 ps in each package trace), so the far-end step reaches half its final value 2.21 ns after the DAC's switching instant. Its skin-effect tail then settles slowly. In the model_blocks bench (schematic) the step is 0.918 of the near-end step 4 ns after the switching instant at ss and 0.949 at 6.4 ns at tt, ss and ff, against a DC ratio of 0.997. The record was lengthened to 6.4 ns. Not fixed: settling to within 1 % of the DC ratio would need a record of about 100 ns, so the model's far-end levels after long runs of one symbol sit about 5 % low.

## 23. Window edges move apart with the die supply
In the model_blocks bench (schematic, corrector at its 50 % code), 35 mV more die supply moves the falling switch-gate edges 5.6 ps earlier at ss but the rising edges 0.8 ps later, so each window narrows by 6.4 ps. At tt and ff the falling edges move 3.7 and 2.4 ps and the rising edges 0.6 ps later. The model has one edge shift per volt, taken as the mean of the two (-0.069 ps/mV at ss), so it moves the symbol boundaries but does not narrow the windows. Not fixed.

## 24. Slow operating point of the parallel corrector deck
In a corrector deck of two clock paths at ss the first Newton solve failed and dynamic gmin stepping then took about 1000 iterations, 9.5 of the deck's 24 CPU s. With gmin stepping skipped (noopiter, gminsteps=0) source stepping solved it in 1.0 CPU s. Every deck of the model_blocks bench uses these options.

## 25. Leakage in the clock-load charge
While a phase is low at ss, about 11 uA of gate leakage flows through the clock pins of six slices. Integrated over the 150 ps after the falling edge, it added about 2.5 fF to a load of 54 fF in the model_blocks bench (schematic). The edge charge now takes off the leakage read before and after each edge.

## 26. Corrector table from every fourth code
One parallel path of the corrector with its loads costs about 1.7 CPU s at ss for the 0.48 ns run, so all 128 codes would take about 220 CPU s. The model_blocks bench measures every fourth code and code 127, each against its own phase at code 0, and interpolates linearly between them. A scratch run of codes 64 to 83 at tt (schematic) put the interpolation error within 0.10 ps and the single steps between 0.63 and 0.91 ps, where the mean steps over groups of four were 0.78 to 0.80 ps, so the bench's largest step reads about 15 % under the largest single step.

## 27. Register writes lost after the reset release
The first bring-up cases of the logic bench wrote settle and timeout on the first two clk edges after rst_n rose, while the reset synchroniser still held the logic in reset. Both writes were lost, and the comparator stand-in saw cmp_clk 64 clk after a code change where settle 3 asks for 12. The logic accepts writes from the third rising edge after rst_n rises, which the logic's description now states, and the testbench driver waits four clk after the release before it writes. Logic bench, RTL in Icarus, no corner.

## 28. Logic paths too long for 2 GHz at the slow corner
The first RTL computed a table entry in one clk (an 8 × 6 multiply for each tap and a three-input 16-bit sum), looked the table up with one 64-way selection, and compared 16-bit counters on the bring-up state path. A scratch timing estimate (Yosys and ABC on the slow RVT libraries, OpenROAD global placement and repair_design, ideal clock, no derate) put the worst register-to-register path at 1.09 ns against the 500 ps period. The entry arithmetic is now six carry-save pipeline stages, the look-up selects a one-hot row and then the successor a clk later, the counters and their end tests are prepared between word-clock ticks, and the write strobes, tick and loop strobes leave from registers. A later scratch estimate of the final RTL, with the flow's adder map and ABC script and with repair_timing added, gives +25 ps of setup slack. Neither is the project's flow, which has not been run on the logic.

## 29. Time-out of one word clock never fired
With the time-out written as an equality between the next count and the limit, a limit of 1 set with a restart was never met: the test is cleared for the first tick after a restart, and the count then passed the limit. The test is now "at or past the limit", compared byte by byte, and a limit of 1 ends in fail after 2 word clocks. The logic bench case timeout_one_word_clock covers it. RTL in Icarus, no corner.

## 30. StrongARM decisions biased by the latch state
With the StrongARM outputs driving a NAND latch directly, a comparator of the first cut decided high at both +10 mV and -10 mV at tt, ss and ff (scratch deck with ideal inputs, schematic). The NAND gates load outp and outn unequally according to the stored state, and the input pair discharges its drains in about 25 ps, so the latch's load decided. Each output now drives a 2-fin inverter whose load does not depend on the stored state, and the inverters set a NOR latch. The same deck then decided right at ±10 mV and ±1 mV at all three corners.

## 31. Duty sense error from the complement inverter
An 8/8-fin complement inverter behind 10 kohm read 3.9, 4.8 and 3.1 mV at 50 % duty at tt, ss and ff (scratch deck, schematic), about 1.4 ps of high time, because its pull-up is weaker than its pull-down under the resistive load. The first resistor went to 20 kohm, which halves the load current, and the inverter was scanned with the six slices on the phase, modelled as 1104 gate fins. At 16/14 fins the error was 5.0, 4.0 and 4.5 mV, and at 20/14 it is 1.4, -0.6 and 1.3 mV. The error follows the slice load, because the clk_buf output edges slow with it: at 20/14 it is -1.4 mV with half the fins and 7.6 mV with twice as many at tt. The comparator bench prints it as sense_error_mv (1.5, -0.5 and 1.3 mV at tt, ss and ff).

## 32. Comparator bench too slow at 1 ps steps
A polarity run of 19.5 ns took 45 CPU s at a largest step of 1 ps at tt, which put the comparator bench near 2 CPU minutes a corner. Largest steps of 5 to 20 ps aborted with "Timestep too small" in a kit inverter at scattered times, with trapezoidal and Gear integration alike, even where no source moved. The polarity runs now use 4 ps, the trip runs 2 ps and the sense step run 20 ps with Gear integration, and a run that aborts on the time step is repeated with half the step, down to 1 ps. The sense error, which is sensitive to the step, comes from its own 3.2 ns run at 1 ps. The bench takes 51, 53 and 56 CPU s at tt, ss and ff on the schematic, and at ff the step run needs one repeat at 10 ps.

## 33. Chopper swap and cmp_clk kick the sense outputs
In the comparator bench at tt, each swap of the chopper moves the sense difference by about 8 % of itself (7 mV at -89 mV), because the comparator's input capacitance, about 1 fF, shares its charge with the 12.5 fF second-pole capacitor. Each cmp_clk edge moves both sense outputs by about 10 mV in common and by about 3 mV in difference at a 45 % phase. Both decay with the 5 ns pole, so they are gone long before the next decision after the 16 word clocks of settle. Nothing was changed. An early ripple figure that took the chopper swap in its window read 7.7 mV, so the ripple now comes from a run with the comparator idle and a fit of the first three harmonics over a cubic trend (0.41, 0.24 and 0.72 mV peak to peak at tt, ss and ff).

## 34. Off chopper gates leak at the rails
In the sense step run at tt the sense difference settles at 0.691 V instead of 0.700 V, because the off transmission gates of the chopper see the whole supply across them once the sense outputs reach the rails, and a 2-fin slvt device with no gate drive leaks about 10 nA into the 400 kohm second pole. Near vdd/2, where the comparator works, the off gates have 0.3 V of reverse gate drive and the leakage is below 20 pA at ss. Nothing was changed, and the time constant is read from the normalised step.

## 35. Comparator latch undefined at the operating point
In a 3 ns copy of the lane deck at ss (schematic), the operating point left cmp0 at 0.51 V, with the NOR latch of that comparator at its balanced point, because nothing sets the latch while cmp_clk is low. It settled to 0 within the 3 ns. The logic fires cmp_clk before it reads cmp, so nothing was changed, and cmp is stated as undefined until the first cmp_clk. The same deck at tt started with cmp0 at 0.70 V. At both corners the operating point took the same path as before the comparators were added (gmin stepping failed, source stepping converged), and 1 ns of the lane at tt cost 268 CPU s against 250 CPU s without them.

## 36. Unknown test on a symbol file word misread in Icarus
With the planted chop polarity fault applied, the far-end symbol case at psel 0 of the logic bench (RTL and real-number model in Icarus, no corner) stopped with "symbols 4365 to 4872 are not all in the symbol file", although the file held 16384 symbols. Icarus 13 can return 1 for $isunknown of an array word whose index is an expression (first + count - 1): a small test module gives 1 for a known word read that way and 0 for the same word read through a plain variable. The testbench now puts the index in a variable first, and the faulted run reports 261 failures in that case instead of stopping.

## 37. Handover overlap in the pulse generator
In the handover bench (one weight-8 slice at code 31, the other 23 units switching on copies of its gates, pads and channel, phases trimmed to half a cycle), adjacent switch gates crossed near 0.44 V with 6.3 ps rises (20 to 80 %) at tt, and the tail fell to 0.16 V at tt and 0.11 V at ss. A switch conducts only once its gate is a threshold above the tail, at 0.45 to 0.55 V over the corners, so a crossing at mid-supply leaves no switch on. Because that threshold lies above mid-supply, an overlap at the threshold is also an overlap at vdd/2, and each window at vdd/2 grows by the overlap rather than staying at 125 ps. pulse_and is now a skewed gate. Its output has a 48-fin pull-up and a 16-fin pull-down, the nmos stack 24 fins, input a a 40-fin pull-up and input b an 8-fin one. slice.spice feeds the closing phase to input a of each window AND, as the window already was on a of each gate AND, so every window ends through the 40-fin pull-up and b never ends one. Adjacent gates now overlap by 3.4 to 4.8 ps at vdd/2, the rise is 2.7 ps at tt and the tail stays above 0.25 V at tt and 0.17 V at ss. The largest near-end dip went from 31.6, 25.6 and 40.4 mV to 16.9, 11.0 and 23.7 mV at tt, ss and ff (handover bench, schematic, commit b1edaea), and the windows at vdd/2 from 127.5, 128.0 and 127.2 ps to 128.9, 129.8 and 128.4 ps. This closes the current gap of entry 4, whose 55 mV came from a DAC driven by kit inverters. The slice's load on each phase rose from 10.4 to 12.4 fF at tt.

## 38. Switch-gate charge at the handover
The dip that is left is charge, not a current gap. The opening switch takes its gate charge through the tail and the pad before the closing switch gives its own back, so the pad sees a dip and then a bump. A scratch deck of the DAC with ideal ramps on its gates found no edge time and overlap that brought the code-31 dip (scaled from a weight-8 cell) below about 17 mV at tt and 24 mV at ff. With the edges aligned the tail starves, and with the gates apart the uncancelled charge of one weight-8 switch moves the pad by about 8 mV. The same deck with the gates' low level raised to 0.25 V gave 9.6, 6.5 and 16.9 mV at tt, ss and ff. Not fixed. The 10 mV of design review DR-15 is out of reach of the pulse generator alone, and reaching it needs less gate charge at the switches or a charge that cancels it.

## 39. Handover bench started with the data at 0
With a nodeset on the flip-flop outputs only, the operating point left the flip-flops' internal nodes at the state of a 0, so the 1 reached the DAC only at about 740 ps and its 400 mV step rang through the first handovers measured. The dip then read 30.2 mV at tt in place of 16.9 mV. The bench now holds every flip-flop's outputs and internal nodes at the state of a held 1 through the operating point, measures from 0.5 ns, and fails when the settled level moves by more than 1 mV between the two halves of the window (handover bench, schematic).

## 40. Retimer row loaded the flip-flop through input a
The retimer bench loads each flip-flop of its setup and hold row with a pulse_and. It used input a, which now carries 64 fins against 32 on b, while the retimed data drives b in the slice. The row now loads b. The retimer bench at tt gives no lane off the alignment table, 102.6 ps of setup slack and 5.9 ps of hold slack (schematic, commit 8905d85).

## 41. Model stopped at time zero on the measured corrector
The model checked every window against 0.5 to 1.5 UI, but corrector code 0 gives 36.8, 35.4 and 37.4 % duty at tt, ss and ff in the model bench's block runs (schematic), which makes windows of 0.47, 0.42 and 0.50 UI. The model starts at code 0, and the logic holds code 0 from reset to its first search step, so bring-up on the measured parameters stopped at time zero at all three corners ("window of lane 3 is 52.15 ps (0.417 UI)" at ss), and the planted corrector fault would have been a crash. The loops of the logic now leave reset at code 64, the first trial of their search, and the model starts at that code, so the bound of 0.5 UI stays. Bring-up on the model then ends done in 273 word clocks at every corner.

## 42. Model bench eye runs over the CPU budget
The first model bench run at ss read each tap set's eye from 48 cycles of the logic, 25 s of Icarus a run with the 6.4 ns step response (about 1 ms a wave line, five times the 3 ns figure), and the bench took 316 CPU s with other runs on the machine. An eye run now reads 33 cycles, 131 symbols and more than one PRBS7 period, in 16 s. The smallest eye at ss for taps −1, 105, −22 reads 43.60 mV with either length. The bench takes 263, 242 and 273 CPU s at tt, ss and ff with the three corners run side by side (schematic).

## 43. Cross capacitors against the switch-gate charge
The dip left by the overlap comes from the opening switch's gate edge, which reaches the near pad through its gate-drain capacitance and through the tail before the closing switch gives its charge back. Each switch gate of the DAC cell now also drives a capacitor of 0.55 fF a unit, scaled by cspread, to the other output, so a gate edge moves both outputs alike and leaves the differential output still. No kit device has its source and drain on one net. The capacitors are ideal, as finger capacitors, because the PDK has no capacitor. The value was trimmed at ff in the handover bench (schematic): 0.4, 0.5, 0.6, 0.7 and 0.8 fF gave dips of 11.2, 9.3, 8.5, 7.3 and 6.4 mV and bumps of 4.0, 7.6, 10.5, 12.8 and 14.4 mV, so a larger value only turns the dip into a bump, and 0.55 fF puts the two level at ff. The largest dip went from 16.9, 11.0 and 23.7 mV to 5.55, 5.11 and 8.99 mV at tt, ss and ff (handover bench, schematic, commit c81440f), and the bump from 10.7, 5.3 and 12.9 mV to 7.9, 6.8 and 9.1 mV. The capacitors load each weight-8 gate by about 4.4 fF, so the gate rise went from 2.7 to 4.0 ps and the fall from 3.6 to 6.6 ps at tt, and the windows at vdd/2 from 128.9, 129.8 and 128.4 ps to 130.0, 131.3 and 129.1 ps. The near-end pole of the model_blocks step run went from 7.50 to 7.96 ps at tt and from 8.32 to 9.23 ps at ss. The DAC levels at ss are unchanged (209.8 mV at code 31, steps of 13.2 to 13.7 mV, monotonic), as capacitors cannot move them.

## 44. Fewer switch fins against the gate charge
Fewer gate fins carry less charge. In a scratch deck of the DAC with the handover bench's gate waveforms copied into ideal sources, 14 and 12 fins a unit brought the dip at tt from 17.4 to 12.2 and 9.9 mV, and 12 fins gave 5.1 mV at ss. At ss the code-31 level fell from 210.3 to 189.2 mV with 12 fins, 10 % of full scale, because the narrower switches need more gate drive and the tail fell from 0.17 to 0.12 V, below its saturation voltage of 0.155 V. Not taken, as the cross capacitors meet the row at 20 fins.

## 45. Raised low level of the switch gates
With the gates' low level at 0.25 V, the same scratch deck gave 9.2 mV at tt and 4.6 mV at ss, and 16.9 mV at ff in the earlier deck with ideal ramps. At ss the code-31 level fell from 210.3 to 206.2 mV, most likely because the off switches, with no reverse gate drive left, leak into the other output at 105 C. Not taken, as it would need a second kind of pulse_and and leaves ff above 10 mV.

## 46. Tail capacitor against the gate charge
A capacitor on the tail node was tried as a reservoir for the opening switch's charge. In the scratch deck at ff, with 0.45 fF cross capacitors, 2, 5 and 10 fF a unit raised the dip from 10.3 to 14.6, 18.1 and 20.4 mV, because a slow tail lets the sum of the two switch currents reach the pad unchanged. Not taken.

## 47. Cross capacitors left out of the lane
With the cross capacitors in dac_cell, the lane on the logic's codes at tt (commit 6d67e68, schematic) met every row, but its windows at the switch gates ran from 128.4 to 131.7 ps, a UI-width spread of 6.7 ps against the row's 8 ps. The capacitors slow the switch-gate edges (rise 2.7 to 4.0 ps and fall 3.6 to 6.6 ps at tt in the handover bench) and widen each window at vdd/2 by 1.1 to 1.5 ps, and more at ss, where the spread was expected near the limit. They were taken out of dac_cell until the pulse generator's width at vdd/2 is brought back towards 125 ps, and the handover_dip row stays pending at 16.9, 11.0 and 23.7 mV.

## 48. Lane run cost on a slower machine
On a 2.0 GHz machine each lane run passed the bench's 60-minute time-out. The lane run at a largest step of 1 ps with the default sparse solver (the first lane's deck, commit 55bb189) was run at tt, ss and ff side by side on this machine while other runs loaded it, and took 3585, 3366 and 3490 CPU s, with 0 errors in 318 bits and smallest eye heights of 42.87, 44.27 and 36.96 mV and widths of 0.557, 0.557 and 0.535 UI (schematic).
The plain lane deck with the KLU solver and a largest step of 2 ps took 1787, 1685 and 1789 CPU s side by side on the same machine, half the cost, with 0 errors in 318 bits at every corner. Its eye heights were 38.41, 39.40 and 36.31 mV and its widths 0.521, 0.520 and 0.520 UI, so the height moved by up to 4.9 mV and the width by up to 0.037 UI against the 1 ps run, well outside the 1 mV and 0.01 UI that a cheaper run must hold. Not fixed: the lane keeps these settings, because the 1 ps run does not fit the CI budget with the model steps that the lane now repeats, and its figures are not yet shown to track the 1 ps run. Where the time step, the integration method or the tolerances move the far-end eye is the next thing to find.

## 49. Lane operating point failed at ss
The first fresh-clone CI run of the trained lane (commit e1241e2, schematic) stopped at ss before its transient: source stepping, which the deck uses in place of gmin stepping, met singular matrices at internal nodes of the pulse generators, the retimers and a kit driver, and the operating point failed. tt and ff reached their transient. With rshunt=1e12, 1 Tohm from every node to ground, source stepping completed at ss in a copy of that run's deck. The lane deck now sets it.

## 50. Retimer setup row too narrow at ss
In the fresh-clone CI run of commit 35ddbdc the retimer bench stopped at ss with "the smallest offset of the row still captures". Its setup copies, which the bench reads back at the flip-flop's pins, ran from 5.4 to 63.5 ps of lead, and the flip-flop still captured rising data at 5.4 ps with its nominal clock-to-q, after the heavier input b of the new pulse_and became the flip-flop's load. tt and ff passed. The nominal setup leads now run from −50 to 50 ps and the hold lags from −60 to 30 ps.

## 51. Overlapping windows pushed the UI-width spread past 8 ps at ss
With the skewed pulse_and of entry 37 and without the cross capacitors, the fresh-clone CI run of commit 35ddbdc gave windows at the switch gates of 129.3 to 133.5 ps at ss, a UI-width spread of 8.47 ps against the row's 8 ps (lane on the logic's codes, schematic). The overlap that keeps the tail on also widens each window at vdd/2, because the switch threshold lies above mid-supply. The lane was returned to the first pulse generator, whose windows gave 1.4 to 2.3 ps of spread, and the handover row stays pending until the width at vdd/2 is held with the overlap. The same run stopped the tt and ff lanes at the UI-width measurement, because slice 0's lane 2 carried the same bit through the whole run with the taps chosen there, so one gate of that switch pair never opened. A pair now counts when either of its gates pulses, and fails only when neither does.

## 52. KLU lost the lane's operating point at ss
With the first pulse generator back in the lane (commit 808b660), the lane's operating point at ss failed again with KLU, source stepping and the 1 Tohm shunt, while tt and ff reached their transient. In copies of that deck at ss, source stepping with the 1 Tohm shunt and the default sparse solver completed, and KLU failed with gmin stepping and with a 1 Gohm shunt. The lane deck now uses the default solver, which gives back the factor of 2 that KLU had saved (note 48), so the lane costs about as much as the 1 ps run with the largest step at 2 ps.

## 53. Handover dip and the UI width at vdd/2 cannot both hold
The handover row asks for a near-end dip of at most 10 mV with every window still 125 ps wide at vdd/2. In this DAC a switch conducts its share of the tail only once its gate is 0.45 to 0.55 V above ground (entry 37), above mid-supply, because the slvt switch needs about 0.3 V of gate drive over a tail that the current source holds at 0.17 to 0.25 V. Adjacent windows that are each 125 ps wide at vdd/2 cross at vdd/2, where neither switch conducts, so the tail starves. An overlap at the threshold is then an overlap at vdd/2, and it adds to every window width one for one, while the four windows still share one 500 ps period. The UI-width spread of the lane row, read at vdd/2 with the ideal 125 ps among the widths, grows by that overlap.
Five changes were tried and recorded: the skewed, overlapping pulse generator (entry 37: 16.9, 11.0 and 23.7 mV at tt, ss and ff), cross capacitors in the DAC (entry 43: 5.55, 5.11 and 8.99 mV, the only one that met the row), fewer switch fins (entry 44: 9.9 mV at tt, with the code-31 level 10 % low at ss), a raised low level on the switch gates (entry 45: 16.9 mV at ff), and a tail capacitor (entry 46: worse). Each one that lowered the dip widened the windows at vdd/2, and with the overlap alone the lane's spread reached 8.47 ps at ss (entry 51), past the locked 8 ps row. Moving the threshold below mid-supply would need a tail below 0.05 V at the crossing, under the current source's 0.155 V saturation voltage at ss, or wider switches, whose gate charge is the other half of the dip (entry 38). The lane keeps the first pulse generator, which meets the locked UI-width row at every corner, and the project row stays unmet at 31.6, 25.6 and 40.4 mV (handover bench, schematic, commit a0285c4).

## 54. De-emphasis short of the 6 dB budget
The dac bench (schematic, commit 28e1c5e) reads 5.585, 5.577 and 5.557 dB at tt, ss and ff for the worst of 20 seeds with the post tap at a quarter of full scale (taps 0, 96 and −32), which meets the 5 dB row but not the plan's 6 dB budget. Most of the shortfall is the rounding of the logic's FFE rule. On an ideal DAC the maps of span 27 that start at codes 1 and 3 give held codes 14 apart against a transition of 27 codes, 5.70 dB, while the other maps of span 27 give 6.35 dB and map 1, 11, 21, 31 gives 6.02 dB. The trim picked span 27 for 15, 13 and 19 of the 20 seeds, and mismatch takes off about another 0.1 to 0.15 dB. Not changed, as the row is met. A post tap of −34 (0.27 of full scale, main 94) gives 6.31 to 7.04 dB over every evenly spaced map of span 27 to 31 on an ideal DAC, so the budget's 6 dB needs that tap rather than a quarter of full scale.

## 55. A doubled DAC bias current passes every dac row
The first fault tried for the dac bench halved the replica tail of dac_bias (16 to 8 fins). In a patched copy at ff the full-scale swing rose from 347 to 435 mV to 614 to 679 mV over the seeds, but the trimmed RLM stayed at 0.965 and the de-emphasis at 5.475 dB, worst of 20 seeds (dac bench, schematic). Both figures are ratios, and the outer codes compress only a little: in seed 1 the step from code 30 to 31 was 8 % smaller than the step from code 15 to 16, against 1 % without the fault. No row of the dac bench judges the swing, so such a slip reaches only the lane's eye rows. The planted fault is a slice weight instead, which the trim cannot hide. A project row on the smallest full-scale swing over the seeds would catch a bias error within the dac bench's few CPU minutes.

## 56. Retimer bench over a third of the CI budget
The retimer bench took 1054, 1056 and 1055 CPU s at tt, ss and ff (commit d269f1c, schematic), about 53 of the 200 CPU minutes that the whole CI run may take. Its four psel runs of 4.69 ns at a largest step of 1 ps took about 12 of its 17 minutes, and each run spent about 22 CPU s on its operating point, where dynamic and true gmin stepping fail before source stepping finds it. Each setting was tried on a copy of the psel 1 deck at tt, read with the setup and hold times of that run (6.94 and 2.45 ps).

| Psel 1 deck at tt | CPU s | Time points | Setup slack (ps) | Hold slack (ps) |
|---|---|---|---|---|
| Sparse solver, 1 ps largest step (the bench's deck) | 151 | 5190 | 102.24 | 9.29 |
| KLU, 1 ps | 138 | 5190 | 102.24 | 9.29 |
| Sparse solver, 2 ps | 96 | 2819 | 101.93 | 9.45 |
| KLU, 2 ps | 90 | 2819 | 101.93 | 9.45 |
| KLU, 2 ps, reltol 2e-3 | 89 | 2819 | 101.93 | 9.45 |
| KLU, 3 ps | 74 | 2108 | 101.62 | 9.61 |
| KLU, 4 ps | aborted | | | |

At 4 ps the run stopped at 675 ps with a time step too small at a node of the kit inverter that drives ck0. The operating point alone, in a 5 ps run of the same deck, took 22 CPU s with the default steps and 3 CPU s with gminsteps=0, which goes straight to source stepping and gives the same node voltages. The 97-copy flip-flop row took 182 CPU s with KLU and gave the same limits. The slice-load deck took 42 CPU s with KLU at 2 ps, with loads within 0.003 fF of the 1 ps deck and a buffer delay of 10.70 ps against 10.57 ps.

The bench now runs every deck with KLU and without gmin stepping, the slice-load and psel decks at a largest step of 2 ps (repeated at 1 ps if the kit inverters abort), and the flip-flop row at 1 ps. A psel run sends four words, so that words 1 to 3 are compared and every lane's first retime output rises and falls in the slack window at every psel, which the bench now checks. The flip-flop row is a 10 ps row over the old range followed by a 1 ps row inside the brackets it finds, 21 and then 27 copies at tt and 18 at ss in place of 97. The corrector code comes from codes 0, 64 and 127 and then the three grid codes inside their bracket, which gives the interpolation the same two neighbours as the nine-code sweep.

| Retimer bench | tt before | tt now | ss before | ss now | ff before | ff now |
|---|---|---|---|---|---|---|
| Corrector code | 82 | 82 | 75 | 75 | 88 | 88 |
| Setup time (ps) | 6.9 | 6.3 | 8.3 | 7.8 | 6.2 | 5.4 |
| Hold time (ps) | 2.4 | 2.3 | 4.5 | 4.4 | 3.6 | 1.9 |
| Lanes off the alignment table | 0 | 0 | 0 | 0 | 0 | 0 |
| Setup slack (ps) | 101.2 | 101.9 | 95.2 | 95.6 | 104.5 | 105.4 |
| Hold slack (ps) | 8.2 | 8.6 | 8.7 | 8.9 | 5.5 | 7.4 |
| CPU s | 1054 | 402 | 1056 | 352 | 1055 | 464 |

The figures now come from commit 20d4508 on the schematic. CPU seconds on this machine move with the other runs on it: the psel 1 deck of the old bench took 151 CPU s at first and 166 CPU s while the ss run above went on, and the same new bench took 316 CPU s at ss and 338 CPU s at tt on a quieter machine (commit cff2838, identical figures). A second tt run of commit 20d4508, beside a run of the old bench, took 338 CPU s. The old bench, started beside it, stopped at the new 15-minute time-out in its third psel deck. The ff run repeated two of its decks with the default solver (see the last entry), which cost it about a minute.

At ff the hold time moved by 1.7 ps. The old 2 ps row failed falling data at 1.62 ps of lag (clock-to-q 9.94 ps against 9.66 ps allowed) and passed it next at 3.62 ps, so it read 3.6 ps. The new rows pass it at 1.92 ps, which lies inside the old row's bracket, and the hold slack rose by the same 1.7 ps. With the old setup and hold times, the new psel runs give 101.2 and 8.4 ps of setup and hold slack at tt, 95.1 and 8.9 ps at ss and 104.6 and 5.7 ps at ff, against 101.2 and 8.2, 95.2 and 8.7 and 104.5 and 5.5 ps, so the finer flip-flop rows moved the slacks and the shorter psel runs did not. The bench's time-out went from 45 to 15 minutes, which leaves room for a machine twice as slow.

## 57. First retimes left at mid-supply by the operating point
The first run of the shorter retimer bench at tt (schematic, before commit cff2838) stopped with "psel 0: true output of lane 1 does not both rise and fall". The operating point leaves the first retimes' outputs near 0.37 V, and at psel 0 and 3 the first rising edge of cksel in the run already sampled frame 1. Each output's first edge then followed its operating point, not frame 0: lane 1, whose frame 1 differs from frame 0, showed no edge, and lane 2, whose two frames match, showed one. The first data change now follows the first rising edge of phase psel in the run by half a cycle, so cksel samples frame 0 first. The psel 0 and 3 runs grew from 2.69 to 3.19 ns.

## 58. Second flip-flop row off the first row's grid
With the second flip-flop row on the old 2 ps grid, the retimer bench at tt gave a setup time of 8.0 ps against 6.9 ps and a hold time of 3.1 ps against 2.4 ps, and took 417 CPU s with gmin stepping still on (schematic, before commit cff2838). A group's clock edge moves by up to a picosecond with the data of its twelve copies, so the second row's copies met the pins about 1.1 ps later than the same nominal offsets in the 97-copy row, and the 2 ps grid fell on 6.0 ps (fail) and 8.0 ps (pass) where the old row had 5.2 ps and 6.9 ps. The second row now has a 1 ps grid, and the setup time at tt reads 6.3 ps between a failing copy at 5.25 ps and the passing one at 6.26 ps.

## 59. Operating point at ff with KLU and source stepping alone
The retimer bench at ff (commit cff2838, schematic) stopped in the slice-load deck, whose operating point failed with "Transient op failed, timestep too small" at the kit inverter of ck0. Source stepping alone failed there with KLU, and so did gmin stepping with KLU (commit a7ae75f), while the old deck's sparse solver finds that point by dynamic gmin stepping. The psel 2 deck at ff failed the same way. A deck whose operating point fails now runs again with ngspice's own solver and steps, as the old bench did, and the failed attempt and the slower solver cost the ff run about a minute. tt and ss need no repeat.

## 60. KLU operating point held from a default-solver run
In copies of the lane deck at tt and ss (schematic), KLU's operating point failed even with a nodeset of every node taken from a default-solver operating point: the first Newton solve met a singular matrix at an internal node of the complementary retime and source stepping then failed. The pseudo-transient operating point (.optran) failed at ss as well. Held by .ic on every node of the lane, its drivers and its sources, with the supply network, the pad nodes and the channel left free, the same values gave KLU an operating point at once (under 9 CPU s at ss), and the far-end voltage, die supply and supply current at t = 0 agreed with the default solver's to eight digits. The lane bench now runs its deck to t = 0 with the default solver (30 to 56 CPU s) and holds the result through the KLU transient. With the phases and data as B-sources, which source stepping does not scale, that run failed at ss.

## 61. Lane run cost, attempt at 2 ps with KLU
The 1 ps runs of the present deck (default solver, 28 ns, 8 ns skip, schematic), run side by side, took 3152.4, 2998.4 and 3191.2 CPU s at tt, ss and ff, with 0 errors in 318 bits, eye heights of 42.349, 43.369 and 38.898 mV and widths of 0.5628, 0.6026 and 0.5238 UI. With KLU on the held operating point, a largest step of 2 ps, reltol=2e-3, a stop of 25.6 ns and a skip of 4.5 ns, the lane at ss took 1421.5 CPU s (53.1 for the operating point), 0.474 of the 1 ps run, with 0 errors in 336 bits, 43.388 mV and 0.6017 UI. The figures held, but the cost missed the target of a third.

## 62. Breakpoint-free sources lost the data at ss
Each corner of a PWL source is a breakpoint, after which the transient restarts with a small first-order step. In a 4 ns lane run at tt (KLU, 2 ps, schematic), the same phase and data waveforms as pwl() B-sources, which set no breakpoints, took 2011 time points and 7844 iterations instead of 2422 and 9056, and 213 instead of 228 CPU s. The 25.2 ns runs with them (KLU on the held operating point, 2 ps, reltol=2e-3, 4 ns skip) held the eye at tt and ff, 42.211 mV and 0.5638 UI in 1348.9 CPU s (0.428 of the 1 ps run) and 38.738 mV and 0.5241 UI in 1402.6 CPU s (0.440), with 0 errors in 338 bits. At ss the run ended with 56 errors, because from 15.57 ns on every switch gate of the lane departed from the 1 ps run at once, starting with lane 3 of slices 0 to 2. The PWL run at 2 ps matched the 1 ps run there, so some capture in the lane at ss sits close enough to its limit that the placement of the time points on the source edges decides it. Not fixed: the lane keeps PWL sources, and that capture at ss is still to be found.

## 63. Lane steps above 2 ps
With B-sources and KLU, a largest step of 3 ps aborted with "Timestep too small" at 7.04 ns at tt, and with Gear integration at 2.67 ns. At 2.5 ps the 25.6 ns run at tt took 1035.4 CPU s (0.328 of the 1 ps run before the operating point's 50 CPU s) and gave 0 errors, 42.097 mV and 0.5640 UI, but at ss it lost the data from 15.57 ns as the 2 ps run with B-sources did. At ff, 2.5 ps aborted near 1.2 ns, and near 1.0 ns with reltol=5e-3, vntol=1e-5 and abstol=1e-9, each time after KLU singular-matrix warnings at internal drain nodes of the clock buffers and the pulse generators. pivrel=0.1 changed nothing. The lane keeps a largest step of 2 ps (schematic, copies of the lane deck).

## 64. Lane skip and run length at three corners
On the waveforms of the 1 ps runs, the eye over 167 symbols after a skip of 3 ns closed to 30.08 mV at tt and 28.87 mV at ff, and from 3.5 ns on it held at 42.349 mV at tt and 38.814 mV and 0.5227 UI at ff (38.898 mV and 0.5238 UI with the 8 ns skip). At ss every skip from 2.65 to 8 ns gave 43.369 mV. The die supply is not what sets the skip: at ss its mean stays within 2 mV of its settled value from the first nanosecond, and its peak-to-peak falls from 4.6 mV in the second nanosecond to about 1 mV after 8 ns, because the lane draws 8.5 mA at the operating point and 10.8 mA on average. The lane now skips 4 ns and stops at 25.2 ns, which compares 168 symbols, a PRBS7 period and 41 more for the settling check, and the bench fails with fewer than 167.

## 65. Lane run cost with the settings kept
The lane deck now runs KLU on the held operating point with a largest step of 2 ps, reltol=2e-3, PWL sources, a stop of 25.2 ns and a skip of 4 ns. In copies of that deck at tt and ss (schematic), run beside the final lane benches, it took 1377.6 and 1316.4 CPU s with the operating-point run (40.0 and 44.0 of them), 0.437 and 0.439 of the 1 ps runs, with 0 errors in 338 bits, 42.234 and 43.388 mV against 42.349 and 43.369 mV, and 0.5638 and 0.6017 UI against 0.5628 and 0.6026 UI. The figures hold to 0.12 mV and 0.001 UI, but the run costs about 0.44 of the 1 ps run, not the third that was the target. The larger steps that would reach it aborted or lost the data (entries above). The lane benches of commit e7ceb5d, run side by side at tt, ss and ff, met every lane row with 0 errors in 338 bits, eye heights of 42.234, 43.388 and 38.736 mV and widths of 0.5638, 0.6017 and 0.5234 UI, in 1607.3, 1531.5 and 1580.5 CPU s with the model steps.

## 66. Corrector duty read long against the lane's loads
The first dcc bench run (two seeds at tt, schematic) aimed the logic's searches at the duty that the corrector copies read, where each phase drives six slices' gates and retimes as capacitors and the four phases switch together. In the windows run at the codes the logic loaded, every phase came out 0.9 to 2.3 ps short of 250 ps, the windows ran from 122.3 to 127.5 ps, and the worst spread was 5.21 ps. At the nominal 50 % code the windows run reads the four phases 1.04, 1.61, 1.62 and 1.06 ps shorter than the duty run at tt. The real AND gates load a phase differently on its two edges, and by an amount that depends on where the gate's other phase is at that moment, which differs from phase to phase. The bench now takes this load bias per phase from one nominal windows run and adds it to every seed's fit. Over the same two seeds the residual duty then stayed within 0.94 ps and the worst spread was 3.57 ps. In the lane the loop senses the loaded phase itself, so the bias is the bench's error and not the circuit's.

## 67. Trip runs and their operating point
With the clock decks' options (no initial iteration, no gmin stepping), the trip deck's operating point with the sense nodes preset by .ic failed in source stepping. With the default options it took about 480 iterations, more than the transient after it. The trip runs now start from the presets with no operating point (uic), and the comparators settle in the 30 ps before cmp_clk rises. A trip is the difference read at the edge, so the settling does not enter it, and trip points moved by at most 0.36 mV against runs with an operating point, within the 0.4 mV step of the bisection (dcc bench scratch runs at tt, schematic). KLU broke the trip runs (no decision was read), so the trip deck keeps the default solver.

## 68. Windows run time step
At a largest step of 4 ps the windows run aborted on a time step too small in dcc_buf. At 3 ps it completed but moved a window by up to 0.65 ps against a 1 ps run, and at 2 ps by up to 0.18 ps (seed 1 at code 84, tt, schematic), so the deck uses 2 ps with ideal input sources. In the first full run at ff the nominal windows run aborted at 2 ps as well (119 ps, dcc_buf ramp node), and the bench stopped. A run that aborts on a time step too small is now run once more at 1 ps, and the bench prints how many runs needed it (runs_at_fallback_step).

## 69. First edges after the operating point
In a windows run of three cycles (seed 1, tt, schematic), the first rise of phase 1 came 0.35 ps early and that of phase 2 0.16 ps late, against the rises after them. Both phases sit low at the operating point, and some node of the path has not reached the state that a 275 ps low leaves. Phases that sit high at the operating point gave first edges within 0.02 ps of the later ones. The bench reads each gate on its first pulse that rises after 340 ps, which leaves only settled edges, and later cycles move a window by less than 0.07 ps.

## 70. dcc bench cost over its aim
The dcc bench was aimed at about 8 CPU minutes a corner. Its first full runs (commit 9066e6a, tt and ss side by side on a machine that other runs also loaded, schematic) took 795 and 880 CPU s, of which the corrector copies took 183 and 316 s: the 29 clock paths make one large matrix, and the default solver spent about 60 s of the operating point on it. With KLU the same deck took 106 s at ss and 107 s at tt, with the same duties to within 6 ns of time, so the duty deck now uses KLU. The trip deck failed with KLU, and the windows deck spends 90 % of its time loading the devices, where the solver does not help. A nodeset from the first windows run did not shorten the later operating points. The final runs took 531, 511 and 618 CPU s at tt, ss and ff (dcc bench, schematic, commit 2d9b0cb), with other runs on the machine. The twelve windows runs take 270 to 375 s of it at 21 to 29 s a run, and the trip bisection about 110 s. A shorter windows run would need the phases' high times read on pulses that end before 1 ns, and a coarser bisection (7 steps, 0.8 mV) would save about 15 s. Neither was done.

## 71. CI over its CPU budget with the new benches
The fresh-clone run of `.ci/run` at commit 50078e1 passed (SIGNOFF OPEN, every failed item on the pending list) but took 209.1 CPU minutes against the plan's 200, with two other runs sharing the machine: lane 5268, dcc 2140, jitter 1478, retimer 1096, model 700, dac 299, handover 171, comparator 160 and logic 45 CPU s, and the three faults 1144 CPU s. Two cuts followed. The jitter bench's two runs now take a largest step of 2 ps, and both run again at 1 ps if either aborts. On the same stimulus, added_pp_ps moved from 5.296 to 5.337 ps at tt and from 7.947 to 7.957 ps at ss, and each run took 101 to 127 CPU s instead of 157 to 213 (schematic). The model bench no longer chooses FFE taps on a lane whose bring-up did not end done, which leaves the five eye runs out of the corrector fault's three model runs (the lane bench refuses such a lane).

## 72. Clock on the wrong bit of the logic's input vector
The first closed-loop deck listed the logic's inputs as [d_clk d_cmp0 d_cmp1 d_cmp2 d_cmp3] against the wrapper's vector {cmp[3:0], clk}. d_cosim with Icarus gives the first node of a bus to the most significant bit, so ck_logic drove cmp[3] and the logic never left reset: a 100 ns run of the wrapper alone in ngspice printed no release. The deck now lists every bus with its most significant bit first, as the wrapper's concatenations do, and a 600 ns run of the wrapper with a 2 GHz clock and cmp held low ran both searches to code 127 and ended in fail with every range flag, as the logic should.

## 73. Logic trace lost in ngspice's progress lines
In batch mode ngspice prints its "Reference value" progress without a line end, and the lines that the wrapper prints from Icarus were joined to them, so a trace read from the start of each line had no strobes. The deck sets norefvalue, and the trace is found anywhere in a line. ngspice also echoes the deck's title, which begins with the same word as the trace, and the first parser took it for a garbled trace line. The unit tests caught this before the long run. Times printed with %t came out in femtoseconds, the image's precision, and are now printed as $realtime in picoseconds.

## 74. Cost of the closed-loop deck
A 3 ns run of the closed-loop deck at tt (schematic) took 41 CPU s with ngspice's sparse solver and 30 to 32 CPU s with KLU, 1810 time points at a largest step of 2 ps. Device evaluation took 89 % of it. ngspice sets trtol to 1 when XSPICE devices are present, and `.options trtol=7` does not undo this (the same 1810 points), but the step sits at its 2 ps limit between edges anyway. The deck runs with KLU. The 3 ns run put the 564 ns bring-up at about 95 CPU minutes, and the run took 6758 CPU s (113 minutes) beside the other runs on this machine. ngspice-45's cutout command with cut-tstart and cut-tstop left the plot at full length, so the deck cuts the tail of the phases by index into a plot of its own, and writes the sense on a 10 ps grid by linearize.

## 75. CI at the edge of its CPU budget
The fresh-clone run of `.ci/run` at commit 54695fd, with the jitter bench at 2 ps and no tap choice after a failed bring-up, passed (SIGNOFF OPEN, three faults caught) in 200.8 CPU minutes and 44 minutes of wall time, against 209.1 for commit 50078e1. Its benches took lane 5212, dcc 2223, retimer 1079, jitter 1012, model 860, dac 279, comparator 153, handover 143 and logic 58 CPU s, and the faults 372 s of wall time. Other runs shared the machine during part of it. The run is still 0.8 CPU minutes over the plan's 200, so the budget is not shown to hold. The lane is 43 % of it, and its model steps repeat the model bench's at every corner.

## Kit flip-flop note in the gate-level compile
The first Icarus compile of the routed logic netlist on the kit's cell models printed "sorry: ifnone with an edge-sensitive path is not supported" three times, from the specify block of the RVT flip-flop with asynchronous set and reset (DFFASRHQNx1), and three times more from its LVT copy. The compile check of the logic bench fails on any message, so the run stopped there. Icarus ignores specify blocks, and every path delay in that block is 0, so the gate-level script now passes that one message when it comes from the kit's model files or the LVT copies and fails on any other. The kit flip-flops also take D and CLK through the delayed nets of $setuphold. Icarus joins those nets to the pins, as a kit flip-flop run alone showed, so no model needed an edit. With the note passed, the reset test and both bring-ups gave the RTL's figures (make gate-level, zero-delay Icarus, not a transistor bench).

## Where the model bench spends its CPU
The model bench at commit de5ee8a took 278.1, 276.4 and 279.3 CPU s at tt, ss and ff (schematic, with other runs loading the machine). At tt the clock load took 4.3 s, the DAC run 8.1, the step run 35.0, the corrector run 76.3, the window-edge ripple run 35.6, the comparator 29.5 and Icarus 88.2. A stream run for one tap set took 18.1 CPU s with its 1 ps wave file and 0.6 s without it, because for each of the 17001 wave lines the model summed about 104 channel steps that were still moving, 1.77 million terms at about 9 µs each in vvp. A static far-end function ran no faster, and rewritten loops gained about 20 % in a small vvp test. The transistor runs spend 80 to 90 % of their time loading the devices (the ripple run 28.4 of 31.2 s at tt), so KLU does not help them: the step run took 56 s with KLU and 59 s without on the same loaded machine.

## Model eye summed from the model's steps
A 2 ps wave file halved the eye runs and moved the five eyes of tt and ss by at most 0.04 mV and 0.0002 UI, but the sum stayed in Icarus. The model now writes the time and size of every change of its target level (+model_steps), and the bench sums the far end every 1 ps in numpy with the model's interpolation of the step response. The model still writes its own far end every 25 ps, and the eye run fails when the sum differs from it by more than 1 nV. At tt the summed wave matched the old 1 ps wave file to all ten printed digits, and a tap-set run took 0.9 CPU s in vvp and 0.4 s in Python. The Icarus share of the model bench fell from 88.2 to 8.0 to 11.3 CPU s at tt and from 95.9 to 9.1 to 10.0 s at ff (model bench, schematic).

## Trip bisection of the model bench
On the schematic the trip points are 0.097, 0.059 and 0.145 mV at tt, ss and ff, yet the bisection started at ±50 mV and took eleven runs a chop state. The model bench now starts at ±50/32 mV and takes six, which are the last six differences of the eleven, so it finds the same trip. The trips came out identical at all three corners in 12.7 to 13.3 CPU s against 27.1 s for the 22 runs at tt. A trip beyond ±1.56 mV now fails the bisection, where the comparator bench, which keeps ±50 mV, would still read it.

## Block runs and their time step
At tt the corrector run took 1609 Newton iterations over 500 time points at a largest step of 1 ps, 1169 over 340 at 1.5 ps and about 260 points at 2 ps. Against a run at 0.5 ps its added-high table moved by at most 0.020 ps at 1 ps, 0.054 ps at 1.5 ps and 0.101 ps at 2 ps. At 2 ps the loaded codes held at every corner, but at ff the table moved by up to 0.17 ps and the code-0 duty by 0.05 ps against the 1 ps run, a quarter of a code, so the run now takes 1.5 ps (0.040 and 0.030 ps at tt and ss). At 2 ps the ripple run aborted at ff on a time step too small (136 ps, the clock mux of the low copy), and at tt it moved ripple_kt by 2.2 % and its rising part by 13 %, where 1 ps stays within 1.4 % and 3 % of a 0.5 ps run. It keeps 1 ps. The DAC's ripple run at 20 ps instead of 5 ps moved ripple_ki by 4.5e-5 of itself and took 1.3 to 2.3 CPU s instead of 7.0 to 8.1. The step run keeps 1 ps (next entry). The corrector fault still ended bring-up at code 127 with every flag at all three corners at 2 ps.

## Zero-forcing pre tap on a rounding edge at tt
At a largest step of 2 ps the step run moved the far-end step by up to 1.1e-3 at the arrival edge (1 ps: 4.9e-4 against a 0.5 ps run), and the model bench at tt then chose taps (−2, 105, −21) with a 37.48 mV eye instead of (−1, 101, −26) with 39.18 mV. The zero-forcing pre tap at tt is −1.485/128 with the 1 ps run, 0.015 from where it rounds to −2, against −1.439 at 0.5 ps and −1.611 at 2 ps (−1.628 at ss and −1.556 at ff with 1 ps). The candidate sets are built around the rounded taps, so at tt the chosen taps depend on the step run's third digit. The step run keeps 1 ps, and the rounding edge is left as it is.

## Model bench cost after the cuts
With the summed eye, the shorter trip bisection, the corrector run at 1.5 ps and the DAC's ripple run at 20 ps, the model bench took 130.7, 136.2 and 131.3 CPU s at tt, ss and ff (schematic, other runs loading the machine), against 278.1, 276.4 and 279.3 s at commit de5ee8a. Run side by side at tt, commit de5ee8a took 237.2 s and this one 129.2 s, with Icarus at 83.8 and 11.5 s, the corrector run at 58.8 and 40.2 s and the comparator at 26.8 and 17.6 s. Bring-up, the codes in both chop states, the taps and the level map were identical at all three corners. The eye moved by at most 0.01 mV and the eye width by at most 0.001 UI (model_eye_height_mv 39.18, 40.61 and 35.26 mV, eye_height_1e12_mv 24.34, 25.62 and 19.87 mV, model_eye_width_ui 0.624, 0.618 and 0.558). In the parameter file the corrector table moved by at most 0.052 ps, the code-0 duty by 0.011 ps and ripple_ki by 4.5e-5 of itself, and every other key was unchanged. The step and ripple runs are as before and take about 55 of the 130 s. With the corrector fault applied the bench still printed bringup_word_clocks = 8192 at all three corners, in 116.8 to 126.6 CPU s.

## Jitter bench aborted at doubled wire load
With cwire at 0.30 fF, the jitter bench at tt stopped at its rippled run, at a largest step of 2 ps and again at 1 ps, both times at t = 11 fs with "timestep too small" at the first switched load of corrector 0 (make wire-loads, commit d30b12e, schematic). A switched-off load node has no DC path, so the operating point that source stepping finds leaves it at a value that the first time step cannot hold. The deck now sets rshunt to 1 TΩ, as the lane deck does. The same bench then ran at tt with doubled wire load at a 2 ps step, 5.279 ps of added jitter, and at ss with the locked load it gave 7.957 ps as before.

## dcc windows read in one period after the settle
The twelve windows runs took 57 to 61 % of the dcc bench's CPU time in the CI run of commit 54695fd (schematic). Each ran to 1.1 ns, because the gates of lanes 1 and 2 and phases 1 and 2, whose first rises after the operating point are not settled, were read on their second whole pulse, and phase 2's ends near 1029 ps at ss. In that run's saved windows runs (seed 10 at tt, ss and ff), every fall repeats one period later within 0.05 ps from the first one, and only the first rises of the two phases that sit low at the operating point move, by 0.2 to 0.5 ps. Each gate and phase is now read on its first rise and its first fall after 315 ps, where a fall before the rise stands for the fall one period later, and a run ends at 825 ps. The read fails unless each waveform rises once and falls once in that period. On the saved runs it gave windows within 0.024 ps and high times within 0.018 ps of the whole-pulse read, and every edge it uses is the same from 315 ps as from 340 ps.

## Folded phase highs moved two codes at ss
The first runs with the folded read in every windows run (ss and ff, schematic) moved the nominal run's load bias by up to 0.018 ps. At ss the logic's searches on the model then ended one code higher twice, seed 3's chop-1 code of phase 1 (78 to 79) and seed 8's loaded code of phase 1 (74 to 75), and seed 8's UI-width spread went from 5.050 to 4.179 ps. ff kept every code. The nominal run sets every seed's load bias, so it now runs to 1.05 ns and reads each phase on one whole pulse as before, at about 7 CPU s more than a folded run, and every code at tt, ss and ff is the CI run's.

## dcc trip decisions read 100 ps after the edge
In a copy of the CI run's trip deck at ss (schematic), with cmp also read 40 to 120 ps after cmp_clk rose, all 640 decisions of the bisection (40 comparators, two chop states, eight steps) were resolved and final from 80 ps on. At 70 ps five of them differed from the read at 150 ps, and at 50 ps 223. The trip runs now read cmp 100 ps after the edge and end 5 ps later, at 135 ps in place of 200 ps. Nothing before the read changes, and every trip point at tt, ss and ff is the CI run's to the printed 0.001 mV. A decision that is not resolved by then still fails the bench.

## dcc duty run to 440 ps
The duty run ended at 480 ps, and its latest fall, phase 3 of the nominal copy at code 127 at ss, comes near 416 ps. The run now ends at 440 ps with the same duties (dcc bench, schematic).

## Stand-in DAC in the dcc bench's model parameters
The dcc bench measured the DAC levels and the far-end step at every corner, about 7 and 29 CPU s at tt in the CI run, only to fill the model's DAC keys, which the duty loops never read. The seeds' parameter files now hold a stand-in, evenly spaced levels with a 10 ps pole and a far end that follows at once, and say so in their title. With the CI run's parameter files and the stand-in in place of their DAC keys, the 30 bring-ups on the model (ten seeds at tt, ss and ff) gave the same codes, flags and bring-up times. The block runs of the ff bench fell from 54.5 to 11.1 CPU s.

## dcc windows settings that saved nothing
On the CI run's seed 10 windows deck at tt (schematic), KLU took the same 30.8 CPU s and 662 time points as the sparse solver, as device evaluation takes 90 % of a run. reltol=2e-3 took the transient iterations from 2444 to 2384 and saved 1.4 CPU s. A nodeset of every node from the run's own operating point took the operating point from 250 iterations to 5 but saved 0.9 of 25.3 CPU s. None was kept.

## dcc windows aborts at ff
The skew run and seed 10's windows run at ff abort at a largest step of 2 ps, in the CI run and in every run since, both at 120 ps with a time step too small at the ramp node of phase 0's corrector, while every node of that corrector sits still. The failed attempt takes about 22 CPU s, most of it on 1414 iterations at its last time point, and the 1 ps run after it about twice a 2 ps run, so the two aborts cost the ff bench about 70 CPU s. itl4=40 and a first Newton solve before source stepping did not avoid the abort, and delmin=1e-16 did not shorten the failed attempt (the same 1414 iterations, down to a 2.5e-24 s step). Not changed, since any other repeat would move those two runs' figures.

## dcc bench cost with the shorter runs
The dcc bench of commit fd8c7a3 and that of commit de5ee8a, the CI run's bench, were run side by side on this machine at each corner (schematic). CPU seconds moved by up to 25 % between runs of the same deck, so each pair shared the machine's load, and the CI run of commit 54695fd is given beside them.

| CPU s | tt CI | tt before | tt after | ss CI | ss before | ss after | ff CI | ff before | ff after |
|---|---|---|---|---|---|---|---|---|---|
| Blocks | 34.0 | 32.1 | 6.4 | 35.8 | 45.1 | 7.9 | 54.5 | 46.2 | 11.1 |
| Duty | 97.4 | 78.7 | 70.2 | 100.8 | 94.7 | 91.7 | 100.3 | 94.2 | 91.9 |
| Nominal windows | 32.8 | 24.8 | 20.1 | 32.2 | 28.3 | 29.4 | 29.3 | 32.1 | 32.5 |
| Skew windows | 30.1 | 30.0 | 15.9 | 29.7 | 26.2 | 23.4 | 73.2 | 55.8 | 61.9 |
| Trip points | 135.7 | 122.1 | 92.8 | 125.9 | 119.0 | 101.3 | 146.8 | 122.7 | 98.8 |
| Logic on the model | 20.5 | 20.3 | 20.3 | 20.2 | 20.5 | 18.2 | 22.7 | 23.0 | 17.3 |
| Seed windows | 362.0 | 314.1 | 226.2 | 320.2 | 250.4 | 173.9 | 414.7 | 334.7 | 274.5 |
| Bench | 714.0 | 623.5 | 452.9 | 666.0 | 585.6 | 447.2 | 842.9 | 710.3 | 589.2 |

The pairs put the cut at 27 % at tt, 24 % at ss and 17 % at ff, short of the third that was the aim. A seed's windows run now has 499 time points in place of 662 (seed 10 at tt), and a trip run ends at 135 ps in place of 200 ps, so the simulated work falls by about a quarter and a third. At ff the two windows runs that abort at 2 ps (entry above) are about 70 CPU s of what is left. Every figure is unchanged in substance at tt, ss and ff against the CI run: the codes, flags, done bits and bring-up times of every seed, every trip point, the corrector range, steps, 50 % code and headroom, and the raw comparator outputs are the same, and the UI-width spreads moved by at most 0.024 ps (the worst seed's ui_spread_ps from 4.754 to 4.768 ps at tt, 6.125 to 6.149 ps at ss and 3.929 to 3.912 ps at ff, with the same worst seeds), the residual duties by at most 0.019 ps and the load biases not at all.

## Jitter past its row at ss with doubled wire loads
With cwire at 0.30 fF a net, the jitter bench at ss gave 8.161 ps of added jitter against the row's 8 ps, from 7.957 ps with the locked 0.15 fF (make wire-loads, commits d30b12e and 028cca2, schematic). All of it is on the falling edges, which close the windows through the corrector's switched loads. The doubled load lengthens that path from 136.6 to 139.9 ps at the same code 76, and the edge's delay moves with the supply in proportion. The locked row holds, so the lane is unchanged. A closing path shorter by a few picoseconds (a smaller unit load in dcc_buf with more codes of headroom, or a stronger clk_buf first stage) would be the fix once layout gives the real wire loads.

## Ripple-carry table sum missed 500 ps at the slow corner
In the first run of the logic's OpenROAD flow (asap7, RVT cells, the platform's adder map, slow corner with the 5 % derate, placed with ideal clocks), the table's 8-bit sum in ffe_entry ran through a chain of eight FAx1 cells and arrived at 587.6 ps against a required 491.3 ps, a setup slack of −96.3 ps. The flow now leaves the adder map out (ADDER_MAP_FILE empty), so that ABC maps the sum for the 500 ps target, and lets repair swap cells to LVT. In the next run the worst setup slack after floorplan repair was +8.6 ps with ideal clocks.

## Register read path against the host budgets
reg_rdata is a combinational read of reg_addr. With 100 ps budgets at the input and the output, the path from reg_addr[2] to reg_rdata[5] arrived at 539.9 ps against 400 ps at the slow corner after placement, a slack of −139.9 ps (first flow run). The output budget now comes from the kit flip-flop's setup time at the slow corner (9 ps in the flow's timing) with wiring, 30 ps, and the input budget from its clock to output (80 to 96 ps), 100 ps.

## Port budgets counted from the clk pin failed after the tree
With port times counted from the clk pin, the built tree's latency of 185 to 190 ps at the slow corner put dcc1[2] at 414.9 ps against the 275 ps window, a setup slack of −139.9 ps after clock tree synthesis (third flow run). The SDC now counts every port budget from the mean clock arrival at the registers (at_mean_arrival of the sign-off tool's sdc.tcl), and the flow reads it again after the tree and repairs there (SKIP_CTS_REPAIR_TIMING with post_cts.tcl). The repair then ended at +5.5 ps of setup slack and +12.1 ps of hold slack at placement parasitics.

## Comparator input budget
cmp was first budgeted as the latest cmp_clk at the edge of the d window (275 ps) plus a 100 ps decision, 375 ps after clk. The path from cmp[0] through the chop XNOR to a loop's code register then missed by 40.1 ps at the slow corner after floorplan repair (second flow run). cmp_clk and chop now leave by 150 ps after the registers' clock, and cmp changes by 250 ps.

## Derate read back short of 5 % from two-digit reports
The first reading of the routed run gave derate_pct = 4.99 against the row's 5, though the SDC sets 5 % early and late. The reports printed arrivals to 0.01 ps, and on the fast corner's earliest clk-to-d path (125 ps) that rounding moved the early ratio to 4.994 %. The corner reports now print four digits, and the four ratios read 4.99997 to 5.00003 % (flow bench, run of commit 67d2caa).

## Lower placement density made detailed routing dearer
The flow run of commit 67d2caa took 4010 CPU s, 3013 s of it in detailed routing, where pin access took 6 minutes and the first three iterations 12, 17 and 9 minutes (1663, 266 and 134 violations after each). A run at 35 % core utilisation and a placement density of 0.45 in place of 50 % and 0.60, whose detailed router also took the pin access points that global routing had stored (flow bench, slow and fast corners, layout), grew the die from 46.6 to 55.4 µm on a side. Synthesis to the clock tree took 389 CPU s against 359 s, and global routing 425 s against 488 s, 347 s of it in pin access. Timing after global routing was as before, +5.19 ps of setup and +14.90 ps of hold slack against +5.21 and +14.97 ps. But the first detailed routing iteration took 78 s for each tenth of the die against 53 s, since the router's cost grows with the area it covers, and it still held 852 violations at 80 % of the die against 928 in the first run, so the spread did not remove the violations that the next iterations repair across the whole block. The run was stopped 11 minutes into that iteration, and the utilisation and density went back to 50 % and 0.60.

## Pin access searched twice
Global routing searches the pin access points and stores them in the block, and detailed routing searched them again, 6 minutes each time in the run of commit 67d2caa. A run at the first run's 50 % and 0.60, with the detailed router told to take the stored points (-no_pin_access) and signal routing held to M2 to M5, went straight from the guides to track assignment and routing (flow bench, slow and fast corners, layout). Synthesis to the clock tree took 373 CPU s and global routing 453 s, 384 s of it in pin access. The first detailed routing iteration took 778 CPU s and left 1771 violations, against 726 s and 1663 in the first run, 648 of them end-of-line keep-outs and 394 rechecks on M2. The second iteration stood at 1069 violations after 10.7 minutes at 60 % of the die, against 1061 after 8.8 minutes. The layers above M5 carried almost no wire, and leaving them out made no iteration cheaper. The run was stopped there, before its figures, because a whole run still took about an hour, so the flow keeps the settings of commit 67d2caa. The second search would save about 370 of the 4010 CPU s. The rest of the cost lies in the first three iterations, each of which reroutes nearly the whole die while the violations are spread over it, so a run near 15 CPU minutes needs far fewer violations after the first iteration rather than a lower density.

## RVT cells alone missed setup at the slow corner
A flow run with ASAP7_USE_VT = RVT and the settings of commit 67d2caa otherwise (flow bench, slow and fast corners, layout) loaded its Liberty in 10 to 11 CPU s a step against 19 s with RVT and LVT beside it, and its pin access had 208 unique instances against 283. But the repair after the clock tree ended at −58.2 ps of setup slack at the slow corner, with 122 endpoints failing and reg_rdata[1] the worst, where the same repair with LVT ended at +5.5 ps. The run was stopped in global routing, and the flow keeps RVT and LVT.

## Cell padding removed most of the pin access search
The pin access search took 6 to 7 CPU minutes each time it ran in the run of commit 67d2caa, once in global routing and once in detailed routing, for only 283 unique instances. With one site of padding on each side in global and detailed placement (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1, 50 % utilisation and 0.60 density as before), the search in global routing took 72 CPU s, and 48 to 62 s at 62 % and 0.72 (flow bench runs, layout). No two padded cells abut, so the search no longer combines the access patterns of neighbouring cells. The detailed router now takes the access points that global routing stored (-no_pin_access in DETAILED_ROUTE_ARGS, with the flow's own arguments repeated), so the search runs once. The padded runs' first detailed routing iteration was no cheaper than before, 287 violations at 30 % of the die at 50 % utilisation against 302.

## A smaller die and a layer adjustment left the first routing iteration as dear
At 65 % utilisation and a density of 0.72 without padding, the die shrank from 46.6 to 41.2 µm on a side, the pin access search took 491 CPU s, and the setup slack after global routing was +3.40 ps. Its first detailed routing iteration kept the same pace for each tenth of the die as the run of commit 67d2caa and was stopped at 40 %. With padding at 62 % and 0.72 (42.1 µm) the iteration reached 60 % after about 8.3 CPU minutes with 649 violations, against 6.4 minutes and 540 violations in the first run, and was stopped. A global routing layer adjustment of 0.60 on M2 and 0.40 on M3 (0.25 elsewhere, placement of commit 67d2caa) gave the same 302 violations at 30 % of the first iteration at the same pace, and was stopped. Global routing had used only 36 % of M2, 27 % of M3 and 8 % of M4, so the block was never congested (flow bench trial runs, layout).

## Power rail vias are not where the router spends its time
The platform's grid joins the M1 and M2 rails by via arrays, 205,000 cuts in this block, 92 % of the V1 shapes the detailed router checks against. With those arrays deleted from a copy of the globally routed block of commit 67d2caa, the first iteration ran no faster (10 % of the die after 66 s against 53 s, on a more loaded machine). A profile of that iteration put the time in the maze search (isExpandable, search, expand and getCosts) and in building each window's grid graph (memset, initGrids, initEdges, about a sixth), not in design rule checks.

## Routing tracks on the grid of M2 and M3
The detailed router builds each window's graph from the track lines of all its layers together. The platform's M4 and M5 pitch of 48 nm and M6 and M7 pitch of 64 nm lie off the 36 nm lines of M1 to M3, so they more than double the graph's vertical and horizontal lines. flow/make_tracks.tcl puts M4 on three of the seven M2 lines of each row, M5 on every other M3 line, M6 on two M2 lines of each row and M7 on every third M3 line. It needs override in config.mk, because the platform's config sets MAKE_TRACKS after the design's. With padding, 62 % and 0.72, the first iteration took 585 CPU s and left 2146 violations, against 898 s and 1872 with the platform's tracks and signal routing held to M5 in a run beside it, and 726 s and 1663 in the run of commit 67d2caa. The next iterations took 597, 343, 156 and 17 s (308, 269, 13 and 0 violations), against 1037, 566 and 249 s. The whole run took 2403 CPU s against 4010, with every flow row met (flow bench, slow and fast corners, layout): route_violations 0, derate_pct 5.00, setup slack +12.38 and +83.33 ps and hold slack +12.77 and +15.34 ps at slow and fast. These settings are now the flow's.

## The flow's cost lies in the size of the FFE table
The 15 CPU minutes planned for a flow run were not reached. With the settings kept, detailed routing still takes 1763 of the 2403 CPU s, and its first iteration alone nearly 10 minutes, because that iteration routes every net of the block and the later ones reroute every window that holds a violation. Synthesis, placement, the tree, global routing and the final steps take another 590 s. None of the settings above cut the first iteration by more than a fifth against the run of commit 67d2caa. The logic is what sets the size. Mapped to generic gates by Yosys module by module, ffe_table with its ffe_entry takes 5224 of the block's 7233 gates (72 %) and 796 of its about 1340 flip-flops. A block of about a third of today's cells would be needed for a run of 15 CPU minutes on this router, which only a smaller table in rtl/ffe_table.sv and rtl/ffe_entry.sv can give.

## Tracks that differ from the kept ones
Three runs beside the kept one changed one thing each (flow bench, layout, padding at 62 % and 0.72 in all). With the platform's tracks and signal routing held to M5, the whole run took 3408 CPU s, 2745 s of it in detailed routing (898, 935, 651, 242 and 17 s for iterations 0 to 4), with every flow row met (setup slack +10.87 and +82.48 ps, hold slack +12.00 and +14.38 ps at slow and fast). With the kept tracks and signal routing held to M5, iterations 0 to 3 took 568, 594, 330 and 160 s and left 2172, 394, 286 and 7 violations. With the kept tracks and the wrong-way tracks of M1, M3, M5 and M7 also put on the M2 lines, they took 514, 560, 308 and 165 s and left 2204, 392, 312 and 4. Both of those then held one violation through three more iterations, and both were stopped there, since neither was cheaper than the kept settings up to that point.

## Lane operating point failed with psel 1 at ss
With psel and the data time taken from the routed logic's timing, the lane at ss runs on psel 1 and t_rtl = 348.4 ps. Its operating-point run stopped with "source stepping failed" and then "transient op failed, timestep too small" at the package node of the supply network (lane bench, ss, commit 52ff58e, schematic). Phase 1 is low at t = 0, so the first retimes sit with their clock low, and psel 0 and 3, whose phases are high at t = 0, had always converged. The operating-point run now takes psel at its reset value of 3, as the lane is at power-up before the logic writes the trained value, and the clock multiplexer, its buffer and cksel are left out of the held state, so that the transient's own operating point sets them from the trained psel. The operating point then converged at ss in 69 s.

## Lane transient aborted at ff after t_rtl moved
At ff the lane's transient at a 2 ps largest step met singular matrices at a pulse generator and a retimed data node and aborted 136 ps into the run ("timestep too small" at the package node), once the data's first change moved from 65 to 101 ps with t_rtl at 161.2 ps (lane bench, ff, commit 52ff58e, schematic). Copies of that deck cut to 0.6 ns showed the cause is the data time alone: the same state with the supply meters replaced by resistors aborted at the same instant, a reltol of 1e-3 did too, and the run with the data shifted back to 125 ps, or at a largest step of 1.5 ps, passed. The lane bench now runs the transient again at 1.5 ps when the 2 ps run aborts, and prints the step that it used (max_step_ps). That costs the ff corner about a third more CPU time.

## Corner runs refused by signoff
The first `make wire-loads` run of this release printed no row for any bench: signoff refuses an --out folder that holds files it did not write, and tools/corner_runs.py had written its commit record there before each run. The record and the log now sit beside signoff's own folder (run/commit, run/sim.log, run/sim/), and every wire-load run was made again.

## Release check stopped on the out-of-reach records
The release check of commit fe62757 was stopped before its last line, but its spec check had already failed on handover_dip: signoff reads each entry of out_of_reach as the path of a file that records one attempt, and the entries were sentences citing these notes. Each attempt now has a short record under doc/attempts, with its change, its figures and its run. The same check also lost the dac bench at ss and the dcc bench at tt to their time-outs, because it shared the machine with a whole CI run, so a release check is now run alone.

## Kit drivers with their extracted parasitics
The benches drove their blocks through copies of the kit's extracted inverters. In the lane deck the 28 drivers held 1480 of the nodes in the held state, more than the 995 of the lane itself, and each INVx4 carried eight devices and a parasitic network where the kit's schematic netlist has two devices of the same total fins. The benches now take the drivers from the schematic netlist (tools/kitcells.py reorders its ports to the extracted cell's), with three exceptions. The lane's operating point failed at ss in source stepping with the schematic cells, so the operating-point run keeps the extracted cells and the transient holds their DC state, which has the same fins, with the drivers' inner nodes left free. The jitter bench's operating point failed at ff at 2 and at 1 ps with the schematic cells. And with schematic drivers in the model's block runs, the corrector code that the logic found at ss moved by one, and the lane's operating point failed at that code even with the extracted cells. So the block runs of tools/block_runs.py, which the lane, model, jitter and dcc benches share, keep the extracted cells, and the lane's operating point at ss stays sensitive to the corrector code, which is left open.
Lane at a 2 ps largest step, side by side at tt (schematic, 0 errors in 338 bits): extracted drivers 38.780 mV, 0.6274 UI, UI spread 1.524 ps and 1789.1 CPU s (commit 4192219), schematic drivers 38.970 mV, 0.6268 UI, 1.745 ps and 1828.8 CPU s (the work tree that became commit fd366e6, with the operating point still on schematic drivers). At ff the schematic drivers ran at 2 ps without the abort of the entry above, 35.329 mV, 0.5592 UI and 1.430 ps in 1834.7 CPU s, against 35.331 mV, 0.5594 UI and 1.443 ps in 2559.1 CPU s at 1.5 ps with the extracted drivers (CI at commit fe62757). At ss, with the operating point on the extracted cells as in commit fd366e6, they gave 39.944 mV, 0.6277 UI and 2.347 ps in 1716.7 CPU s. So the drivers cost the lane nothing at tt, and the gain is the ff run at 2 ps. With the schematic drivers in every bench (a copy of commit 5eabe17, schematic), run three corners side by side, the dcc, retimer, comparator and handover benches took 564/525/637, 305/278/337, 81/37/43 and 28/32/32 CPU s at tt/ss/ff, against 584/559/675, 390/370/458, 53/52/59 and 62/57/51 in the CI run of commit fe62757, which shared the machine with a release check. Their figures moved little: dcc spread 4.769/6.149/3.903 ps, retimer setup and hold slack 101.0 and 8.3, 95.0 and 9.6, 105.5 and 7.1 ps, handover dip 31.56/25.86/40.56 mV. The model bench in that run gave the same bring-up of 273 word clocks and model eyes of 39.26/40.55/35.30 mV in 133/129/140 CPU s, but it keeps the extracted cells for the reason above.

## Lane at a 2.5 ps largest step
With the schematic drivers, the lane at a 2.5 ps largest step (a copy of commit fd366e6 with the step changed, schematic, run beside the 2 ps runs above, 0 errors in 338 bits) gave 38.930 mV and 0.6270 UI in 1482.0 CPU s at tt, against 38.970 mV and 0.6268 UI in 1828.8 CPU s at 2 ps, and 39.940 mV and 0.6284 UI in 1480.5 CPU s at ss, against 39.944 mV and 0.6277 UI in 1716.7 CPU s. Both hold to 0.04 mV and 0.001 UI. Unlike the B-source runs of entry 63, ss kept its data at 2.5 ps, now that psel and the data time come from the routed logic. At ff the run aborted 135 ps in ("timestep too small" at the package node) as at 2 ps with the extracted drivers. The deck now runs at 2.5 ps, and lane.py repeats an aborted run at 2 and then 1.5 ps, printing the step that finished.

## Lane cost against the 1 ps run of the same deck
The lane deck of commit e11a6e6 at a 1 ps largest step (KLU, schematic drivers, tt, schematic) gave 0 errors in 338 bits, 39.000 mV and 0.6264 UI in 2347.3 CPU s with its model steps. The release check of the same commit, at 2.5 ps, gave 38.930 mV and 0.6270 UI in 1328.1 CPU s, so the figures hold to 0.07 mV and 0.0006 UI. The two runs did not share the machine at the same moments: the 1 ps run ran beside the release check's faults and a `make lane` run. Against it the 2.5 ps run costs 0.57, far from the 0.4 that the step ratio alone would give; the time points and iterations of the two runs were not read. Against the 1 ps runs of the first lane deck (default solver, extracted drivers, 3152 CPU s at tt in entry 61) it costs 0.42. The third that was aimed at is not reached. The cheaper settings that were tried and dropped are in entries 48, 52 and 60 to 65 and in the two entries above.

## Junction areas took the added jitter past 8 ps at ss
With the junction areas of every device in place (tools/netlist.py, stacks shared) and the corrector of commit 82c8c11, the jitter bench read 5.718, 8.661 and 4.153 ps at tt, ss and ff, against 5.337, 7.957 and 3.566 ps without the areas (jitter bench, schematic, work tree on commit 82c8c11). The window-closing path at ss grew from 136.6 to 152.5 ps at code 66. All of the added jitter sits on the falling edges, whose delay runs through the corrector's ramp pull-up, a switched 12-fin pfet whose current follows vdd. The fix is the corrector of the next entries.

## The ripple's start-up counted as jitter
The jitter bench started its 200 MHz source from rest, which rings the supply network at 650 MHz with a 6 ns time constant. In the ss run of the entry above, the die supply's difference between the rippled and the steady run spanned 41.5 mV in the first 5 ns and 34.6 mV in the next 5 ns, although its fitted 200 MHz sine read 35.3 mVpp, so the peak-to-peak edge movement was read against about 19 % more supply swing than the row's 35 mVpp. The bench now starts both runs from the supply network's steady state and runs one ripple period.

## Ramp charged by a mirrored current
Two ways to take vdd out of the ramp's slope were weighed. A filtered supply for the four correctors would need an RC of about 8 ns to take 200 MHz down tenfold: with their current of about 0.6 mA, 50 Ω drops 30 mV of the 0.665 V at ss and needs 160 pF, close to the whole die's 200 pF of decoupling. A current source needs one bias leaf and a 1 pF capacitor, so the ramp is now charged by a pfet source (pcs) through the old pull-up, now a switch (pr), and the source's gate (vbp) comes from a pfet diode carrying a mirror of the DAC's tail bias, held to vdd by 1 pF (dcc_bias). In scratch decks of one corrector with its clk_buf into 60 fF at ss, supplies held 35 mV apart:
- 300 uA from 8 fins of diode and 24 fins of source moved the corrector and clk_buf's falling edge 2.6 ps at code 64, against 4.0 ps for the switched pfet. The ramp itself crossed a fixed 0.2 V 3.9 ps apart, because a 20 nm source's current rose 5.3 % with 35 mV more drain voltage (an ac and op run of the ramp node gave 281 and 296 uA).
- The same current at 6.25 uA a fin (16-fin diode, 48-fin source) moved it 1.5 ps, because a source at a lower density keeps its saturation to a higher ramp voltage. The source now runs 360 uA at that density (58 fins).
- The NOR's trip follows vdd and partly cancels what is left of the ramp's current change: at tt and ff the corrector's own output moves the other way (0.5 to 2.8 ps later at the higher supply), so the closing edge's movement is the sum of small parts of either sign.

## Corrector code 0 too slow at ff with the current source
A source of fixed current does not speed up at ff as the pfet did, and with the rising-edge delay of commit 82c8c11 code 0 gave 40 % duty at ff for a 45 % input, which leaves a 56 % input out of range. The rising edge was first delayed by a heavier fixed-delay load (ncx 265 to 450 fins): code 0 came to 36.7 % at ff with 10.1 codes of headroom for a 56 % input (dcc bench, ff). But the dcc bench's spread at ss then read 7.311 ps against 6.149 ps before, and a 40-seed scratch Monte Carlo of one corrector at ss put the rising delay's sigma at 0.913 ps with 450 fins against 0.593 ps with 265, because one slow stage driven by 8-fin devices spreads with its delay, and the duty loop cannot see a rising-edge skew. The delay now comes from six more 12-fin inverters behind dly2 with ncx at 330 fins: 0.639 ps of sigma in the same Monte Carlo, and code 0 at 36.3 % at ff in the scratch deck. Doubling the slow stage's drivers and load (16 fins, ncx 900) gave 0.770 ps.

## Corrector bit weights that moved with the total load
With the switches of commit 82c8c11 and loads trimmed on their carries at ss, a sweep of all 128 codes at ss gave steps from 0.45 to 1.35 ps, the largest at 95 to 96 and the smallest at 119 to 120. The switches of bits 2, 5 and 6 had an RC near 10 units against about 6 for the others, so those bits weigh more as the ramp slows with a large total load. With the switches scaled to about one RC (bit 2 and its dummy 12 fins, bits 4 to 6 at 36, 80 and 160 fins) and the loads trimmed again on each carry, lowest bit first, the sweep at ss gave steps from 0.69 to 1.02 ps, and 0.76 to 1.14 ps at tt and 0.86 to 1.59 ps at ff, monotonic at every corner (scratch decks of one corrector into 60 fF, schematic).

## Code bits at the nominal supply in the jitter bench
The jitter bench drove the corrector's code bits from ideal sources at the nominal vdd while the die supply rippled, so the code switches' gate drive did not follow the supply as the logic's outputs do. In a copy of the ss run, code bits tied to the die supply lowered the falling edges' movement from 5.38 to 4.48 ps per 35 mV of die supply. The bench now drives the code bits and psel through kit inverters on the die supply. On the reworked bench (the whole lane, one ripple period from the network's steady state) this took added_pp_ps at ss from 5.126 to 4.377 ps, together with the channel and far-end load that the pads now drive (jitter bench, ss, schematic).

## dcc bench windows after the longer rising path
With the longer rising delay the dcc bench stopped at ss with "waveform 2 has no complete pulse": phase 2's first rise came at 310 ps, before the windows read started at 315 ps, and its next pulse ended after the 1.05 ns run. At ff the duty run ended at 440 ps before code 127's first pulse fell near 465 ps. The read now starts 40 ps later, the nominal run ends at 1.1 ns and the duty run at 500 ps. At ss the trip run then stopped with a decision unresolved 100 ps after cmp_clk: with junction areas the comparator resolves small inputs later, and cmp is now read 150 ps after the edge. The seeds' two duty codes moved from 64 and 112 to 40 and 104, so that they bracket the 50 % codes of about 56, 72 and 87 at ff, tt and ss.

## Corrector fault no longer short of a 45 % input
The planted corrector fault halved every switched load. With the current-source ramp the range is about 120 ps at ss and 150 ps at ff, so half of it still brings a 45 % input to 50 %, and the model bench with the halved loads ended bring-up done in 273 word clocks at tt and ff (schematic). A half-size load is therefore no longer a fault that the bring-up row can see. The planted fault is now the ramp source's gate wired to vss in place of vbp, a slip of one label: the source turns fully on, the ramp rises in a few picoseconds, the code stays monotonic but adds too little delay, and the model bench read the time-out of 8192 word clocks at tt, ss and ff.

## Operating points that the correctors' bias made harder
At ff the dcc bench's duty deck, 29 clock paths that now share one DAC tail bias through their own dcc_bias, stopped at its operating point with "timestep too small" at iref after source stepping failed under KLU. The default solver found it, but took 5.3 CPU minutes for a 100 ps run. With rshunt=1e12, as in the lane deck, source stepping under KLU completed in about a minute, and the deck now sets it. In the jitter bench, nodesets taken from its one-copy operating point on every node of the channel and far end made the next operating point fail by source stepping, with a time step too small at the package node. Newton finds that linear network without them, so the channel's and far end's nodes are left out of the nodesets (jitter bench, tt, schematic).

## Retimer's corrector deck lost its operating point at tt
In the sign-off run of commit e1d514c on a fresh clone, the retimer bench stopped at tt: its dcc_code deck (nine correctors on one shared ramp bias, into clk_buf) failed source stepping with a singular matrix at a corrector's code inverter and then the transient operating point at the driver's output. With rshunt=1e12, as in the lane deck, the same deck found its operating point by dynamic gmin stepping in 17 CPU s, and the deck now sets it. The retimer bench at tt then read 91.8 ps of setup and 11.9 ps of hold slack (schematic).

## Lane operating point at ss with doubled wire loads
With cwire at 0.30 fF the lane at ss failed its operating point (source stepping failed, then "timestep too small" at the package node; make wire-loads at commit e1d514c), at the trained corrector code 101, where the 1x run at code 100 had converged. Wire capacitors are open at DC, so the code was what changed, as in the earlier entry on the drivers. Trials with gmin stepping on, a 1 Gohm shunt and 200 source steps failed too, and the same deck at code 64 converged in 21 CPU s. The operating-point run now takes the duty loops' code out of reset, 64, as it takes psel at its reset value, and the four correctors and the code pins are left out of the held state, so that the transient's own operating point sets them from the trained codes. The lane at ss with doubled loads then carried 338 bits with no error (40.18 mV, 0.6252 UI, schematic, work tree after commit e1d514c).

## Forced corrector codes and bring-up
With dcc_force set, a restart ran the duty searches while the correctors took the forced codes, which read 0 out of reset, so every search saturated at code 127 and bring-up ended in fail with flags 1111 (logic bench case model_forced_restart on the earlier RTL: 16 of 226 checks failed, and the model counted 2379 windows of 0.488 UI at code 0). The searches cannot see their own codes while the force holds. Bring-up now ends done once the table is built when dcc_force is set, a search in progress stops on the next word clock, and dcc_code0 to dcc_code3 reset to 64, the loops' own code out of reset.

## Handover bench step and settle on the whole lane
At tt the handover bench on the whole lane read 42.63 mV at a 2 ps largest step, against 38.75 mV at 1 ps and 38.05 mV at 0.5 ps, so the bench runs at 1 ps with 0.5 ps after an abort. Even from the supply network's steady state, lane 2's first handover read about 6 mV deeper than later ones, and the network's 650 MHz ringing of ±1.2 mV moves each dip by about ±1 mV for several nanoseconds. The reading starts after 0.5 ns and covers two cycles, so that each half holds every lane's handover (handover bench, tt, schematic).

## Operating points of the DAC gate drive
With the slices' pulse generators driving the switch gates, every operating point of the dac bench fell back to gmin stepping, about 300 Newton iterations, and 32 copies in one deck took 41 CPU s a seed. Nodesets on every gate net and the reference node bring one copy to 16 iterations, but with all 32 copies in one deck ngspice's load time grew far faster than the 1248 nodesets, to 78 CPU s. The dac bench and the model's DAC run now hold one copy and rebuild it at each code with alterparam, 24 to 27 CPU s a corner for 20 seeds (dac bench, schematic).

## Timing table behind the routed logic
The logic's change for a forced corrector code moved the routed logic's output time by 6 to 19 ps (t_rtl 329.44, 221.46 and 155.01 ps at the slow, typical and fast corners in the flow bench of the CI run of commit 71e4c85, against 348.35, 234.60 and 161.17 ps in bench/logic_timing.csv from commit 38a48aa), and the lane benches of that run still timed their data from the old table. psel did not change, but nothing would have shown it if it had. The table is now written again from that flow run, and the flow bench compares its psel and t_rtl with the table at every corner and prints table_mismatches, which the project row timing_table holds to 0 (t_rtl within 2 ps). The slow corner's psel now sits 16.9 ps from a change to phase 0.

## Breakpoint-free sources ran away past their last point
The data loss of entries 62 and 63 came from the stimulus and not from a capture in the lane, so the explanation given there (and the reason given in "Lane at a 2.5 ps largest step") is wrong. A pwl() of time in a B-source extends its last segment, whereas a PWL source holds its last value, and the lane bench writes a point only at each change, so a bit that stops changing inside the run ended on a 20 ps edge that the B-source carried on at 33 V/ns. In the ss stimulus of commit bbdf154, d1 last changed at 15.075 ns and its inverter input reached −16.5 V by 15.57 ns. d1 followed to −6.5 V and pulled cksel below ground at its 15.43 ns edge, which stopped every first retime and gave the 56 errors in 338 bits. With a flat point 1 ns after each last point, the same deck gave 0 errors (43.405 mV against 43.388 mV with PWL sources), and on commit 71e4c85 every saved crossing matched the PWL run to 0.41 ps at 2.5 and 2 ps (copies of the lane deck at ss, schematic). The smallest margins at ss in the lane run of commit 71e4c85 are 21.8 ps of hold at the second retime of lane 3 on ph1 and 93.8 ps of setup at that of lane 0 on ph2, 16.4 and 82.9 ps of slack against the retimer bench's 15.9 and 81.1 ps, and the first retime on cksel keeps 68.1 ps of hold and 430.0 ps of setup. The lane keeps PWL sources, and a B-source stimulus would need a flat point past the stop time.

## Lane operating point on forced first frames
A lane run whose first frames differed from those of the PRBS7 seed failed its operating point at ss, with dynamic and true gmin stepping, source stepping and then the transient operating point failing at the package node of the supply network. With every frame forced to all 0, all 1 or alternating (0x555555 on even frames, 0xAAAAAA on odd ones), the operating point converged by source stepping at tt, ss and ff, and each transient found its own operating point by source stepping and reached 0.2 ns at a 2.5 ps largest step (start_zeros, start_ones and start_alternating benches, work tree on commit 1f1da0e, schematic, 113 to 142 CPU s a run with training). The first retimes and the second retimes of lanes 1 and 2 followed the frame's bits, while lane 3's second retimes, clocked by ck90, which is low at t = 0, sat with both outputs low in every pattern behind a closed window. The failing run named gmin stepping, which the present decks never try (gminsteps=0). None of the nine runs failed, so the operating point was left unchanged. The normal lane run at ss gave the same figures before and after the option was added (0 errors in 338 bits, 40.319 mV, 0.6264 UI). After the lane took its data from ck_logic and its psel, codes and cmp pins from kit cells, the nine runs were made again (tt and ff by `make lane-start` on commit b356c1c, ss in the CI run of commit 2805b8b): each reached 0.2 ns at a 2.5 ps largest step, in 113 to 145 CPU s. `make test` now runs the three patterns at ss.

## Model eye compared with the lane under ripple
The model bench chose the taps and read model_eye_height_mv with 35 mVpp of ripple on the model, while the lane bench runs the lane on a steady source, so model_error_pct compared eyes under two supply conditions. The taps are now chosen on a copy of the parameter file with ripple_amp 0, and the kept taps run once more with the ripple for eye_height_1e12_mv. The model also moves the opening and the closing edge of each window by its own ripple sensitivity (ripple_kt_open and ripple_kt_close, from the rising and falling gates of the ripple block run, −0.050 and −0.112 ps/mV at ss), where it took their mean before. At tt, ss and ff the taps and codes held, model_eye_height_mv read 39.01, 40.61 and 35.38 mV and eye_height_1e12_mv 24.18, 25.83 and 19.48 mV (24.21, 25.54 and 19.61 before), and the lane at tt read model_error_pct 0.17 % against 0.43 % (model and lane benches, work tree on commit 1f1da0e, schematic).

## Timing-table row judged at every corner
The project row timing_table was first written without a corners key, so signoff judged it at tt, ss and ff and ran the flow bench three times (984 to 990 CPU s each), and the CI run of commit 32e0467 printed 143.4 CPU minutes where the run before it printed 110.8. The flow times its own slow, typical and fast corners in one run, so the row is now judged at tt only, as the locked flow rows are, and the CI run of commit 8fe3c33 printed 113.5 CPU minutes with the same figures.

## Model far end from the lane's own deck
The model's far-end step came from one run of the lane deck's own DAC cells, pads, channel and far-end load, so an error in any of them moved the model and the lane alike, and model_agreement could not see it. The far end is now the DAC's near-end step into the pads with 50 Ω from each pin to a floating node, convolved with the channel's step from an ideal differential source in a run of its own (model_blocks.far_step). The DAC levels are read on the same 50 Ω, because on the old levels, with the channel in place, the near-end step ended at 0.9986 of the level step instead of 0.99998. At tt the composed step lay within 1.1·10⁻³ of the old one, and the pulse cursors moved by under 0.0005. Without the channel the DAC run's ripple gain ripple_ki read 0.0516 %/mV at tt against 0.0467 %/mV, and 0.0388 %/mV in a scratch copy with the floating node held to ground by 100 pF, so the pads' common-mode load sets part of it. The ripple terms are outside the lane comparison, and eye_height_1e12_mv read 24.13, 25.64 and 19.44 mV at tt, ss and ff. The step run now lasts 1.1 ns and takes 2.3 to 2.5 CPU s against 17.4 s, and the channel run 0.5 to 0.6 s. The lane at tt, ss and ff read model_error_pct 0.82, 1.36 and 0.08 % against 0.17, 0.73 and 0.11 %, with the same taps, codes and lane eye heights (model and lane benches, work tree on commit f4253de, schematic).

## Lane data timed from the bench's phase
The lane started each frame t_rtl after the bench's own phase-0 edge, but its ck_logic rises 114.6, 137.6 and 102.4 ps after that edge at tt, ss and ff (kit clock inverter, corrector and clk_buf), and the data inverters add 7.6, 9.0 and 6.3 ps of their own. So the lane's data reached the first retimes about 100 to 130 ps before the chip's would. In the ss run of commit 71e4c85 the first retime kept 68.1 ps of hold where the chip keeps about 240. The lane now times ck_logic and the data inverters on a 1.2 ns run from its operating point and then places the 24 bits' changes evenly between the flow's earliest and latest change after ck_logic. In the first runs on the work tree of commit 8ffb92d d changed 179.2 to 221.9 ps after ck_logic at tt against 179.9 to 221.5 ps in the timing table, and 0 bits were wrong at every corner (lane bench, schematic).

## psel at the retimes' clock pin
The selected phase reaches the first retimes through its corrector, clk_mux4 and a buffer that carries 24 retime clock pins, and ck_logic through one corrector and an unloaded clk_buf, so the retimes see phase k 24.1, 18.6 and 18.0 ps later than k × 125 ps after ck_logic at ss, tt and ff (lane runs on a work tree of commit 43399e9, psel 0, 0 and 3, schematic). The nearest-middle rule left this out and took only the latest change. With both margins at the clock pin psel is 0 at the slow corner (191.1 ps, where psel 1 leaves 118.3) and 3 at the typical one. At tt psel 3 then put the pin 21.3 ps late, not 18.6, because phase 3 has its own corrector code, and the lane's clock_pin_diff_ps of 2.71 ps failed the 2 ps of clock_pin_table. The table holds each corner's pin at its own psel, 172.2 ps at tt, where psel 0 leaves 161.1. The first lane runs on the new rule, still at psel 0 at tt, read first-retime margins of 160.5, 194.2 and 234.5 ps at tt, ss and ff, within 1 ps of what the rule predicts from the table.

## Reset psel and the routed logic
psel now resets to 0, which leaves at least 111.7 ps (at the fast corner), where 3 left 45.6 ps at the slow corner on the earlier rule. The reset value changed two flip-flops, and the routed logic's t_rtl moved by 2.1 to 3.6 ps (333.01, 224.08 and 157.13 ps), past the timing table's 2 ps, so the table was written again from that flow run (flow bench on the RTL of commit 43399e9, routed layout, 1046 CPU s). The logic bench's reference still took psel 3 out of reset and failed 854 of 2402 checks of prbs_reset_settings until its reset settings followed the register.

## Lane operating point at psel 0
With psel 0 in the operating-point run the default solver finished source stepping at ff but then stopped at a time step of 2.5e-26 s at vbench, while tt and ss converged. The operating-point run therefore keeps psel 3, which converged at every corner, and leaves the multiplexer and cksel free, so that the transient sets them from the trained psel (lane bench at tt, ss and ff on a work tree of commit 8ffb92d, schematic).

## Kit inverters on the corrector codes of the dcc and retimer decks
The corrector codes and psel of the dcc and retimer decks are ideal sources at the rails. With a kit inverter on vdd and a wire load on each of those nets, the retimer's rows held within 0.5 ps at tt, ss and ff, but KLU's source stepping failed on five of its decks and the default solver's repeat added up to 81 CPU s a corner. The dcc bench held at tt and ss (ui_spread_dcc 4.209 and 5.886 ps), but at ff the duty deck, 29 copies with 870 inverters, lost its operating point by source stepping with a singular matrix in a multiplexer and then a time step too small at iref. With the code or the psel inverters alone it converged, and neither a .nodeset on the 870 driven nets, nor 20 source steps, nor inverter inputs tied to the rails made both converge at tt and ff (inputs on the rails converged at ff and then failed at tt). Which retimer decks fell back to the default solver moved with rshunt and with the inputs on the rails, so no option fixed them. The decks keep their ideal static sources, and the lane, the jitter and the handover decks drive psel and the codes through kit inverters on the die supply (dcc and retimer benches on a branch of commit 8ffb92d, schematic).

## Handover dip met with a shared window gate, weight-scaled drivers and cross capacitors
With junction areas on every device the whole lane dipped 39.0, 35.2 and 38.2 mV at a handover at tt, ss and ff, and its gates crossed at 0.49 to 0.56 V with the weight-8 gates 2.2 ps (rise) and 3.4 ps (fall) behind the weight-1 gates at v_on (handover bench, schematic, commit 17b87ab). Scaling each slice's own window and gate ANDs with its weight put 31 units of window gate on every phase, and the skew grew to 11 ps; scaling by the square root of the weight left 7 ps. The windows are now made once a lane, by one window gate that feeds the switch drivers of all six slices, and each driver is scaled exactly with its cell's weight (logic, stack and drive equal to the weight), so every unit of switch gate sees the same driver and the skew fell to 0.4 ps at tt. What was left of the dip was gate charge: the opening gate kicks the output and the tail up before the closing gate takes them down. Widening the overlap in the window gate alone moved the dip from 111 mV (windows of 120.6 ps at v_on) through 44, 30 and 16.7 mV to 9.8 mV (128.4 ps) and back up to 11.6 mV (129.4 ps) at tt. Cross capacitors from each switch gate to the other output, which kick both outputs alike, then gave 11.8, 7.9 and 6.1 mV at 0.55, 0.3 and 0.2 fF a unit. The corrector codes of the first runs came from a phase-load run that still held the old window gates, so their windows were 1 to 2 ps wider than the present lane's: with the load run corrected the 45p and 66n window gate dipped 15.4, 17.8 and 21.8 mV at tt, ss and ff. The window gate now has 42 pull-up and 70 stack fins, which left 4.2, 4.5 and 6.9 mV at tt, ss and ff with windows of 128.4 to 129.8 ps at v_on; 72 stack fins read 3.5 to 5.1 mV but a dcc spread of 8.03 ps at ss at vdd/2, and 64 fins 10.9 mV at tt and 15.0 mV at ff. Runs: handover and dcc benches, schematic, on scratch copies of the work tree between commits 53627f4 and 1ae2a81.

## v_on below the plan's estimate
A DC run of one weight-8 cell with its bias and pads, its measured gate driven by its own pulse_and whose supply is swept, reads v_on at 0.339, 0.363 and 0.319 V at tt, ss and ff (lane, dcc and handover benches, release check of commit 91c5623, schematic), below the plan's 0.45 to 0.55 V. At v_on the tail node is at about 0.05 V, so the tail device has left saturation and one switch carries half of the tail current with little gate drive. A weight-1 scratch copy of the deck, not kept, read within 1 mV of these at every corner. The first version of the deck gave the swept driver logic and drive 8 with a stack of 1, and at ss its NAND could not pull down against eight times the pull-up, so the gate never followed the sweep and the dcc bench stopped; the driver now takes the stack of its weight as well, and a test fails any sized pulse_and that leaves out one of its three sizes.

## Crossed corners after the junction areas
The crossed corners had last been run at commit 65541be, before the junction areas. At commit 91c5623 six runs stopped on an operating point (`make crossed-corners`, schematic). The corrector's duty deck of the dcc bench found none at ss_cold and ff_passive_hi, and the corrector sweep of the retimer bench none at ss_cold and ss_passive_lo, with a singular matrix at the corrector's switched capacitor node c1_n and then a failed transient operating point. The dcc and retimer benches stop the same way at ss_cold on commit 17b87ab, so these decks lost their operating point with the junction areas, not with the new pulse generator. The lane's steady start behind the handover and jitter benches found none at ff_passive_hi (singular matrix at a bench phase driver, then the package node of the supply network), where commit 17b87ab's converged, so that failure came with the shared window gates. None of these decks is run at a crossing in CI, and the three are not mended yet. The lane at ss_cold and ff_hot_low carried its 338 bits with no error and met every row but clock_pin_table (2.78 and 3.12 ps against 2 ps), because the timing table holds the flow's delays at the locked corners only.

## gate_skew at doubled wire load
At 2x wire load the weight-8 gates cross 1.185 ps ahead of the weight-1 gates at ss, against the project row's 1 ps (0.763 ps at 1x; `make wire-loads` at commit 91c5623). Every gate net carries the same wire estimate, which is a larger share of the weight-1 driver's load, so the extra wire slows the weight-1 gates most. Not mended yet; a weight-1 driver a little larger than its weight would take the skew back at both loads.

## Flow threads under signoff
flow/run_flow.sh first took its thread count from plain nproc, and the flow bench still ran every step on one thread, because signoff starts each command bench with OMP_NUM_THREADS=1 and GNU nproc obeys it (flow bench, `signoff sim` at commit 10ff5e0). The script now reads nproc with OMP_NUM_THREADS and OMP_THREAD_LIMIT taken out of its environment, which still follows taskset. On 1, 2 and 4 threads the routed result and every printed figure were the same (doc/flow.md).
