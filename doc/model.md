# Lane model

tx_model (model/tx_model.sv) is a real-number SystemVerilog model of the lane from the retimers to the far-end load: the retimers' latency, the duty-cycle correctors with their sense and comparators, the DAC, the channel and the supply ripple. The logic drives it through the pins it drives on the transistor lane, and the model bench fills its parameter file from block runs at the corner being signed off. It runs in Icarus 13 (`iverilog -g2012`), and Verilator 5 builds it too.

## 1. Pins and run options

The model has the lane's pins as the logic sees them, and one pin for benches only.

| Pin | Direction | Description |
|---|---|---|
| ck_logic | out | 2 GHz, rising 20 ps after the model's ck0 |
| d[23:0] | in | Slice bits, d[4·s + i] is slice s and lane i, sampled on phase psel |
| psel[1:0] | in | Phase of the first retime |
| dcc0[6:0] .. dcc3[6:0] | in | Corrector codes |
| cmp_clk, chop | in | Comparator clock and chopper state |
| cmp[3:0] | out | Comparator decisions, latched on the rising cmp_clk |
| checks_on | in | Bench only: raised once the logic is out of reset, after which any unknown input stops the run |

The far end and the near end are the real variables v_far and v_near (differential volts). v_near is exact at every window edge and v_far at every line of the wave file. Without the wave file, a bench calls far_end() or near_end() to read either at the present time, because keeping v_far at every window edge would cost more than the rest of a bring-up run. A bench that needs the far end densely sums it from the steps file, as the model bench does (section 5).

The run options are plusargs.

| Plusarg | Meaning |
|---|---|
| +model_params=FILE | Parameter file, required |
| +model_wave=FILE | Write "time_s v_far v_near" every +model_wave_step_ps, after a header line of those names |
| +model_wave_start=T | First wave line (s), 0 by default |
| +model_wave_stop=T | Last wave line (s), the end of the run by default |
| +model_wave_step_ps=N | Wave lines every N ps, a whole number from 1, 1 by default |
| +model_steps=FILE | Write "initial_level L0", then "t_e ΔL_e" for every change of the target, to 17 digits |

## 2. Equations

Frame n starts where ck0 rises, at n·T with T = 500 ps, and phase k rises at n·T + k·UI with UI = 125 ps. The logic's outputs change 20 ps after ck0, when ck_logic rises.

| Part | As implemented |
|---|---|
| First retime | At n·T + psel·UI the four lane codes are decoded from d. A lane whose unary slices are not a thermometer code stops the run |
| Retimers | Lane i of frame n leaves in frame n + 1 − a(i), a(i) = floor((i + 2 − psel − 0.5)/4) |
| Corrector | D_k = input_duty_k + dcc_added_high(code_k)/T |
| Window | Slot m (lane i = m mod 4) opens at t_o = m·UI + e_o(m·UI) and closes at t_c = m·UI + W_i + e_c(m·UI + W_i), with W_i = D_(i+3 mod 4)·T − UI and the codes present one UI before it opens |
| Ripple | v_r(t) = ripple_amp·sin(2π·ripple_freq·t), e_o(t) = ripple_kt_open·v_r(t), e_c(t) = ripple_kt_close·v_r(t) |
| DAC | A window's level is dac_level(c)·(1 + ripple_ki·v_r) at its opening. The target is the mean level of the open windows, and 0 V when none is open |
| Near end | One pole of dac_tau towards the target |
| Far end | v_far(t) = L0·s_end + Σ ΔL_e·s(t − t_e), over every change ΔL_e of the target at t_e |
| Sense | u_k = (2·D_k − 1)·vdd through two poles of sense_tau, solved exactly between code changes |
| Comparator | On each rising cmp_clk, cmp_k = (sense_k > trip_chop,k) XOR chop, held until the next rising edge |

The step response s is linear between its samples, 0 before the step and held at its last sample s_end after its end. It is taken to include the DAC's edge, so dac_tau shapes v_near alone. L0 is the level of code 16, with which the model starts.

