# boxwood-dac logic flow

## 1. Flow

The logic (tx_logic) goes through the stock OpenROAD-flow-scripts on the asap7 platform by one script, flow/run_flow.sh, which runs the flow to its finish step and then times the routed block once more with the typical Liberty. The flow's own make lvs fails as installed, so the script stops at finish. Build outputs go to build/flow, or to the bench's run folder.

| File | Content |
|---|---|
| flow/run_flow.sh | Runs the flow under nice on every core the process may use, then the typical timing |
| flow/config.mk | Platform, sources, corners, floorplan, placement, routing and repair settings |
| flow/make_tracks.tcl | Routing tracks on the grid of M2 and M3 |
| flow/tx_logic.sdc | Clock, derate and port budgets, in ps and fF |
| flow/post_cts.tcl | Reads the SDC again on the built tree, then repairs timing |
| flow/corner_reports.tcl | Slack and clk-to-d paths at each corner, with and without the derate |
| flow/typical_reports.tcl | Loads the routed block at the typical corner for the same reports |
| flow/layout_png.py | PNG of the routed GDS in KLayout |
| bench/flow.py | The flow bench, which reads the figures from the flow's reports |

The flow's Yosys reads the SystemVerilog directly with its built-in read_slang (SYNTH_HDL_FRONTEND = slang), and synthesis maps at the slow corner (CORNER = WC). CORNERS = slow fast gives every repair both corners, with the platform's WC and BC Liberty lists. The platform's slow corner is 0.63 V and 100 °C and its fast corner 0.77 V and 25 °C, so the slow corner lies below the lane's 0.665 V and the fast one above its 0.735 V. Repair may swap cells between RVT and LVT. The kit's full adders are not mapped, because a ripple chain of them does not close the table's 8-bit sum at 500 ps (design notes).

The core is 62 % utilised at a placement density of 0.72, and every cell is padded by one site on each side in global and detailed placement. Padded cells do not abut, which cuts the pin access search from about 7 CPU minutes to under one. Global routing stores the access points it searched, and the detailed router takes them (-no_pin_access) instead of searching again. The routing tracks of M4 to M7 lie on the 36 nm lines of M1 to M3 (flow/make_tracks.tcl), because the detailed router builds its graph from the tracks of all layers together and the platform's 48 and 64 nm pitches multiply its lines. These settings took the flow from 4010 to 2403 CPU seconds (design notes).

The flow's long steps run on as many threads as the process has cores, up to four. run_flow.sh passes NUM_CORES from nproc, capped at 4, to both make calls, so taskset and the machine's size set it (2 threads on a 2-core machine, 4 on an 8-core one). On eight threads the flow bench cost 1666 and 1577 CPU s in the fresh-clone CI runs of commits 91c5623 and dd5e4d5, against 950 CPU s on four threads in the runs below, so the cap keeps the CI budget's margin for little wall time. signoff starts every command bench with OMP_NUM_THREADS=1, which nproc obeys, so the script reads the count with that variable removed. The flow ends the sign-off run alone, and its other cores would stand idle otherwise. Detailed routing gains the most (section 3).

The flow warns (STA-1111) that the fast Liberty of the XOR, XNOR and half-adder cells has a third, non-unate arc on each input that the slow Liberty lacks. The fast corner keeps the two unate arcs that both files share.

## 2. Constraints

