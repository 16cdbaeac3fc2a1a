# Closed-loop bring-up of the duty loops

The corrector bench reads the duty at a few codes and runs the logic's searches on those figures, because a closed loop on transistors costs too much for every seed and corner. This run closes the loop once: the logic itself (rtl/*.sv, in Icarus) runs inside ngspice and drives the transistor clock path, senses and comparators through a whole bring-up at tt. Its loaded codes are compared with the model bench's, which come from the same searches on the model.

## Run

| Item | Value |
|---|---|
| Command | `make dcc-closed-loop` (bench/closed_loop.py, deck bench/closed_loop.sp) |
| Corner | tt, 0.70 V, 25 °C, rspread 1.00, cspread 1.00, cwire 0.15 fF |
| Netlists | Schematic (xschem leaves and the hand-written levels) |
| Commit | 400bf80 for the run, 7868883 for the settling margin read again from the same run |
| Logic | tx_logic at reset values (settle 16, timeout 8192), Icarus 13 through d_cosim |
| Transient | 564 ns, largest step 2 ps, KLU, gminsteps=0 |
| CPU time | 6758 s for the transient, 6766 s for the whole script |

The model bench's codes come from `signoff sim signoff/lane.toml model --corner tt`, run on the same commit's netlists (4 CPU minutes).

## Deck

The deck holds what the loop needs and nothing more. Four kit inverters (INVx4) drive the clock path from bench phases at 45 % duty, as in the other benches. The clock path has its four dcc_buf correctors, its clk_buf buffers, the multiplexer with psel at its reset value 3 and the logic clock buffer. Each corrected phase carries the six slices' clock load as a capacitor, 61.68 fF, and the retime select 46.47 fF, both measured at the corner by the model bench's load run. Each phase feeds a duty_sense and a chopped strongarm, connected as in tx_lane. cmp_clk and chop reach the comparators through kit inverters (INVx2). There are no slices and no DAC.

The logic sits in a wrapper (tb/closed_loop_logic.sv) with one input vector {cmp[3:0], clk} and one output vector {fail, done, chop, cmp_clk, dcc3..dcc0}. It holds reset for four clocks of ck_logic, then leaves every register at its reset value. ck_logic and the comparators' outputs enter through an adc bridge at vdd/2 with 1 ps of delay. The logic's outputs change 20 ps after its clock edge and leave through dac bridges with 20 ps edges. The wrapper prints every code change and strobe with its time, and reads the status, code and bring-up time registers after done or fail.

## Results

Bring-up ended in done with no range flag after 273 word clocks (546.5 ns from the release of reset), as on the model. Both searches of every phase found code 84, so the loaded codes are 84. The model bench loads 83 on every phase, one code lower, which is within the one code that the design review asks for.

| Phase | Code, chop 0 | Code, chop 1 | Loaded code | Model bench code | Residual duty | Residual high time |
|---|---|---|---|---|---|---|
| 0 | 84 | 84 | 84 | 83 | +0.073 % | +0.37 ps |
| 1 | 84 | 84 | 84 | 83 | +0.074 % | +0.37 ps |
| 2 | 84 | 84 | 84 | 83 | +0.073 % | +0.37 ps |
| 3 | 84 | 84 | 84 | 83 | +0.073 % | +0.36 ps |

The residual duty is read at vdd/2 on the corrected phases, over the whole cycles that start 1 ns after the loaded code reached the correctors, from 550 ns to the end of the run. A code moves the duty by about 0.15 %, or 0.76 ps of high time, so each phase sits about half a code above 50 %.

The one code between the loop and the model bench comes from the sense. The settled sense difference at code 84 is −0.79 mV and at code 85 +1.46 mV, so both comparators kept 84 and cleared 85, although the phase at code 84 is already 0.073 % high, which an ideal sense would read as +1.02 mV. The sense on the transistors therefore reads about 1.8 mV low, a quarter of a percent of duty. The model's sense is ideal and its comparator trips at 0.097 mV in both chop states, so on the model code 84 reads high and the search keeps 83. The model bench's own duty table also puts 50 % nearest code 84 (dcc_code_for_half).

On the schematic the four phases are the same cells with no mismatch, so both chopped searches end at the same code and the run says nothing about the spread of offsets between phases.

## Settling of the sense

Each search step waits 16 word clocks (32 ns) before cmp_clk rises. For every strobe and phase the sense difference, averaged over whole 500 ps cycles, was fitted with two equal poles from the phase's last code change. The fits give a time constant of 5.32 ns (median), against 5.24 ns from the comparator bench, and a settled slope of 2.136 mV a code.

| Figure | Value |
|---|---|
| Largest part of a step still to come at the strobe | 1.53 mV, 0.73 code |
| Smallest margin of a decision over its unsettled part | 0.43 code |

The largest unsettled part follows the 32-code step from code 64 to 96 (phase 3, chop 1, fitted time constant 5.57 ns): after 32 ns the two poles have covered all but about 2 % of it. That decision lies 11 codes from the trip, so it is safe. The smallest margin belongs to the decision at code 84, whose trip lies about half a code away while the 4-code step before it leaves 0.06 code to settle. No decision was taken before its inputs had settled enough to make it. The design review gives 6.3 ns poles at ss, about 20 % slower, where the same step leaves about 4 % unsettled, so the check is worth repeating there.

## Not covered

The run is one corner and one schematic lane without mismatch. The design review asks for agreement within one code on two seeds, which needs the corrector bench's seeds and two more runs of about two CPU hours each. They were not run.