While two windows overlap, the tail current splits between them, so the target is their mean. With no window open the pads sit at vdd, so the target is 0 V. The ripple moves the opening and the closing edge of a window by their own sensitivities, each taken at the edge's nominal time, so the window's width is t_c − t_o and follows the ripple unless the two sensitivities are equal and the ripple is slow against a UI.

At time zero every lane holds code 16, lane 3 of the previous frame is still open, and the correctors are at code 64, the logic's reset code, with their sense settled. The codes that the bench drives at time zero apply from slot 2 on, so the order of the processes at time zero cannot change a result.

## 3. Parameter file

The file holds one key a line followed by its values, separated by white space, and '#' starts a comment. tools/model_params.py writes and reads it with the same checks as the model. Every key is required.

| Key | Values | Meaning |
|---|---|---|
| vdd | 1 | Supply (V) |
| input_duty | 4 | Duty of corrected phase 0..3 at code 0, at the clk_buf output |
| dcc_added_high | 128 | High time at code c less that at code 0 (s), entry 0 exactly 0, never decreasing |
| sense_tau | 1 | Time constant of each sense pole (s) |
| cmp_trip0 | 4 | Sense difference (V) where cmp flips with chop 0, phase 0..3 |
| cmp_trip1 | 4 | The same with chop 1 |
| dac_level | 32 | Differential near-end level of code 0..31 (V) |
| dac_tau | 1 | DAC pole at the pad (s) |
| step_dt | 1 | Sample spacing of the step response (s) |
| step | 2 to 100000 | Far-end response to a 1 V step of the DAC level, from the switching instant |
| ripple_amp | 1 | Supply ripple amplitude (V), 0 for none |
| ripple_freq | 1 | Ripple frequency (Hz) |
| ripple_kt_open | 1 | Shift of a window's opening edge per volt of ripple (s/V) |
| ripple_kt_close | 1 | Shift of a window's closing edge per volt of ripple (s/V) |
| ripple_ki | 1 | Relative DAC current change per volt of ripple (1/V) |

vdd, sense_tau, dac_tau and step_dt must be positive, each input_duty lies between 0 and 1, ripple_amp and ripple_freq are not negative, and ripple_amp·|ripple_kt_open| and ripple_amp·|ripple_kt_close| each stay under half a UI.

## 4. Checks

Each check below stops the run with $fatal and a message that names the file, line and key, or the pin, lane and time.

| Check | When |
|---|---|
| Parameter file missing, or no +model_params | Time zero |
| Key missing, unknown or given twice, wrong value count, value not a finite number | Time zero |
| Corrector table not starting at 0 or decreasing, a parameter out of range | Time zero |
| Window of 0 UI or less, or over 1.5 UI, from its opening to its closing edge | Every window |
| Unary slices not a thermometer code | Every first-retime sample with no unknown bit in d |
| Unknown input | Any change while checks_on is 1 and at every UI, and checks_on unknown after time zero |
| DAC code outside 0..31, corrector code outside 0..127 | Every table look-up |

A 5-bit code from the thermometer slices and a 7-bit corrector pin cannot leave their ranges, so the look-up checks guard the model's own indexing.

A window under half a UI does not stop the run. Corrector code 0 gives 35.4 to 37.4 % duty at the corners (0.42 to 0.50 UI windows), which the lane carries, so such a window is counted, and the first one is named in a line of the log ("the first under 0.50 UI"). The assertion's lower bound lies at 0 UI, because a window of no length closes at or before it opens, which the model's list of window edges cannot order. It needs a phase duty of 25 % or less, ten points under what code 0 gives at any corner. The upper bound stays at 1.5 UI, a margin under 2 UI, where the closing phase would rise again while the opening phase is still high and a second pulse, which the window equation of section 2 leaves out, would follow each window.

The loops of the logic and its forced codes leave reset at code 64, and the model starts there too, which keeps every window near one UI until bring-up has loaded its codes.

