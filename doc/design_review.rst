.. ----------------------------------------------------------------------------
.. design_review.rst  Findings of the plan's design review
.. ----------------------------------------------------------------------------

Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below gives the failing case, its severity, the fix or the reason
for none, and the test or run that covers it. Findings marked "not built yet"
stand for parts that have no circuit, logic or bench so far, and each of them
has a row in signoff/pending.

1. Findings
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At ss a 4-fin comparator pair has 10.6 mV offset sigma (4 ps of duty).
       ngspice adds no noise, so inside the offset the two chopped decisions
       always disagree and an alternating search stops anywhere in that zone,
       which gives 10 to 14 ps of four-phase spread.
     - high
     - The logic runs the search once in each chop state and loads the mean
       of the two codes.
     - Logic bench cases model_offset_plus_20mv and model_offset_minus_20mv:
       done, each loaded code equal to the offset-free code (RTL and model in
       Icarus). The dcc bench with 10 seeds at every corner: no seed flagged,
       chopped codes up to 20 apart, loaded codes within 1.3 codes of the
       50 % code on transistors (commit 2d9b0cb).
   * - DR-2
     - A closed-loop search on transistors costs about 20 CPU minutes a seed
       and corner, and the planned corrector bench left out the pulse
       generators, whose mismatch adds about 1.3 ps sigma a window.
     - high
     - Per seed, the duty at a few codes and both chopped trip points are
       simulated, the logic's searches run on those figures, and the 48
       windows are read in one transient of the clock path and pulse
       generators.
     - The dcc bench at every corner (rows ui_spread_dcc and dcc_seeds):
       4.754, 6.125 and 3.929 ps at tt, ss and ff, 8.5 to 10.3 CPU minutes
       a corner for 10 seeds (commit 2d9b0cb). The make target
       dcc-closed-loop at tt without mismatch: code 84 on every phase
       against 83 on the model (commit 400bf80); the two-seed check was not
       run.
   * - DR-3
     - 63 steps of 1.5 ps cannot cover 40 to 60 % duty, a 45 % input needs
       code 57 to 62 of 63 at ff, and a mid code puts 200 to 230 ps on the
       window-closing edge at ss (7 to 9 ps of added jitter).
     - high
     - dcc_buf has a 7-bit code, code 0 the least delay, sized for 42 to 56 %
       at ff and steps of at most 1.2 ps at ss.
     - The jitter bench at every corner (row added_jitter): 5.30, 7.95 and
       3.61 ps at tt, ss and ff, rising and falling edges printed apart, and
       a window-closing path of 136.4 ps at ss (commit 7a30325). The dcc
       bench: worst step 1.035 ps at ss, headroom 16.1 and 9.6 codes at ff
       for a 42 and a 56 % input (commit 2d9b0cb).
   * - DR-4
     - One code moves an inner level by 0.2 of RLM, and 3 to 6 % unit sigma
       gives a worst-seed RLM of 0.918 to 0.931 at span 30.
     - high
     - DAC units sized for 3 % current sigma or less, and a trim over all
       four codes and spans 27 to 31.
     - Unit sizing in dac_cell, and the dac bench with 20 seeds at every
       corner (rows rlm, dac_seeds, deemphasis): trimmed RLM 0.9783, 0.9821
       and 0.9748 at tt, ss and ff, span 27 the smallest chosen, each seed's
       span, codes and RLM printed (commit 28e1c5e). The lane and model
       benches use the map that the trim finds on the model's levels.
   * - DR-5
     - At ss, psel 1, lane 0 samples 125 ps after the first retime, and
       multiplexer, buffer, clock-to-output, inverter and setup add to 127 to
       146 ps, so one symbol in four is wrong.
     - high
     - clk_mux4 selects the raw phase ahead of a buffer equal to clk_buf, and
       the first retime hands q and qb to the second with no inverter.
     - The retimer bench at every corner, psel 0 to 3 (rows retimer_latency,
       retimer_setup and retimer_hold): no lane off the table, worst setup
       slack 95.4 ps at ss, worst hold slack 5.9 ps at ff (commit 35ab2d4).
   * - DR-6
     - Seven stages of 2-fin devices give 1.2 ps sigma of rising-edge skew a
       path, which the duty loop cannot see, and 7.1 ps of spread over 10
       seeds.
     - medium
     - Every clock-path device has at least 8 fins.
     - Sizes in clk_buf, dcc_buf, clk_mux4, pulse_and and the clocked devices
       of tspc_dff. The dcc bench's windows carry the rising-edge skew of
       every seed (up to 2.75 ps between paths at ss), and its case with
       5 ps on phase 1 gives a spread of 10.03 to 10.11 ps (reported).
   * - DR-7
     - The planted corrector fault ends the search after its steps, bring-up
       reads about 150 word clocks and passes, and a failed .meas keeps the
       previous value.
     - high
     - Bring-up counts only when every loop ends in range with no flag. A
       failed .meas, an abort or an unparsed log fails its run.
     - The lane, channel and retimer benches fail on any ngspice error, abort
       or failed measure (tests in test_measure.py and test_channel.py). The
       model bench prints 8192 word clocks unless bring-up ends done with no
       flag (tests in test_model_bench.py), and the planted corrector fault
       (the ramp source's gate on vss in place of its bias) reads 8192 at tt,
       ss and ff (schematic).
   * - DR-8
     - With every phase low at the operating point, 12 mA steps on into the
       supply network and moves edges by 2 to 3 ps at 11 ns, and a 160-symbol
       run compares only 254 bits.
     - medium
     - One window is open at t = 0, the first 8 ns are not compared, and the
       run lasts 224 symbols.
     - The lane bench prints bits_compared and eye_width_change_ui, the
       change of eye width when 40 more symbols are dropped. The first lane
       gave 0.000, 0.000 and 0.019 UI at tt, ss and ff (commit 78a6a5e),
       which DR-16 showed to be a window shorter than a PRBS7 period. The
       lane now starts from an operating point with the DAC current flowing,
       skips 4 ns and compares 338 bits; the change is in the datasheet's
       results section.
   * - DR-9
     - Two wording slips in the timing section of the plan.
     - low
     - Corrected in the plan.
     - Nothing to test.

2. Cases from a second reading of the plan
------------------------------------------

Two more cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - With 45 % input duty and no correction, all four windows are 100 ps
       wide, so a spread taken only among the windows reads 0 ps and passes
       the 8 ps limit. Any error common to every window hides the same way.
     - high
     - The UI-width spread is taken over the measured widths together with
       the ideal 125 ps.
     - measure.ui_spread and its test with four 100 ps windows reading 25 ps.
       The dcc bench takes its worst seed's spread with the same function.
   * - R2-2
     - If the comparator restores the chop polarity itself and the logic
       inverts the chopped decision again, the second search runs the wrong
       way (at ff, 45 % input, the mean of 100 and 0 is loaded, about 27 ps
       wrong).
     - high
     - cmp[3:0] is the raw decision, inverted while chop is 1, and only the
       logic restores it.
     - The comparator bench checks the raw decision in both chop states at
       tt, ss and ff (project row comparator_polarity, 0 errors, schematic),
       and the planted logic fault (decision not inverted in the chopped
       phase) fails the logic bench.

3. Second round: the first lane, the logic and the model
--------------------------------------------------------

The first lane's netlists, waveforms and figures, and the plan's sections on
the logic, the model and the CI budget, were read once more by a reviewer with
no part in them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-10
     - A 10 mV comparator offset puts the two chopped codes about 24 codes
       apart, so a flag on their distance fails ordinary lanes whose mean
       code is right.
     - high
     - A loop flags only when a search ends at code 0 or 127 with its last
       decision still pointing outwards.
     - Logic bench: the stand-in case with the two codes 30 apart ends done,
       and the ±20 mV model cases end done with the offset-free code.
   * - DR-11
     - A model with no retimer latency sends the logic's aligned lanes out of
       order at psel 0, 2 and 3.
     - high
     - The model applies the retimers' latency a(i) from psel.
     - Logic bench cases model_symbols_psel0 to psel3: every far-end symbol
       on the model matches the PRBS7 and Gray reference.
   * - DR-12
     - At 28 CPU minutes a corner the lane alone takes 84 CPU minutes of CI.
     - medium
     - Every bench prints cpu_seconds, .ci/run prints the run's CPU minutes,
       and the lane's step and solver settings were checked against the 1 ps
       run.
     - Lane bench and doc/notes.md (the speed-up attempts and their
       comparison).
   * - DR-13
     - A comparator in the model that follows the code at once hides a settle
       counter on the wrong clock.
     - medium
     - The model's sense has two poles with the time constant of the
       duty_sense run, and its comparator latches on cmp_clk.
     - Logic bench: model_ss_settle16 ends within one code of the long-settle
       run, and model_settle2 does not end done with the right codes.
   * - DR-14
     - A corrector fault that breaks monotonicity stops the model at an
       assertion, and a crash catches nothing.
     - medium
     - The planted fault keeps the code monotonic: first every switched load
       at half its size, and since the current-source ramp, whose range half
       the loads still cover, the ramp source's gate wired to vss in place of
       its bias.
     - Fault entry fails = "spec:bringup": bring-up on the model reads 8192
       at tt, ss and ff (schematic).
   * - DR-15
     - With the switch gates of a handover crossing at mid-supply the tail
       starves and the near-end pad dips.
     - high
     - One window gate a lane, whose strong stack and weak pull-ups make
       the opening edge lead, so adjacent gates cross at 0.53 to 0.67 V,
       above v_on, and 0.2 fF a unit from each switch gate to the other
       output. The UI widths are read at v_on (DR-17).
     - Handover bench (project row handover_dip, at most 10 mV): 4.176,
       4.533 and 6.911 mV at tt, ss and ff, gate crossings printed
       (release check of commit 91c5623 on a fresh clone). The earlier
       attempts are in doc/attempts.
   * - DR-16
     - Dropping 40 more symbols of a 159-symbol window leaves less than a
       PRBS7 period, so the settling check measures missing patterns.
     - low
     - The check compares two windows that each hold a whole PRBS7 period,
       and the lane prints the peak-to-peak die supply after the skip.
     - Lane bench figures eye_width_change_ui and supply_pp_mv at every
       corner.

4. Third round: junction areas and the closing edge
---------------------------------------------------

The third round read the released lane (commit 82c8c11) against the
specification's rule on junction areas and against the margin of its
tightest row, and the benches behind the rows against the rule on drivers
and loads. The findings below are fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-17
     - UI widths were read at vdd/2, while a switch carries half of its
       cell's tail only above v_on, so the width row judged the windows
       away from where the tail changes hands.
     - high
     - Every UI width is read at v_on of the corner, with the ideal 125 ps
       kept in the spread. The lane and dcc benches first measure v_on from
       a DC run of one weight-8 cell with its bias and pads, its gate swept
       by its own pulse_and (bench/v_on.sp): 0.339, 0.363 and 0.319 V at
       tt, ss and ff, below the review's 0.45 to 0.55 V, because the tail
       node falls to about 0.05 V and the tail leaves saturation.
     - tests/test_measure.py: v_on of a known sweep, and a missing,
       garbled or never-half sweep or one that ends away from vdd fails;
       four 100 ps windows at v_on read 25 ps, windows that meet at v_on
       0 ps and windows that overlap by 3 ps 3 ps, through pair_widths,
       folded_widths and ui_widths; a gate that never reaches v_on fails.
       Lane and dcc benches at tt, ss and ff print v_on_v (0.339, 0.363
       and 0.319 V) and read ui_spread_lane 3.638, 3.432 and 3.552 ps and
       ui_spread_dcc 5.638, 7.165 and 5.543 ps at v_on (release check of
       commit 91c5623 on a fresh clone).
   * - DR-18
     - No device carried its junction areas, and the ASAP7 cards set no
       junction capacitance of their own, so a 20-fin drain showed 0.23 fF
       in place of about 0.74 fF and every switch, TSPC and corrector node
       was light.
     - high
     - tools/netlist.py writes ASEJ, ADEJ, PSEJ and PDEJ on every device
       from its fin count (27 nm a fin, 34 nm of diffusion), and a stack
       of two devices shares its middle region. tools/kitcells.py gives the
       kit cells of the benches the same areas.
     - tests/test_netlist.py and tests/test_kitcells.py: every device of
       every built and bench netlist carries the four values, one device
       against a hand computation, a line without them fails. bench/junction.py
       (`make junction-caps`, commit e1d514c): 0.2256 fF without and
       0.7352 fF with areas for a 20-fin slvt, lvt or rvt device, 0.2044
       and 0.7141 fF for sram. Every row at tt, ss and ff in the sign-off
       run of commit 8c5e607 on a fresh clone, and at doubled wire load
       (doc/wire_loads.md).
   * - DR-19
     - 35 mVpp at 200 MHz moved the closing switch-gate edges by 7.957 ps
       at ss against the 8 ps row, because the corrector's ramp pull-up
       was a switched pfet whose current follows vdd.
     - high
     - The ramp is charged by a 58-fin pfet current source whose gate
       follows vdd through dcc_bias, a diode fed by a mirror of the DAC's
       tail bias and held to vdd by 1 pF, so the ramp's current no longer
       follows the supply. The clock buffers were not tapered, because the
       closing edge alone brought the row inside the plan's 6 ps.
     - Jitter bench, whole lane at code 31 with its six slices, one ripple
       period from the network's steady state: 1.382, 4.377 and 0.997 ps
       at tt, ss and ff (sign-off run of commit 8c5e607 on a fresh clone),
       and 1.393, 4.707 and 1.116 ps at doubled wire load (doc/wire_loads.md).
       The closing path at ss is 186 ps, past the 150 ps of DR-3, but its
       delay no longer follows the supply.
   * - DR-27
     - Junction areas took the added jitter to 8.661 ps at ss, a 152.5 ps
       closing path, and left the corrector little range for a 56 % input
       at ff.
     - high
     - The junction areas, the current-source ramp and a corrector with
       re-sized loads and switches landed in one change (commit e1d514c).
     - dcc bench at every corner (sign-off run of commit 8c5e607 on a fresh
       clone): at ff 11.0 codes of headroom for a 56 % input and 57.7 for a
       42 % input, the largest step at ss 1.045 ps, ui_spread_dcc 4.887,
       5.834 and 3.870 ps at tt, ss and ff. At doubled wire load 11.3 codes
       at ff, a step of 1.140 ps at ss and 4.608, 5.754 and 3.655 ps. The
       jitter figures of DR-19.
   * - DR-20
     - One switch driver size served cells of weight 1 to 8, so the
       weight-8 gates rose 2.8 to 3.2 ps after the weight-1 gates of the
       same lane at vdd/2.
     - medium
     - One window gate a lane feeds every slice, and each switch driver
       takes logic, stack and drive equal to its cell's weight, so every
       unit of switch gate sees the same driver. Project row gate_skew (at
       most 1 ps) reads the largest crossing-time difference at v_on
       between the weight-1 gates and the weight-8 gates of one lane, over
       every edge both make in the same window.
     - Lane bench figure gate_skew_ps: 0.513, 0.763 and 0.400 ps at tt, ss
       and ff (release check of commit 91c5623 on a fresh clone); 1.185 ps
       at ss with doubled wire loads (doc/wire_loads.md).
       tests/test_measure.py: a known skew of either sign, rising and
       falling edges apart, edges of one gate only left unpaired, no common
       edge fails. tests/test_lane_deck.py: every copy of the window gate
       has the lane's sizes, and every sized pulse_and sets all three.
   * - DR-21
     - The handover bench drove 23 of the 31 units through E-sources copied
       from one cell's gates and five slices' clock load through F-sources,
       and the dcc trip runs drove cmp_clk and chop through B-source
       inverters.
     - high
     - The handover bench runs the whole lane at code 31, every unit from
       its own slice's pulse generators and the phases through the clock
       path at the corrector's 50 % code. cmp_clk and chop reach the
       comparators through kit inverters in the dcc trip runs, the lane,
       the jitter bench and the handover bench, on the die supply where the
       logic sits. The static logic inputs of the lane and of the dcc decks
       (psel and the corrector codes) are still ideal sources at the rails.
     - tests/test_bench_sources.py fails on an E, F, G, H, B, S or W element
       in any bench deck and on such a line written by a bench script. The
       handover bench at tt, ss and ff (38.75, 35.87 and 38.18 mV, .ci/run
       on a fresh clone of commit 71e4c85). With the kit
       drivers the dcc bench's trip points moved by up to 0.36 mV at ff and
       ui_spread_dcc read 4.887, 5.834 and 3.870 ps at tt, ss and ff, as
       with the B-sources (work tree on commit 8c5e607).
   * - DR-22
     - The model's far end is a step of the lane deck's own cells, pads,
       channel and far-end load, so an error in any of them moves both
       sides of the comparison, and the model's compared eye carried 35 mVpp
       of ripple while the lane runs on a steady source.
     - high
     - The taps are chosen and the compared eye is read on a steady supply,
       and the kept taps run once more with the ripple for the estimate at
       1e-12. The opening and closing window edges take their own ripple
       sensitivities. The far end is now the DAC's near-end step into the
       channel's 50 ohm a pin, convolved with the channel's step from an
       ideal source in a run of its own, and the DAC levels are read on the
       same 50 ohm.
     - tests/test_model.py: each window edge moves by its own sensitivity,
       and the test fails with the two swapped (run once on a scratch copy).
       tests/test_model_blocks.py: the composition against the two-pole
       closed form, where a shift by one sample or a factor of 2 misses by
       more than ten times the tolerance. Row model_agreement at tt, ss and
       ff, 1.07, 1.47 and 0.27 % (.ci/run on a fresh clone of commit
       00dc5b6).
   * - DR-23
     - The lane started each frame t_rtl after the bench's input phase,
       100 to 130 ps before the logic's own clock, psel took the phase
       nearest the window's middle from the latest change alone and without
       the clock path, its reset value 3 left 45.6 ps at the slow corner,
       inside the SDC's 50 ps, and nothing compared the timing table with
       the flow.
     - high
     - The lane times its ck_logic and data inverters on a short run and
       then places each bit's change between the flow's earliest and latest
       change after ck_logic. psel takes the larger of its margins to both
       ends of the data window at the first retimes' clock pin, with that
       pin's delay after ck_logic from the lane (clock_pin_ps in
       bench/logic_timing.csv). psel resets to 0. The flow bench chooses
       psel from its own timing and the table's clock pins and counts the
       corners that differ from the table.
     - Lane rows retime_margin (at least 50 ps) and clock_pin_table (within
       2 ps of the table) at tt, ss and ff, flow rows timing_table (0) and
       reset_psel (at least 50 ps). In .ci/run on a fresh clone of commit
       00dc5b6 the first retimes kept 171.6, 190.7 and 235.2 ps at tt, ss
       and ff, the clock pins matched the table to 0.01 ps, no flow corner
       differed from the table, and psel 0 kept 111.6 ps at its worst
       corner. tests/test_stimulus.py and
       tests/test_flow_bench.py (both margins, the clock pin, a tie),
       tests/test_measure.py and tests/test_lane_deck.py (setup and hold
       told apart on known edges), tests/test_logic_timing.py (a table whose
       psel or margin breaks the rule fails). The lane's operating point on
       all-0, all-1 and alternating first frames at ss in .ci/run.
   * - DR-24
     - Fresh-clone CI runs took up to 209 CPU minutes on a shared machine
       and 61.7 minutes on 2 cores, and the repairs add to both.
     - medium
     - .ci/run prints its CPU and wall minutes on every exit, and the
       budget is 150 CPU minutes. The flow's long steps use the cores
       that nproc reports, up to four. No 2-core run of the present design
       was made.
     - .ci/run on a fresh clone of commit 91c5623: 128.7 CPU minutes in 28.2
       minutes of wall time, beside a release check, and of commit dd5e4d5
       alone on the machine 125.4 CPU minutes in 23.9 minutes (datasheet,
       section 14). Flow bench on 1, 2 and 4 threads (doc/flow.md): the
       same routed result and figures.
   * - DR-26
     - The 150-minute budget was not reached by the costs then measured,
       real loads add to it, and the single-threaded flow ended the run
       alone.
     - high
     - The flow runs its long steps on up to four cores (NUM_CORES from
       nproc, with OMP_NUM_THREADS that signoff sets taken out), and .ci/run
       prints its wall time beside its CPU time. The lane's run length was
       kept at 338 bits, because the budget held.
     - .ci/run on a fresh clone of commit 91c5623: 128.7 CPU minutes in
       28.2 minutes of wall time, with each bench's CPU seconds in the datasheet's CPU table (section 14).
   * - DR-25
     - With dcc_force set, a restart ran the searches while the correctors
       took the forced codes, so every search saturated and bring-up ended
       in fail.
     - low
     - With dcc_force set bring-up runs no search and ends done once the
       table is built, and a search in progress stops on the next word
       clock.
     - Logic bench cases model_forced_restart (force after reset without a
       code write, then restart) and forced_during_search. On the earlier
       RTL they failed 16 of 226 and 17 of 239 checks.
   * - DR-28
     - Reading the widths at v_on fails the spread rows unless the overlap
       lands with it.
     - medium
     - The reading at v_on lands together with the pulse generator whose
       window gate makes adjacent switch gates cross above v_on, and v_on
       is measured at each corner by the bench that reads the widths.
     - The measurement tests of DR-17, and ui_spread_lane, ui_spread_dcc
       and handover_dip met at tt, ss and ff in one run (release check of
       commit 91c5623 on a fresh clone, figures under DR-15 and DR-17).
   * - DR-29
     - Forcing the corrector codes after reset, at their reset value 0,
       stopped the model at its 0.5 UI window assertion.
     - medium
     - The code registers reset to 64. The model stops only on a window of
       0 UI or less or over 1.5 UI, and counts every window under 0.5 UI
       and prints the count and the shortest (model_narrow_windows,
       model_shortest_window_ui). The logic bench fails a model case with
       such a window, and the model bench stops with an error.
     - Model self-tests in tests/test_model.py (a window of 0.416 UI counted
       without a stop, one of −5 ps stopped), tb_registers (reset value 64),
       and model_forced_restart of DR-25.
   * - DR-30
     - The dac bench, behind the RLM and de-emphasis rows, and the model's
       DAC run held the switch gates from ideal sources and B-sources.
     - medium
     - Both drive lane 0's switch gates from the slices' own pulse_and
       pairs, with the phases and data bits held by kit inverters, one
       operating point a code on one copy of the DAC.
     - The dac bench at tt, ss and ff (RLM after trim 0.9783, 0.9822 and
       0.9748, de-emphasis 5.585, 5.577 and 5.557 dB, .ci/run on a fresh
       clone of commit 71e4c85) and the model bench at tt, ss and ff, and
       tests/test_bench_sources.py.
   * - DR-31
     - Eye width given without its reading (best level per phase); window
       overlap claimed at every temperature, though codes are held from
       bring-up.
     - low
     - Width defined; overlap stated for the bring-up temperature.
     - Documents only; nothing to test.
