# Duty correction and UI widths

This section covers the four duty loops with mismatch: the corrector's range and step, the chopped trip points of each phase's comparator, the codes that the logic's searches load, and the widths of the 48 windows at the DAC switch gates. Every figure comes from the dcc bench on the schematic (dcc_buf, clk_buf, clk_mux4, pulse_and, duty_sense, strongarm, dac_cell, dac_bias and tspc_dff xschem leaves, the hand-written clock_path and term_pad levels), in the sign-off run of commit 8c5e607 on a fresh clone.

## What the bench measures

A closed loop on transistors costs about 300 ns of clock path a search, so the bench splits each seed's loop into its parts. Per seed it measures the corrector's duty at two codes on each phase, both chopped trip points of each phase's comparator, runs the logic's own two searches on the model with those figures, and reads the 48 windows in one transient at the codes that the logic loaded.

| Step | Deck | What it holds | Read |
|---|---|---|---|
| Switch threshold | v_on.sp | One weight-8 DAC cell with its bias and pads, one switch gate swept by its own driver's supply | v_on |
| Nominal blocks | model_load, comparator | The model bench's clock-load run and the comparator's sense run at the corner, without mismatch | Clock load of six slices, sense time constant. The model's DAC and far end are a stand-in, which the duty loops never see |
| Corrector duty | dcc_duty.sp | Nine nominal clock paths and two per seed, all four phases switching together from one ideal 45 % source, each phase loaded by six slices' gates and retimes as capacitors | Duty of each phase's first high pulse at vdd/2 |
| Nominal windows | dcc_windows.sp | The clock path, the pulse generators of six slices, the six DAC cells with bias and pads, and the four duty senses, without mismatch, at the nominal 50 % code | Each phase's high time, against the duty run at the same code |
| Trip points | dcc_trip.sp | Every seed's four duty senses and comparators | Sense difference where the raw decision flips, chop 0 and chop 1 |
| Searches | tb_model_lane.sv | tx_logic on tx_model, one parameter file a seed | Both chopped codes, the loaded code and the range flag of each phase |
| Windows | dcc_windows.sp | The seed's clock path, pulse generators and senses at the loaded codes | Width of each switch gate's pulse at v_on, each phase's high time at vdd/2 |
| Skew | dcc_windows.sp | The nominal part at the nominal code, input phase 1 late by 5 ps | Widths, against the nominal run |

Mismatch is a threshold offset (delvtrand) on every device of the clock path, the pulse generators, the duty senses and the comparators, 842 devices a seed, with a sigma of 15 mV for one fin divided by the square root of the fin count. The bench flattens the part once and draws the offsets of seeds 1 to 10 from numpy's PCG64 generator, one value a device in the order of expansion, then splits the flat part into a clock path, the pulse generators, the senses and the comparators. Each deck instantiates the pieces it needs, so a seed carries the same offsets in every deck. The DAC cells, the DAC bias and the retimes carry no mismatch, as they only load the windows.

### Corrector table

The nominal copies measure every eighth code and the code below each, where the weighted loads carry, each phase referred to its own code 0. The table of added high time against code is linear between the measured codes, and the worst step is the largest added high time a code between neighbouring measured codes. The range is the duty at code 0 and at code 127. The headroom for another input duty takes the input's duty to move the corrected phase's duty one for one: for a 42 % input it is the codes left above the code that reaches 50 %, and for a 56 % input the codes below it.

Each seed measures codes 40 and 104 on every phase, which bracket the 50 % codes of about 57, 74 and 96 at ff, tt and ss. Per phase the duty is fitted as an offset plus a gain times the nominal table, through both codes. The model holds one table for all four phases, so a seed's table is the nominal table times the mean gain, and each phase's input duty is set so that the model crosses 50 % at the code where that phase crosses it.

The duty run loads each phase with capacitors and switches the four phases together, while in the lane each phase drives real gates whose other inputs move at their own times. The nominal windows run reads each phase's high time at the nominal 50 % code, and its difference from the duty run at the same code (the load bias) is added to every seed's fit, so that the searches aim at the phase as the windows run shows it.

### Trip points and searches

The trip runs use the comparator bisection of tools/comparator_runs.py, with all 40 comparators of the ten seeds in one deck. Each run presets both poles of every sense by .ic, fires cmp_clk once at 30 ps and reads the raw cmp 150 ps later, eight steps from ±51.2 mV to 0.4 mV in each chop state. cmp_clk and chop reach each seed's four comparators through one kit inverter each (INVx2) on the supply, as the logic's outputs reach the lane's four. A trip is the sense difference at the edge where the decision, cmp XOR chop, flips. The runs start from the presets without an operating point, so the comparators settle in the first 30 ps, and the difference is read at the edge after that. Because the poles are preset, a trip leaves out what the sense's own inverter does to the averages. Its offsets act only in the windows run, where the sense is a load.