At the end of every run, after the bench's own output, the model prints the figures below.

| Figure | Meaning |
|---|---|
| model_narrow_windows | Windows under half a UI in the run |
| model_shortest_window_ui | Shortest window of the run (UI) |

## 5. Model eye

tools/model_eye.py reads the eye from the wave file with the lane's eye measurement, at one sampling phase for all three eyes. Its far_from_steps() sums the far end from a steps file at any times, with the model's interpolation of the step response, and the model bench reads its eye on that sum every 1 ps. Its estimate at 1e-12 closes each eye by 2·Q·σ, with Q = 7.03, σ² = σn² + (slope·σj)², σn = 1 mV rms and σj = 0.5 ps rms. The slope is the largest magnitude, at the sampling phase, over every sample of the two symbols that bound the eye. That covers the sample which sets the eye's edge, whichever it is, at the cost of some pessimism.

### Worst-case eye

model_eye.worst_eye() finds the far-end eye over every symbol sequence by peak-distortion analysis of the model's own far end. The far end is linear in the window levels, so a sample is the sum over all slots of each slot's level times its cursor, the far end that its window alone gives at that instant per volt of level. The cursors are built as the model builds its far end: each window opens and closes at the edges of section 2 with the corrector codes and the ripple, it carries its share of the target while it overlaps a neighbour, and the step response is interpolated as in far_from_steps(). Every slot whose window reaches the sample is kept, over the whole step response, so no tail of the pulse is dropped.

A slot's level is dac_level of the code that the logic's FFE table gives for its symbol and both neighbours, so the worst case is not a sum over independent cursors. For each symbol of the sampled slot, the largest and the smallest sample over all sequences are found exactly by a dynamic programme whose state is a pair of symbols, one pass from each end of the cursors towards the sampled slot. As in the measured eye, the height of eye j is the smallest sample of symbol j + 1 less the largest sample of symbol j. These extremes are taken over the four lanes on a steady supply, and over every slot of a ripple period (40 UI at 200 MHz) with the ripple. The sampling phase with the largest smallest height is chosen within half a UI of the one-UI pulse's peak, at 64 phases a UI, and each width is the run of phases around it where that eye is open.

The worst-case estimate at 1e-12 closes each worst-case eye with the ripple by the same 2·Q·σ as the PRBS7 estimate, with σn = 1 mV rms and σj = 0.5 ps rms. Its slope is the largest magnitude at the sampling phase over every sequence whose sampled symbol bounds the eye. Both figures are estimates from the model. They hold only as far as its far end does, in which the window levels add through the channel's step response, and they stack the worst sequence, the worst slot of the ripple and the steepest slope together, which no single pattern needs to do. Every sequence that PRBS7 sends is among those searched, so the worst-case eye can never be more open than the PRBS7 eye of the same settings.

The model bench gave the figures below in the release check of commit 91c5623 on a fresh clone, on the model with parameters from block runs on the schematic. The PRBS7 figures of the same runs are given beside them, and they equal those of section 7.

| Figure | tt | ss | ff |
|---|---|---|---|
| Worst-case eye height, steady supply (pda_eye_height_mv) | 11.16 | 14.62 | 17.79 |
| PRBS7 eye height, steady supply (model_eye_height_mv) | 36.40 | 37.10 | 37.03 |
| Worst-case eye width, steady supply (pda_eye_width_ui) | 0.254 | 0.284 | 0.398 |
| PRBS7 eye width, steady supply (model_eye_width_ui) | 0.550 | 0.583 | 0.614 |
| Worst-case eye height with the ripple (pda_eye_height_ripple_mv) | 10.34 | 12.05 | 17.00 |
| Worst-case estimate at 1e-12 (pda_eye_height_1e12_mv) | −4.16 | −2.57 | 2.14 |
| PRBS7 estimate at 1e-12 (eye_height_1e12_mv) | 21.49 | 21.52 | 22.15 |
| Cursors kept (pda_cursors) | 39 | 39 | 39 |
| CPU seconds of both worst-case eyes (cpu_seconds_pda) | 1.8 | 1.7 | 1.1 |

