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

The far end and the near end are the real variables v_far and v_near (differential volts). v_near is exact at every window edge and v_far at every line of the wave file. Without the wave file, a bench calls far_end() or near_end() to read either at the present time, because keeping v_far at every window edge would cost more than the rest of a bring-up run.

The run options are plusargs.

| Plusarg | Meaning |
|---|---|
| +model_params=FILE | Parameter file, required |
| +model_wave=FILE | Write "time_s v_far v_near" every 1 ps, after a header line of those names |
| +model_wave_start=T | First wave line (s), 0 by default |
| +model_wave_stop=T | Last wave line (s), the end of the run by default |

## 2. Equations

Frame n starts where ck0 rises, at n·T with T = 500 ps, and phase k rises at n·T + k·UI with UI = 125 ps. The logic's outputs change 20 ps after ck0, when ck_logic rises.

| Part | As implemented |
|---|---|
| First retime | At n·T + psel·UI the four lane codes are decoded from d. A lane whose unary slices are not a thermometer code stops the run |
| Retimers | Lane i of frame n leaves in frame n + 1 − a(i), a(i) = floor((i + 2 − psel − 0.5)/4) |
| Corrector | D_k = input_duty_k + dcc_added_high(code_k)/T |
| Window | Slot m (lane i = m mod 4) opens at m·UI + e(m·UI) and lasts W_i = D_(i+3 mod 4)·T − UI, with the codes present one UI before it opens |
| Ripple | v_r(t) = ripple_amp·sin(2π·ripple_freq·t), e(t) = ripple_kt·v_r(t) |
| DAC | A window's level is dac_level(c)·(1 + ripple_ki·v_r) at its opening. The target is the mean level of the open windows, and 0 V when none is open |
| Near end | One pole of dac_tau towards the target |
| Far end | v_far(t) = L0·s_end + Σ ΔL_e·s(t − t_e), over every change ΔL_e of the target at t_e |
| Sense | u_k = (2·D_k − 1)·vdd through two poles of sense_tau, solved exactly between code changes |
| Comparator | On each rising cmp_clk, cmp_k = (sense_k > trip_chop,k) XOR chop, held until the next rising edge |

The step response s is linear between its samples, 0 before the step and held at its last sample s_end after its end. It is taken to include the DAC's edge, so dac_tau shapes v_near alone. L0 is the level of code 16, with which the model starts.

While two windows overlap, the tail current splits between them, so the target is their mean. With no window open the pads sit at vdd, so the target is 0 V. The ripple shift moves a window's two edges together, and its width stays W_i.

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
| ripple_kt | 1 | Window-edge shift per volt of ripple (s/V) |
| ripple_ki | 1 | Relative DAC current change per volt of ripple (1/V) |

vdd, sense_tau, dac_tau and step_dt must be positive, each input_duty lies between 0 and 1, ripple_amp and ripple_freq are not negative, and ripple_amp·|ripple_kt| stays under half a UI.

## 4. Checks

Each check below stops the run with $fatal and a message that names the file, line and key, or the pin, lane and time.

| Check | When |
|---|---|
| Parameter file missing, or no +model_params | Time zero |
| Key missing, unknown or given twice, wrong value count, value not a finite number | Time zero |
| Corrector table not starting at 0 or decreasing, a parameter out of range | Time zero |
| Window outside 0.5 to 1.5 UI | Every window |
| Unary slices not a thermometer code | Every first-retime sample with no unknown bit in d |
| Unknown input | Any change while checks_on is 1 and at every UI, and checks_on unknown after time zero |
| DAC code outside 0..31, corrector code outside 0..127 | Every table look-up |

A 5-bit code from the thermometer slices and a 7-bit corrector pin cannot leave their ranges, so the look-up checks guard the model's own indexing.

## 5. Model eye

tools/model_eye.py reads the eye from the wave file with the lane's eye measurement, at one sampling phase for all three eyes. Its estimate at 1e-12 closes each eye by 2·Q·σ, with Q = 7.03, σ² = σn² + (slope·σj)², σn = 1 mV rms and σj = 0.5 ps rms. The slope is the largest magnitude, at the sampling phase, over every sample of the two symbols that bound the eye. That covers the sample which sets the eye's edge, whichever it is, at the cost of some pessimism.

## 6. Tests

`make model-test` runs the model's self-test (tb/tx_model_tb.sv in Icarus, driven from tests/test_model.py) with the synthetic parameter file in tests/cases, and the tests of the parameter file and the model eye. The self-test drives random codes through the thermometer code and the logic's lane alignment at psel 0 to 3 and compares both ends with a Python sum over the same steps, whose window slots come from the clock edges alone. It also checks the comparator's latch and hold, the two-pole settling time, and that each check above stops the run.

In Icarus a wave line costs about 0.2 ms with a 3 ns step response, so a 30 ns eye takes about 6 s, and a bring-up without the wave file about 1.5 s a microsecond.
