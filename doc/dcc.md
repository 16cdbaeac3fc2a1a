# Duty correction and UI widths

This section covers the four duty loops with mismatch: the corrector's range and step, the chopped trip points of each phase's comparator, the codes that the logic's searches load, and the widths of the 48 windows at the DAC switch gates. Every figure comes from the dcc bench on the schematic (dcc_buf, clk_buf, clk_mux4, pulse_and, duty_sense, strongarm, dac_cell, dac_bias and tspc_dff xschem leaves, the hand-written clock_path and term_pad levels), commit 2d9b0cb.

## What the bench measures

A closed loop on transistors costs about 300 ns of clock path a search, so the bench splits each seed's loop into its parts. Per seed it measures the corrector's duty at two codes on each phase, both chopped trip points of each phase's comparator, runs the logic's own two searches on the model with those figures, and reads the 48 windows in one transient at the codes that the logic loaded.

| Step | Deck | What it holds | Read |
|---|---|---|---|
| Nominal blocks | model_load, model_dac, model_step, comparator | The model bench's block runs at the corner, without mismatch | Clock load of six slices, DAC levels and far-end step, sense time constant |
| Corrector duty | dcc_duty.sp | Nine nominal clock paths and two per seed, all four phases switching together from one ideal 45 % source, each phase loaded by six slices' gates and retimes as capacitors | Duty of each phase's first high pulse at vdd/2 |
| Nominal windows | dcc_windows.sp | The clock path, the pulse generators of six slices, the six DAC cells with bias and pads, and the four duty senses, without mismatch, at the nominal 50 % code | Each phase's high time, against the duty run at the same code |
| Trip points | dcc_trip.sp | Every seed's four duty senses and comparators | Sense difference where the raw decision flips, chop 0 and chop 1 |
| Searches | tb_model_lane.sv | tx_logic on tx_model, one parameter file a seed | Both chopped codes, the loaded code and the range flag of each phase |
| Windows | dcc_windows.sp | The seed's clock path, pulse generators and senses at the loaded codes | Width of each switch gate's pulse at vdd/2, each phase's high time |
| Skew | dcc_windows.sp | The nominal part at the nominal code, input phase 1 late by 5 ps | Widths, against the nominal run |

Mismatch is a threshold offset (delvtrand) on every device of the clock path, the pulse generators, the duty senses and the comparators, 1052 devices a seed, with a sigma of 15 mV for one fin divided by the square root of the fin count. The bench flattens the part once and draws the offsets of seeds 1 to 10 from numpy's PCG64 generator, one value a device in the order of expansion, then splits the flat part into a clock path, the pulse generators, the senses and the comparators. Each deck instantiates the pieces it needs, so a seed carries the same offsets in every deck. The DAC cells, the DAC bias and the retimes carry no mismatch, as they only load the windows.

### Corrector table

The nominal copies measure every eighth code and the code below each, where the weighted loads carry, each phase referred to its own code 0. The table of added high time against code is linear between the measured codes, and the worst step is the largest added high time a code between neighbouring measured codes. The range is the duty at code 0 and at code 127. The headroom for another input duty takes the input's duty to move the corrected phase's duty one for one: for a 42 % input it is the codes left above the code that reaches 50 %, and for a 56 % input the codes below it.

Each seed measures codes 64 and 112 on every phase. Per phase the duty is fitted as an offset plus a gain times the nominal table, through both codes. The model holds one table for all four phases, so a seed's table is the nominal table times the mean gain, and each phase's input duty is set so that the model crosses 50 % at the code where that phase crosses it.

The duty run loads each phase with capacitors and switches the four phases together, while in the lane each phase drives real gates whose other inputs move at their own times. The nominal windows run reads each phase's high time at the nominal 50 % code, and its difference from the duty run at the same code (the load bias) is added to every seed's fit, so that the searches aim at the phase as the windows run shows it.

### Trip points and searches

The trip runs use comparator.py's bisection, with all 40 comparators of the ten seeds in one deck. Each run presets both poles of every sense by .ic, fires cmp_clk once at 30 ps and reads the raw cmp 150 ps later, eight steps from ±51.2 mV to 0.4 mV in each chop state. cmp_clk and chop come from ideal inversions of the bisection's sources. A trip is the sense difference at the edge where the decision, cmp XOR chop, flips. The runs start from the presets without an operating point, so the comparators settle in the first 30 ps, and the difference is read at the edge after that. Because the poles are preset, a trip leaves out what the sense's own inverter does to the averages. Its offsets act only in the windows run, where the sense is a load.

Each seed's parameter file holds its corrector and both trip points of each phase. The sense time constant comes from the nominal run, as the sense's resistors and capacitors carry no mismatch. The DAC levels and the far-end step play no part in bring-up and come from the nominal block runs at the corner, and the supply ripple is off. tx_logic then runs bring-up from reset on tx_model in Icarus with the reset settings (settle 16 word clocks).

### Windows

The windows deck holds the seed's clock path, the window and gate ANDs of six slices with both data inputs at 1, so that both gates of every lane pulse in each cycle, the six DAC cells with their bias and pads as the gates' loads, and the four duty senses on the phases. The retimes are capacitors on the phases and on the retime select. The input phases are ideal 45 % sources with 20 ps edges, phase k rising at k·125 ps − 60 ps. Each gate is read on its first whole pulse that rises after 340 ps, since the first rise of a phase that sat low at the operating point comes up to 0.4 ps early. Later cycles move a window by less than 0.07 ps. ui_spread is the peak-to-peak of the 48 widths with the ideal 125 ps among them, and the worst seed gives the row's figure. The residual duty is each phase's high time less 250 ps in the same run.

## Results