The worst case keeps a third to a half of the PRBS7 height and half to two thirds of its width. PRBS7 repeats after 127 symbols and holds few of the sequences that line up the residual cursors after the FFE against the eye. At tt and ss the worst-case estimate at 1e-12 is closed, while the PRBS7 estimate, which row eye_1e12 holds, is 21.49 and 21.52 mV. The model bench at commit af1cb10, before the overlapping windows of the present pulse generator, read worst-case heights of 18.76, 19.50 and 12.92 mV. The worst-case figures are reported and are held against no row. The plot worst_case.png (doc/plots) gives the smallest worst-case eye against the sampling phase at each corner, from the same runs.

## 6. Tests

`make model-test` runs the model's self-test (tb/tx_model_tb.sv in Icarus, driven from tests/test_model.py) with the synthetic parameter file in tests/cases, and the tests of the parameter file and the model eye. The self-test drives random codes through the thermometer code and the logic's lane alignment at psel 0 to 3 and compares both ends with a Python sum over the same steps, whose window slots come from the clock edges alone. A run with ripple_kt_open 0 and ripple_kt_close 1 ns/V under 35 mVpp of ripple reads every opening and closing time from the steps file and checks each against its own edge equation to 2 fs, and fails when the two sensitivities are exchanged, which moves the edges by more than 5 ps. It also checks the comparator's latch and hold, the two-pole settling time, that each check above stops the run, and that windows of 0.416 UI are counted while the run goes on.

tests/test_model_eye.py checks the worst-case eye on pulses with known answers. A single triangular cursor gives the level spacing and a width of exactly half a UI, a flat cursor of either sign, next to the main one or 30 UI away, closes each eye by exactly its share, and the estimate at 1e-12 takes the neighbours' slopes. With the FFE, the heights equal a listing of every symbol sequence through stimulus.ffe_codes_int, and the dynamic programme equals such a listing for random cursors with the centre at either end or inside. The cursors rebuild the channel reference of the model's self-test with ripple and unequal windows to 1 pV, and bad parameters, taps, level maps and corrector codes fail.

tests/test_model_runs.py tests the model bench's steps in tools/model_runs.py that need no transistors: the pulse cursors and taps on a known pulse, the choice among tap sets, the bring-up figure on done, flagged and timed-out status, the testbench readers on garbled output, the logic stream against stimulus.logic_d at psel 3 and 0 and after the logic's own bring-up, bring-up on synthetic parameters that end done and flagged, and a forced code 0 whose windows under half a UI are a bench error.

In Icarus a wave line costs about 0.2 ms with a 3 ns step response and about 1 ms with the 6.4 ns step of the block runs, where some 104 steps are still moving, and a bring-up without the wave file takes about 1.5 s a microsecond. The same far end summed in numpy from the steps file takes under half a second for 17001 points.

## 7. Model bench

bench/model.py is the bench `model`, which signoff runs at tt, ss and ff on every leaf cell. At its corner it runs the steps below in order, and it exits non-zero when any of them cannot run.