Each seed's parameter file holds its corrector and both trip points of each phase. The sense time constant comes from the nominal run, as the sense's resistors and capacitors carry no mismatch. The DAC levels and the far-end step play no part in bring-up and come from the nominal block runs at the corner, and the supply ripple is off. tx_logic then runs bring-up from reset on tx_model in Icarus with the reset settings (settle 16 word clocks).

### Windows

The windows deck holds the seed's clock path, the window and gate ANDs of six slices with both data inputs at 1, so that both gates of every lane pulse in each cycle, the six DAC cells with their bias and pads as the gates' loads, and the four duty senses on the phases. The retimes are capacitors on the phases and on the retime select. The input phases are ideal 45 % sources with 20 ps edges, phase k rising at k·125 ps − 60 ps. Each gate is read on its first whole pulse that rises after 355 ps, since the first rise of a phase that sat low at the operating point comes up to 0.4 ps early. Later cycles move a window by less than 0.07 ps. Each width is read where the gate crosses v_on, the gate voltage at which one switch carries half of its cell's tail current. The bench measures v_on first, at its own corner, from a DC run of one weight-8 cell with its pads. It is 0.339, 0.363 and 0.319 V at tt, ss and ff, and the datasheet (section 4) names the runs. ui_spread is the peak-to-peak of the 48 widths with the ideal 125 ps among them, and the worst seed gives the row's figure. The residual duty is each phase's high time less 250 ps in the same run.

## Results

The table gives the worst of 10 seeds at each corner from the dcc bench in the release check of commit 91c5623 on a fresh clone (schematic, junction areas on every device, widths at v_on).

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| UI-width spread at v_on, worst of 10 seeds (ui_spread_ps) | 5.638 ps | 7.165 ps | 5.543 ps | ≤ 8 ps (plan budget 5 ps) |
| Worst seed | 5 | 6 | 6 |  |
| v_on (v_on_v) | 0.339 V | 0.363 V | 0.319 V |  |
| Narrowest and widest window at v_on over the seeds | 126.75 to 130.64 ps | 127.07 to 132.16 ps | 126.69 to 130.54 ps |  |
| Spread without mismatch at the nominal 50 % code | 4.672 ps | 5.173 ps | 4.975 ps | reported |
| Seeds with a range flag, bring-up on the model | 0, 273 word clocks | 0, 273 word clocks | 0, 273 word clocks | 0 |
| Loaded codes over the seeds and phases | 57 to 79 | 83 to 98 | 40 to 62 |  |
| Loaded code less the 50 % code on transistors | −0.90 to 0.47 | −1.13 to 1.05 | −0.98 to 0.28 | within one code |
| Largest distance between the two chopped codes | 11 | 13 | 9 | not flagged |
| Trip points over the 40 comparators, both chop states | −16.1 to 15.3 mV | −16.7 to 16.2 mV | −16.2 to 15.4 mV | reported |
| Residual duty over the seeds and phases | −0.97 to 0.33 ps | −0.85 to 0.91 ps | −1.19 to 0.52 ps | reported |
| Corrected duty at code 0 and code 127, 45 % input | 35.03 %, 60.63 % | 32.37 %, 55.66 % | 36.44 %, 66.48 % | 50 % inside |
| Added high time at code 127 (range_ps) | 128.01 ps | 116.47 ps | 150.21 ps |  |
| Worst step (step_max_ps), from code | 1.102 ps, 40 | 1.045 ps, 16 | 1.511 ps, 63 | ≤ 1.2 ps at ss |
| Nominal 50 % code | 73 | 94 | 57 |  |
| Headroom for a 42 % input | 38.8 codes | 15.6 codes | 58.0 codes | ≥ 8 at ff |
| Headroom for a 56 % input | 18.8 codes | 33.4 codes | 10.7 codes | ≥ 8 at ff |
| Load bias, phases 0 to 3 | 0.54, 0.10, 0.11, 0.44 ps | 0.57, −0.14, −0.14, 0.53 ps | 0.94, 0.62, 0.65, 0.80 ps |  |
| Raw cmp above the trip: chop 0 lowest, chop 1 highest | 0.700 V, 0.000 V | 0.665 V, 0.000 V | 0.735 V, 0.000 V | high, then low |
| Phase 1 late by 5 ps: spread | 9.486 ps | 9.497 ps | 9.660 ps | reported |
| Phase 1 late by 5 ps: lane 1 and lane 2 width change | −4.94, +4.91 ps | −5.11, +4.89 ps | −5.05, +4.86 ps |  |
| Runs again at 1 ps after an abort | 0 | 0 | 0 |  |
| CPU seconds: blocks, duty, nominal and skew, trip, logic, windows | 3, 69, 18, 60, 7, 84 | 2, 60, 15, 57, 7, 72 | 2, 75, 19, 62, 6, 89 |  |
| CPU seconds (cpu_seconds) | 242 | 214 | 256 |  |