Worst of 10 seeds at each corner, dcc bench, schematic, commit 2d9b0cb.

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| UI-width spread, worst of 10 seeds (ui_spread_ps) | 4.754 ps | 6.125 ps | 3.929 ps | ≤ 8 ps (plan budget 5 ps) |
| Worst seed | 10 | 10 | 5 | |
| Narrowest and widest window over the seeds | 123.73 to 129.15 ps | 123.77 to 129.91 ps | 124.34 to 128.44 ps | |
| Spread without mismatch at the nominal 50 % code | 2.070 ps | 2.598 ps | 1.275 ps | reported |
| Seeds with a range flag, bring-up on the model | 0, 273 word clocks | 0, 273 word clocks | 0, 273 word clocks | 0 |
| Loaded codes over the seeds and phases | 80 to 87 | 71 to 79 | 86 to 93 | |
| Loaded code less the 50 % code on transistors | −1.27 to 0.53 | −1.25 to 0.57 | −1.26 to 0.69 | within one code |
| Largest distance between the two chopped codes | 19 | 16 | 20 | not flagged (DR-10) |
| Trip points over the 40 comparators, both chop states | −18.7 to 20.0 mV | −19.3 to 20.5 mV | −18.9 to 20.2 mV | reported |
| Residual duty over the seeds and phases | −0.97 to 0.54 ps | −1.13 to 0.68 ps | −0.85 to 0.49 ps | reported |
| Corrected duty at code 0 and code 127, 45 % input | 37.25 %, 56.50 % | 36.07 %, 58.90 % | 37.74 %, 55.05 % | 50 % inside |
| Added high time at code 127 (range_ps) | 96.25 ps | 114.15 ps | 86.53 ps | |
| Worst step (step_max_ps), from code | 0.939 ps, 95 | 1.035 ps, 7 | 0.931 ps, 95 | ≤ 1.2 ps at ss |
| Nominal 50 % code | 82 | 74 | 89 | |
| Headroom for a 42 % input | 25.0 codes | 36.0 codes | 16.1 codes | ≥ 8 at ff |
| Headroom for a 56 % input | 11.6 codes | 15.4 codes | 9.6 codes | ≥ 8 at ff |
| Load bias, phases 0 to 3 | −1.04, −1.61, −1.62, −1.06 ps | −0.92, −1.86, −1.86, −0.94 ps | −0.99, −1.43, −1.43, −1.05 ps | |
| Raw cmp above the trip: chop 0 lowest, chop 1 highest | 0.700 V, 0.000 V | 0.665 V, 0.000 V | 0.735 V, 0.000 V | high, then low |
| Phase 1 late by 5 ps: spread | 10.030 ps | 10.111 ps | 10.094 ps | reported (DR-6) |
| Phase 1 late by 5 ps: lane 1 and lane 2 width change | −4.68, +5.14 ps | −4.67, +5.24 ps | −4.96, +5.01 ps | |
| Runs again at 1 ps after an abort | 0 | 0 | 2 | |
| CPU seconds: blocks, duty, nominal and skew, trip, logic, windows | 31, 75, 43, 105, 17, 260 | 35, 82, 45, 106, 15, 227 | 33, 81, 81, 111, 15, 294 | |
| CPU seconds (cpu_seconds) | 531 | 511 | 618 | |

The row is met at every corner, but the worst seed at ss is 1.1 ps past the plan's 5 ps budget. Three parts add up in it. Without mismatch the windows are already 1 to 2 ps wider than 125 ps at vdd/2, the pulse generator's own offset, and they differ with the weight of the DAC cell that each slice drives (in seed 10 the slices' mean windows fall by 0.6 ps from weight 1 to weight 8), which gives the nominal spread of 1.3 to 2.6 ps. Mismatch then moves the rising edges of the four phase paths apart, which the loops cannot see, because each loop sets a duty and a late rising edge takes its falling edge along. In seed 10 at ss the four paths rise 86.3, 87.7, 89.1 and 87.6 ps after their inputs, 2.75 ps apart. The window of lane i lasts its nominal width plus the delay of path i+3 less that of path i, so lanes 0 and 3 widen by about 1.4 ps and lanes 1 and 2 narrow by as much: the lane means are 128.48, 124.55, 124.69 and 129.05 ps. The residual duty adds at most 1.1 ps. The skew case shows the same mechanism on the nominal part, where 5 ps on phase 1 takes about 5 ps off lane 1 and adds it to lane 2.

The two chopped codes lie up to 20 codes apart, as the comparators' offsets (8.3 to 8.6 mV sigma over the 40 comparators) put the two searches several codes off in opposite directions. The trip points of the two chop states are not exact mirror images, and their sum lies between −2.8 and 3.3 mV, which moves the loaded mean by up to about 0.7 code. The loaded code lies from 1.3 codes below to 0.7 codes above the 50 % code on transistors, 0.3 codes below on average, because each successive-approximation search ends on the code below its crossing and the rounding of the loaded mean gives back only half of that. These two account for the residual duties of up to 1.1 ps.

The corrector's range holds 50 % at every corner with the 45 % input. At ff it leaves 16.1 codes for a 42 % input and 9.6 codes for a 56 % input, both above the 8 codes of headroom that the plan asks for, and the worst step at ss is 1.035 ps against 1.2 ps. The raw comparator output reads high with the sense above its trip in chop 0 and low in chop 1 on all 40 comparators.

The bench costs 8.5 to 10.3 CPU minutes a corner on this machine, which other runs shared, against the 8 CPU minutes it was aimed at. The three corners take 27.7 CPU minutes, within the 30 of the plan's CI table. The twelve windows runs are about half of it, and at ff two of them ran again at 1 ps after an abort.

## Printed figures

| Figure | Meaning |
|---|---|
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