1. The block runs of tools/block_runs.py: clock load, DAC levels, near-end step and pole, channel step, corrector table and window-edge ripple. The ripple run compares the switch gates of two copies on die supplies 35 mVpp apart, and the rising gates give ripple_kt_open and the falling gates ripple_kt_close. The DAC run (bench/model_dac.sp) holds the six DAC cells with their bias and pads, with the channel's 50 Ω a pin in place of the channel, and drives lane 0's switch gates through each slice's window and gate pulse_and pairs on the die supply, from kit inverters on the bench supply that hold ck0 and ck3 high and the data bits of the code (bench/dac_gates.spice, shared with the dac bench). dac_level is one operating point a code, and ripple_ki comes from a 20 ns transient at code 31 with the ripple on the die supply, which the pulse generators pass on to the high gates. The near-end and channel runs give the far-end step as described below.
2. Both chopped trip points and the sense time constant of one duty sense and comparator on transistors (bench/comparator.sp, with comparator_runs.trip_points and comparator_runs.sense_tau). The four phases get the same figures, because on the schematic there is no mismatch and every phase has the same cells. The bisection starts at ±50/32 mV and takes six steps, the last six differences that the comparator bench's eleven steps from ±50 mV try, so it finds the same trip in half the runs, and a trip outside ±1.56 mV fails it.
3. The parameter file model_params.txt in the run folder, and model_params_steady.txt, the same file with ripple_amp 0.
4. Bring-up of tx_logic from reset on tx_model with the reset settings, in Icarus (tb/tb_model_lane.sv with tb/logic_driver.sv). The testbench reads done, fail, the range flags, both chopped codes and the loaded code of each phase, and the bring-up time in register 21.
5. The FFE taps. The pulse of one UI is the far-end step less a copy delayed by one UI, and its cursors are read a UI apart around its peak. The zero-forcing taps of stimulus.ffe_taps, quantised by stimulus.quantise_taps, and four sets around them (post moved by 4 and pre by 2 either way, with main taking up the difference) each run on the model on a steady supply (model_params_steady.txt) with the PRBS7 source, the level map that level_trim.py chose on the model's DAC levels, the corner's psel from bench/logic_timing.csv and the corrector codes that bring-up found, forced with dcc_force. The set with the largest smallest eye height is kept, and it runs once more with the ripple (model_params.txt, folder rippled) for the estimate at 1e-12. An eye run drives 61 cycles of the logic's own d through the model, checks them against stimulus.reference_frames (the PRBS7, Gray and FFE reference, whose last symbol sees the symbols after the window), and reads the eye of 131 symbols after 64 symbols of channel history. The model writes its steps file and its far end every 25 ps, the bench sums the far end every 1 ps from the steps, and the run fails when the sum differs from the model's far end by more than 1 nV.

The taps are chosen on the steady supply because the lane bench runs the lane on a steady source behind the supply network, so the eye that chose the taps is the one the lane is compared with. The estimate at 1e-12 is the figure held against the specification (row eye_1e12), and it keeps the ripple of the specification's supply. A corner takes six eye runs in all. The worst-case eyes of section 5 are then found from the parameter file at the kept settings, on a steady supply and with the ripple, and printed as the pda_ figures.

A run of the model in which it counted a window under half a UI is an error of the bench, whose message gives the count and the shortest window, because the lane's figures are taken on windows of at least half a UI.

bringup_word_clocks is the bring-up time when bring-up ends in done with no flag. When a loop ends flagged, or the time-out passes, it is the time-out of 8192 word clocks, whatever register 21 reads.

### Far-end step

The far-end step is composed from two runs, and no model run holds the DAC and the channel together. The step run (bench/model_step.sp) switches the six DAC cells from code 0 to 31 through their pulse_and pairs into the pads, with 50 Ω from each pin to a floating node in place of the channel, as in the DAC run. The floating node gives the channel's differential impedance and leaves the common mode to the pads, as the channel's open far end does at DC. The channel run (bench/model_channel.sp) drives the channel and the far-end load (150 fF a pin, 100 Ω across) from an ideal differential source. The channel is passive and off-die, so the bench source is not part of the IP.

| Run | Deck | Source | Read |
|---|---|---|---|
| Near end | model_step.sp, 1.1 ns | Code 0 to 31 from kit inverters, as in the slice | dac_tau, and the near-end step n every 1 ps |
| Channel | model_channel.sp, 6.6 ns | 1 V differential, ramped over 1 ps | The far end's step g per volt every 1 ps, from the middle of the ramp |