The row is met at every corner, and the worst seed at ss lies 2.2 ps past the plan's 5 ps budget and 0.8 ps inside the row. Three parts add up in it. Without mismatch the spread is already 4.7 to 5.2 ps at v_on, because the window gate overlaps adjacent windows so that the gates of a handover cross above v_on (datasheet, section 14), and they differ with the weight of the DAC cell that each slice drives. Mismatch then moves the rising edges of the four phase paths apart, which the loops cannot see, and the loaded codes lie up to about a code off their 50 % codes.

The corrector's ramp is charged by a current source (dcc_bias and the 58-fin source of dcc_buf), and junction areas load every node. Its range holds 50 % at every corner with the 45 % input. At ff it leaves 58.0 codes for a 42 % input and 10.7 codes for a 56 % input, both above the 8 codes of headroom that the plan asks for, and the worst step at ss is 1.045 ps against 1.2 ps. At ff the worst step, 1.510 ps, is the carry from code 63 to 64, where the largest load replaces the six below it. The plan sets no step bound at ff, and a step of 1.5 ps leaves at most 0.75 ps of residual duty. The raw comparator output reads high with the sense above its trip in chop 0 and low in chop 1 on all 40 comparators.

The two chopped codes lie up to 13 codes apart, as the comparators' offsets put the two searches several codes off in opposite directions. The loaded code lies from 1.1 codes below to 1.05 codes above the 50 % code on transistors, because each successive-approximation search ends on the code below its crossing and the rounding of the loaded mean gives back only half of that. These two account for the residual duties of up to 1.3 ps.

The bench costs 3.6 to 4.3 CPU minutes a corner in the release check of commit 91c5623, and the three corners take 11.9 CPU minutes. The windows runs are about a third of it.

## Printed figures

| Figure | Meaning |
|---|---|
| v_on_v | Gate voltage at which one switch carries half of its cell's tail current, where every width is read |
| ui_spread_ps, ui_spread_worst_seed | Largest UI-width spread over the seeds, with its seed |
| seeds, windows_per_seed | Seeds run, windows read a seed |
| seedNN_code_chop0_k, seedNN_code_chop1_k, seedNN_code_loaded_k | The two chopped codes and the loaded code of phase k |
| seedNN_code_half_k | Code where phase k crosses 50 % on transistors, from the seed's fit |
| seedNN_trip_chop0_mv_k, seedNN_trip_chop1_mv_k | Trip points of phase k's comparator (mV of sense difference) |
| seedNN_flags, seedNN_done, seedNN_bringup_word_clocks | Range flags (bit k for phase k), done and bring-up time on the model |
| seedNN_residual_duty_ps_k | High time of phase k less 250 ps in the windows run |
| seedNN_ui_spread_ps, seedNN_width_min_ps, seedNN_width_max_ps | The seed's spread and its narrowest and widest windows |
| input_duty_code0_pct, duty_code127_pct, range_ps | Corrected duty at codes 0 and 127 with the 45 % input, and the added high time at 127 |
| step_max_ps, step_max_from_code | Worst step and the lower code of that step |
| code_for_half, half_in_range | Nominal 50 % code, and whether it lies inside the range |
| headroom_42pct_codes, headroom_56pct_codes | Codes of headroom for a 42 % and a 56 % input |
| load_bias_ps_k | Phase k's high time in the windows run less the duty run's, nominal part |
| cmp_raw_chop0_v, cmp_raw_chop1_v | Raw cmp with the sense well above its trip: lowest over the comparators in chop 0, highest in chop 1 |
| nominal_code, nominal_ui_spread_ps | Code and spread of the nominal windows run |
| skew_ui_spread_ps, skew_lane_opened_change_ps, skew_lane_closed_change_ps | With phase 1 late by 5 ps: the spread, and the mean width change of lane 1, which it opens, and lane 2, which it closes |
| residual_duty_max_ps, flagged_seeds | Largest residual duty over the seeds and phases, and seeds with a range flag |
| devices_per_seed, offset_sigma_1fin_mv | Devices with an offset, and the drawn offsets scaled to one fin |
| cpu_seconds_* , cpu_seconds | CPU seconds of each step and of the whole bench |