The clock is 500 ps on clk (ck_logic). A derate of 5 % applies to every cell and net delay, early and late, at both corners. Port budgets count from the mean clock arrival at the registers at each corner (at_mean_arrival of the sign-off tool's sdc.tcl). The flow reads the SDC again once the tree is built and repairs timing there, because before the tree the same budgets count from the clk pin.

| Ports | Budget | Source |
|---|---|---|
| d[23:0] | change within 0 to 275 ps | The first retime samples on the phase nearest the middle of the data window, at most 62.5 ps off it. 500 − 125 − 2 × (30 + 20) ps leaves a 30 ps allowance for the flip-flop's setup or hold and 20 ps for the multiplexer's and ck_logic's buffer delays on each side |
| psel, dcc0 to dcc3 | as d | Levels that the lane reads only after settle word clocks |
| cmp_clk, chop | leave by 150 ps | Comparator clock and chopper |
| cmp[3:0] | change 40 to 250 ps | The NOR latch changes a decision delay (100 ps allowance) after cmp_clk. The logic reads cmp 8 clk later, so one cycle is a stricter bound than it needs |
| word, reg_addr, reg_wdata, reg_write, rst_n | arrive 20 to 100 ps | Kit flip-flops on clk, 80 to 96 ps from clock to output at the slow corner |
| reg_rdata, word_clk, done, fail | due 30 ps before the edge | Kit flip-flop setup of 9 ps at the slow corner, with wiring |

Loads are 2 fF on d and the settings (the first retime's 12 input fins at about 0.1 fF a fin, with wire), and 4 fF on the comparator and host ports.

## 3. Results

The step times below are from the flow bench's whole run of the present settings (padding, 62 % utilisation, aligned tracks, stored pin access) at commit 38a48aa, copied to build/flow, which took 2403 CPU seconds against 4010 for the settings of commit 67d2caa. The flow ran on one thread under nice while other jobs loaded the machine.

| Step | CPU s |
|---|---|
| Synthesis | 45 |
| Floorplan | 77 |
| Placement | 168 |
| Clock tree and its repair | 68 |
| Global routing, with pin access (52 s) | 122 |
| Detailed routing, iterations 0 to 4 (585, 597, 343, 156 and 17 s) | 1763 |
| Fill, final report and GDS | 109 |

The flow bench in the run of `.ci/run` on a fresh clone of commit 00dc5b6 gave the figures below in 1081 CPU seconds. The setup and hold slacks are the worst over every path group at each corner, with the 5 % derate.

| Figure | Value | Row |
|---|---|---|
| route_violations | 0 | route_drc, at most 0 |
| derate_pct | 5.00 | flow_derate, at least 5 |
| setup_slack_slow_ps | 9.64 | setup_slow, at least 0 |
| hold_slack_slow_ps | 18.62 | hold_slow, at least 0 |
| setup_slack_fast_ps | 83.68 | setup_fast, at least 0 |
| hold_slack_fast_ps | 14.63 | hold_fast, at least 0 |
| cell_count | 6560 | Cells without fill and taps |
| core_area_um2 | 1586.01 | |

In the run of commit 38a48aa the worst setup path at the slow corner ran from the reset synchroniser (u_reset.stage_q[1]) to a state register of the bring-up sequencer. The derate is read back from the routed timing as the ratio of each clk-to-d path with the SDC's derates and without them, early and late at both corners, and derate_pct is the smallest of the four (5.00000 and 5.00002 % at the slow corner, 5.00000 and 4.99997 % at the fast one, in the run of commit 38a48aa). A derate left out, or one set on cells or on data alone, lowers it.

The routed block does not depend on the thread count. The flow bench was run three times on this machine with `signoff sim signoff/lane.toml flow`, each in its own output folder, once on one thread (commit 10ff5e0, where nproc still read the 1 that signoff sets) and twice on the present script (commit a8d77af) under taskset on 2 and 4 cores. The synthesised netlist, the placed, routed and final databases, the DEF, the routed Verilog and the three corner timing reports were byte for byte the same in all three runs. The GDS files differ only in their time stamps, and KLayout's LayoutDiff finds them equal. Every figure that the bench printed was the same, and equal to the one-thread figures above: route_violations 0, derate_pct 5.00, setup and hold slack 9.64 and 18.62 ps at the slow corner and 83.68 and 14.63 ps at the fast one, table_mismatches 0 with t_rtl 0.00 ps off bench/logic_timing.csv at every corner, psel 0, 3 and 3 with margins 191.10, 172.22 and 235.88 ps at the slow, typical and fast corners, reset_psel_margin_ps 111.64, and 6560 cells. The timing table needed no change.

The table below gives the cost of the three runs. Wall and CPU times are those of the whole `signoff sim` command, and detailed routing is read from the step's own log.

| Threads | Cores (taskset) | Commit | Wall time (s) | CPU time (s) | Detailed routing, wall (s) |
|---|---|---|---|---|---|
| 1 | 0, 1 | 10ff5e0 | 893 | 892 | 651 |
| 2 | 0, 1 | a8d77af | 585 | 944 | 355 |
| 4 | 0 to 3 | a8d77af | 419 | 950 | 201 |

The threads add about 6 % of CPU time. The steps other than detailed routing took 218, 209 and 196 s of wall time, with global routing the only one that gains more than a few seconds. Other jobs loaded the machine during these runs.

The flow's own metrics for the CTS stage are written before post_cts.tcl reads the SDC again, so they show the budgets before the tree. The repair in post_cts.tcl ended at +5.7 ps of setup and +11.2 ps of hold slack.

## 4. t_RTL and psel

t_rtl is the latest arrival at d[23:0] from the clk pin, through the clock tree, the flip-flop and the output buffer, with the 5 % late derate. The earliest arrival, with the early derate, bounds the other end of the data window. Both count from ck_logic, which is ck0 after its corrector and clk_buf. The phase that the first retime samples on takes its own corrector, clk_mux4 and a matched buffer with the retimes' load, so it reaches the retimes' clock pin k × 125 ps plus clock_pin_ps after ck_logic. The lane bench measures clock_pin_ps at its corner (datasheet, section 13). tools/stimulus.py choose_psel takes the phase with the larger of its two margins at that pin, the margin after the latest change and the margin before the earliest change of the next word, and a tie goes to the lower phase.

The table below is bench/logic_timing.csv, written by tools/logic_timing.py from the flow bench on the RTL of commit 43399e9 and the clock pins of lane runs on the benches of commit b9c639e (schematic), each at the psel of the table.

| Corner | t_rtl (ps) | Earliest (ps) | clock_pin_ps | psel | Margin (ps) | Next best phase (ps) |
|---|---|---|---|---|---|---|
| slow | 333.0 | 267.5 | 24.1 | 0 | 191.1 | 1: 118.4 |
| typical | 224.1 | 182.4 | 21.3 | 3 | 172.2 | 0: 161.1 |
| fast | 157.1 | 129.7 | 18.0 | 3 | 235.9 | 0: 111.6 |

The flow bench takes clock_pin_ps from the table, chooses psel from its own t_rtl and earliest change, and prints table_mismatches, the corners whose psel differs from the table or whose t_rtl differs by more than 2 ps. The project row timing_table holds that count to 0, and the lane row clock_pin_table holds the lane's own clock_pin_ps to within 2 ps of the table. The typical figures come from the routed block timed again with the typical Liberty and the same parasitics, since the flow itself times slow and fast. At the typical corner psel 0 is only 11.1 ps worse than psel 3, so a small move of the placement or the clock pin can change it there. The clock pin itself moves with the phase, 18.6 ps at psel 0 and 21.3 ps at psel 3 at tt, because each phase has its own corrector code. A change of psel changes nothing else, because the logic's lane alignment follows the register.

psel resets to 0. With the table above it leaves 191.1, 161.1 and 111.6 ps at the slow, typical and fast corners, and the flow bench prints the smallest as reset_psel_margin_ps, which the project row reset_psel holds to at least 50 ps, the SDC's allowance for the retimes' aperture and offset. psel 3, the earlier reset value, leaves 66.1 ps at the slow corner by this rule, and left 45.6 ps on the table of commit 71e4c85 with the clock pin left out.

## 5. Layout fault

The planted slip (tests/faults/flow_early_derate.patch) leaves the early derate out of the SDC, so the SDC derates only late delays. The flow bench reads the early derate back from the earliest clk-to-d path with and without the SDC's derates, so the fault must take derate_pct to 0 and fail the row flow_derate, without any figure from the script's own settings.

The fault has release = true in signoff/lane.toml, so it runs with `signoff run --release` only, because its patched copy reruns the whole flow. The release check of commit 00dc5b6 (doc/release/00dc5b6.txt) ran the whole patched flow. It read derate_pct 0.00 against the row's 5 with route_violations 0, so flow_derate failed, and its slack stayed positive (11.65 / 7.10 ps at the slow corner and 83.80 / 9.15 ps at the fast one), so no slack row failed. Its t_rtl moved with the new routing, so the patched flow also differed from the timing table. An earlier check, before any whole patched run, took a copy of a routed run, removed the early derate from the SDC that the final step reads (6_1_fill.sdc), ran the final report step and the typical timing again, and read derate_pct 0.00 the same way.

## 6. Layout

Figure 1 is the routed block, drawn from the flow's GDS by `make logic-layout`.

![Routed tx_logic](plots/logic_layout.png)