n starts a whole number of samples before the switching instant, at or before the data source's edge, so it holds the whole movement of the near end. It is divided by the code 0 to 31 step of dac_level, must end within 0.2 % of 1 after 1 ns, and is held at its last sample from there on. The far-end step is s = n ∗ g′, from the switching instant for 6.4 ns (block_runs.far_step). Both steps are taken as linear between samples, so each change of n over a sample meets the mean of g over that sample. tests/test_block_runs.py checks the composition against the closed form of a single-pole near end through a delayed single-pole channel to 2·10⁻⁴ of the final value, where a shift by one sample is off by 10⁻². It also checks that a missing, empty, reversed or non-finite step and steps of different sample spacing are refused, and it runs both step runs on stand-in data to find the closed form from the switching instant.

### Figures

| Figure | Meaning |
|---|---|
| bringup_word_clocks | Bring-up time in word clocks, or 8192 as above |
| bringup_done, bringup_flags, bringup_time_read | done, the four range flags and register 21 |
| model_narrow_windows | Windows under half a UI in the bring-up run, 0 whenever the bench completes |
| model_shortest_window_ui | Shortest window (UI) over the bring-up and eye runs |
| dcc_code0 .. dcc_code3 | Codes loaded at the end of bring-up |
| dcc_chop0_code0 .. 3, dcc_chop1_code0 .. 3 | Codes found in each chop state |
| ffe_pre, ffe_main, ffe_post | Taps kept, in units of 1/128 |
| ffe_sets_compared | Tap sets run on the model |
| model_eye_height_mv, model_eye_width_ui | The model's smallest far-end eye on a steady supply at the taps and codes found, compared with the lane |
| model_eye_height_ripple_mv, model_eye_width_ripple_ui | The same eye with the supply ripple |
| eye_height_1e12_mv | The estimate at 1e-12 of the eye with the ripple, with the noise_rms_mv and jitter_rms_ps that it assumes |
| pda_eye_height_mv, pda_eye_width_ui | The worst-case eye of section 5 on a steady supply, at the same taps, codes and level map |
| pda_eye_height_ripple_mv, pda_eye_height_1e12_mv | The worst-case eye with the ripple, and its estimate at 1e-12 |
| pda_cursors | Slots whose windows reach a worst-case sample |
| trip_chop0_mv, trip_chop1_mv, sense_tau_ns | The comparator's figures in the parameter file |
| dac_full_scale_mv .. phase_load_ff | The block figures of tools/block_runs.py, among them ripple_kt_open_ps_per_mv, ripple_kt_close_ps_per_mv, and step_final and channel_final, the last samples of s and g |
| cpu_seconds_load .. cpu_seconds_pda, cpu_seconds | CPU seconds of each step and of the bench |

### Results

Model on parameters from block runs on the schematic, from the model bench in the fresh-clone run of `.ci/run` at commit 00dc5b6, where a release check shared the machine.

| Figure | tt | ss | ff |
|---|---|---|---|
| bringup_word_clocks | 273 | 273 | 273 |
| Loaded codes (both chopped codes equal) | 75 | 99 | 57 |
| ffe_pre, ffe_main, ffe_post | −1, 101, −26 | −2, 100, −26 | −2, 105, −21 |
| model_eye_height_mv | 39.26 | 40.87 | 35.36 |
| model_eye_width_ui | 0.624 | 0.620 | 0.561 |
| eye_height_1e12_mv | 24.13 | 26.00 | 19.44 |
| trip_chop0_mv = trip_chop1_mv | 0.120 | 0.072 | 0.141 |
| sense_tau_ns | 5.378 | 6.443 | 4.167 |
| cpu_seconds (comparator, Icarus) | 92.4 (6.1, 4.7) | 81.5 (5.5, 4.5) | 79.1 (5.8, 4.4) |

With the planted corrector fault (the ramp source's gate wired to vss in place of vbp) the source is fully on, and the corrector's range at code 127 is 66.5, 81.1 and 59.0 ps at tt, ss and ff. Code 0 comes much earlier as well, so code 127 stays short of 50 % (45.5, 45.9 and 45.1 % duty with the 45 % input in a patched copy of the work tree before commit e1d514c). Every loop then ends its first search at code 127 with its flag raised, bring-up ends in fail, and the bench prints bringup_word_clocks = 8192 at all three corners (the range and the bring-up time from the model bench on the patched copy that the sign-off run of commit 8c5e607 made on a fresh clone, schematic).

### Use by the lane bench

The lane bench imports the two functions below from tools/model_runs.py.

| Function | Returns |
|---|---|
| run_corner(env, psel) | A Training at the corner's psel from bench/logic_timing.csv, on the level map trimmed on the model's DAC levels: params (the parameter file's path), taps, dcc_codes, psel and levels, with the bring-up status, the eye on a steady supply (eye) and with the ripple (rippled_eye), the tap sets compared and the block figures |
| logic_stream(folder, params, taps, psel, cycles, levels=(1, 11, 21, 31), dcc_codes=None, wave=None, image=None, steps=None) | A Stream: frames, d[23:0] of each 2 GHz cycle, and first_cycle, the cycle of frames[0] counted from the first PRBS7 bit, with the codes on dcc0 .. dcc3 |

logic_stream resets the logic on the model, writes psel, the corrector codes with dcc_force (when dcc_codes is given), the level map and the taps, and records d from logic edge 160. dcc_force is written before the table is built, so the bring-up from reset then ends done without a search. With dcc_codes None the logic's own bring-up on the model sets the codes, the record starts at edge 1600, and bring-up must have ended in done by then. frames[k] is stimulus.logic_d(prbs7 bits, psel, levels, taps)[first_cycle + k], so cycle c carries PRBS7 symbols 4c to 4c + 3 on the lanes that the alignment does not delay.

### Comparison with the lane

The lane bench runs the transistor lane with the taps, corrector codes, psel and level map of run_corner and reads its smallest far-end eye height as the model bench does. model_error_pct is the difference from model_eye_height_mv, in percent of the lane's height, and row model_agreement holds it to at most 20 %. Both run on a steady supply.

The lane holds the DAC, pads, channel and far-end load in one deck, while the model's far end is the near-end step into 50 Ω a pin passed through the channel's step from its own run. The comparison therefore covers the retimers, the windows and their widths, the DAC levels, the tap choice and the split of the far end into a near end and a channel. That split holds while the DAC and the channel are linear and the channel loads each pin as 50 Ω.

What the model leaves out is in the lane alone. It appears in model_error_pct, and the comparison cannot tell it apart from an error of the model:

- The dip at each window handover. The model's DAC steps from one code to the next, while in the lane the tail current starves as the switch gates of a handover cross.
- The channel's input impedance where it differs from 50 Ω a pin, at the package and through the far-end load. The reflections that return to the near end and travel down the channel again are now in the lane only.
- The supply network and its coupling into the DAC current and the window edges, and the pads' common mode.
- The ripple terms ripple_kt_open, ripple_kt_close and ripple_ki, as both sides run on a steady supply.

An error that both sides share cannot be seen at all. Both take the DAC cells, pads and channel from the same netlists, and the far-end load (150 fF a pin, 100 Ω across) is written into both decks.

The lane and model benches gave the figures below on the schematic in the fresh-clone run of `.ci/run` at commit 00dc5b6. Before the far end was split, the CI run of commit 32e0467 read model_error_pct 0.17, 0.73 and 0.11 %. Most of the rise comes from the package's reflection, about 1.3 % of overshoot near 150 ps, which the lane's near end sees and the 50 Ω near end of the model does not.

| Figure | tt | ss | ff |
|---|---|---|---|
| model_eye_height_mv | 39.256 | 40.867 | 35.365 |
| eye_height_mv, lane | 38.841 | 40.273 | 35.269 |
| model_error_pct | 1.07 | 1.47 | 0.27 |
| bit_errors in 338 bits | 0 | 0 | 0 |
