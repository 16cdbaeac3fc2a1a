# boxwood-dac PAM4 transmit lane datasheet

Pre-layout, ASAP7 predictive FinFET PDK. Every figure in this datasheet comes from the schematic (xschem leaf cells with junction areas on every device and 0.15 fF of estimated wire load on each local net) unless it names an earlier commit, and each names the bench and corner that produced it.

## 1. Design

The lane sends 8 GBd PAM4 (16 Gb/s) over 0.5 m of twinax with package traces at both ends. The logic turns each 32-bit word into sixteen 5-bit DAC codes, serialises them 16:4 at 2 GHz and presents 24 data bits, four lanes of six slices. From the retimer onwards every block is transistors.

Each data bit is sampled by a TSPC flip-flop on the phase that clk_mux4 selects (psel), then retimed by a pair of TSPC flip-flops (true and complementary) on phase i+2 for lane i. Two overlapping 2 GHz phases, phase i AND phase i+3, make a 1-UI window in one window gate a lane, which all six slices share, and in each slice a second AND gate, the switch driver, passes the window to one of the two switches of the lane's pair in the DAC cell. Each switch driver is scaled with its cell's weight, so every unit of switch gate sees the same driver and the binary and unary currents switch together. The window gate makes adjacent windows overlap at the temperature where bring-up ran, so that the gates of a handover cross well above v_on and the tail is never starved. The duty loops hold their codes after bring-up (section 6) and the corrector's delay per code changes with temperature, so a lane brought up cold and run hot has windows shorter than a UI: its adjacent gates cross below v_on at every handover and its near-end eye shrinks. Each DAC cell has one slvt tail and four switch pairs, one pair per lane, so the 4:1 selection happens in the DAC's own switches and no multiplexer is stacked on the output. Slices 0 to 2 carry the binary bits (weights 1, 2 and 4) and slices 3 to 5 the unary bits (weight 8 each), so a code drives 31 unit currents of 258 µA to txn or txp and the differential output is (2·code − 31) LSB.

Each of the four bench phases passes a duty-cycle corrector (dcc_buf) and a clock buffer (clk_buf). The corrector moves only the falling edge of its phase, because the falling edge of phase k closes the window of lane k+1, while the rising edges keep the quadrature of the input phases.

## 2. Changes from the published design

The table lists where the lane departs from A Cryo-CMOS DAC-based 40 Gb/s PAM4 Wireline Transmitter for Quantum Computing Applications, and why.

| Change | Reason |
|---|---|
| 0.7 V supply, slvt devices in the DAC | The output falls to about 0.33 V at the slow corner, so switch and tail share about 0.3 V |
| Quarter-rate selection merged into each DAC cell | There is no headroom for a CML multiplexer stacked on a driver |
| 5-bit DAC, 3 binary and 3 unary cells | 16 Gb/s over a short cable needs fewer levels, and the level-map trim recovers RLM |
| 16:4 serialiser in the logic at 2 GHz in place of a 64:4 transistor multiplexer | ASAP7 logic closes 2 GHz, so the transistor path starts at the retimer |
| 0 to 105 °C | Accelerator boards, not a cryostat |
| Duty-cycle correction on each phase | The window is set by the phase duty, and 45 % input duty would give 100 ps UIs |

## 3. Ports

The lane top (tx_lane) has the ports below. The four supply pins are tied together at the die behind the package network, and the lane bench meters each of them for the energy split.

| Port | Direction | Description |
|---|---|---|
| vdda | supply | Terminations and DAC bias, so it carries the DAC current |
| vdds | supply | Retimers, pulse generators and switch drivers of the six slices |
| vddc | supply | Clock path with its correctors and clk_mux4 |
| vddm | supply | Duty senses and comparators |
| vss | supply | Ground of every block |
| ck0, ck90, ck180, ck270 | in | 2 GHz phases, 45 % duty in the specification's runs |
| d[23:0] | in | 2 GHz data, d[4·s + i] is slice s and lane i |
| psel[1:0] | in | Phase of the first retime |
| dcc0[6:0] .. dcc3[6:0] | in | Corrector codes, code 0 the least delay |
| cmp_clk, chop | in | Comparator clock and chopper state from the logic |
| cmp[3:0] | out | Raw comparator decisions: 1 when the phase is high for more than half the period while chop is 0, inverted while chop is 1; only the logic restores the polarity |
| ck_logic | out | Buffered ck0 that clocks the logic at 2 GHz |
| iref | in | 100 µA reference |
| txp, txn | out | Pads, 50 Ω to vdd and 150 fF each |

Each corrected phase is sensed at the clk_buf output, where the slices see it, by one duty_sense and one strongarm inside tx_lane. cmp_clk and chop are shared by the four comparators. cmp[k] is held from one cmp_clk to the next and is undefined until the first cmp_clk after power-up.

## 4. Blocks

The leaf cells are xschem schematics and the levels above them hand-written SPICE.

| Block | Form | Devices and sizing |
|---|---|---|
| tspc_dff | xschem | 13 slvt devices, clocked devices 8 to 12 fins, static q and qb |
| clk_mux4 | xschem | NAND-NAND select of the raw phase, 44 devices, every one at least 8 fins |
| pulse_and | xschem | NAND2 and inverter, sized by logic (12-fin pull-ups), stack (16-fin nmos stack) and drive (16p and 14n output); window gate 42p, 70n, 224p and 196n; switch drivers all three equal to the cell's weight |
| dac_cell | xschem | Tail 40 fins a unit, switches 20 fins a unit, weight 1, 2, 4 or 8, 0.2 fF a unit from each switch gate to the other output |
| dac_bias | xschem | Replica switch over a 16-fin replica tail, 2 kΩ and 1 pF filter on vbias |
| dcc_buf | xschem | 360 µA ramp source and switch into seven binary-weighted switched loads, eight-stage fixed rising-edge path |
| dcc_bias | xschem | 16-fin pfet diode on a mirror of the DAC's tail bias, 1 pF to vdd, gate of the four ramp sources |
| clk_buf | xschem | Two inverters, 12 and 48 fins |
| duty_sense | xschem | 20/14-fin complement inverter, two RC poles a side (20 kΩ and 250 fF, 400 kΩ and 12.5 fF) |
| strongarm | xschem | 2-fin chopper, StrongARM with an 8-fin pair and tail, output inverters into a NOR latch |
| term_pad | SPICE | 50 Ω × rspread to vdd, 150 fF × cspread |
| slice, clock_path, tx_lane | SPICE | The levels of section 1 |
| supply_net, channel | SPICE | Fixed at every corner: 0.1 Ω, 0.3 nH, 200 pF; RLGC twinax and package model |

Every device instance carries its source and drain junction areas and perimeters (ASEJ, ADEJ, PSEJ and PDEJ), which tools/netlist.py writes at build time, and the kit cells that drive the benches get them by the same rule when tools/kitcells.py copies them. A device of n fins is taken as one gate finger n × 27 nm wide (the cards' fin pitch) with 34 nm of diffusion on each side (the 54 nm gate pitch less the 20 nm gate), so each junction has an area of n × 27 nm × 34 nm and a perimeter of 2 × (n × 27 nm + 34 nm). Where the schematic draws a stack, a net that joins exactly two diffusions of one polarity in series, the two devices share one region and each takes half of it. The ASAP7 cards set no junction capacitance of their own, so the BSIM-CMG defaults apply (5e-4 F/m² of area and 5e-10 F/m of sidewall), and the sidewall dominates. Every local net also carries its 0.15 fF × cspread of wire load.

The table gives the drain capacitance of one 20-fin device of each flavour, off, with 0.5 V of reverse bias on its drain, from an ac run at 1 GHz at tt (`make junction-caps`, bench/junction.py, commit e1d514c). The junction adds 0.51 fF to every flavour, more than twice what the drain shows without areas.

| Device, 20 fins | Drain capacitance without areas (fF) | With areas (fF) |
|---|---|---|
| nmos_slvt, pmos_slvt | 0.2256 | 0.7352 |
| nmos_lvt, pmos_lvt | 0.2256 | 0.7352 |
| nmos_rvt, pmos_rvt | 0.2256 | 0.7352 |
| nmos_sram, pmos_sram | 0.2044 | 0.7141 |

A UI width is the width of a window at the DAC switch gates, read where the gate crosses v_on, and the spread includes the ideal 125 ps, so that both a gap between adjacent windows and an excess overlap read as spread. v_on is the gate voltage at which one switch of a cell, with the cell's other switches off, carries half of the cell's tail current. The lane, dcc and handover benches measure it at their own corner before they read any width, from a DC run of bench/v_on.sp. That deck holds one weight-8 dac_cell with dac_bias and both term_pads. The measured gate (sn0) is driven by its own pulse_and (logic, stack and drive 8) whose inputs sit on its own supply, and the sweep moves that supply from 0 to vdd in 1 mV steps. The other seven gates are held off by pulse_ands on the die supply with one input low, and the current is read by a 0 V source in the supply pin of the outn pad. v_on is where that current first reaches half its value at vdd. The table gives it at each corner.

| Corner | v_on (V) |
|---|---|
| tt | 0.339 |
| ss | 0.363 |
| ff | 0.319 |

The lane, dcc and handover benches printed the same v_on in the release check of commit 91c5623 (v_on_v). v_on lies well below the plan's estimate of 0.45 to 0.55 V. At half current the tail node has fallen to about 0.05 V (0.048 V at tt), so the tail device is out of saturation and the switch needs less gate voltage than a saturated tail would ask for. A weight-1 cell gives the same v_on within 1 mV at every corner, from a scratch copy of the deck, so one weight-8 cell stands for all six.

The lane bench also prints gate_skew_ps, the largest crossing-time difference at v_on between a weight-1 gate (slice 0) and the weight-8 gates (slices 3 to 5) of the same lane and side, over every rising and falling edge that both make in one window after the skip (project row gate_skew, at most 1 ps). It read 0.513, 0.763 and 0.400 ps at tt, ss and ff in the release check of commit 91c5623, the weight-8 gates crossing ahead.

## 5. Channel

The channel is two uncoupled 50 Ω lines (100 Ω differential). Each is a package trace of 4 mm, six lossy RLGC cells of twinax and a lossless T line that carries the bulk of the delay, then the far package trace. Each lossy cell has five parallel R-L branches in series (skin loss) and matching shunt R-C branches (dielectric loss); the shunt branches are matched to the series ones so that each short cell stays at 50 Ω, so the shunt loss follows the series curve rather than f alone. Pads and the far-end load are in the lane deck.

The channel bench (commit 78a6a5e, no corners, run with --details) gives the loss below, 100 Ω differential source and load, pads excluded.

| Frequency (GHz) | 1 | 2 | 4 | 8 | 16 |
|---|---|---|---|---|---|
| SDD21 loss (dB) | 3.54 | 5.32 | 8.00 | 12.59 | 20.17 |

A 125 ps pulse arrives 2.19 ns after it is sent, with a first post-cursor of 0.21 and a pre-cursor of 0.014 of the main cursor.

![Channel loss](plots/channel_loss.png)

## 6. Logic

The logic (tx_logic, SystemVerilog in rtl) runs on ck_logic at 2 GHz, so the logic and the transistor path share one clock. It takes a 32-bit word at 500 MHz (word_clk, from a register), or PRBS7 words from its own source, and applies the Gray map, a 64-entry FFE table, the thermometer code and the lane alignment of psel. The table holds code = clamp(round(15.5 + Σ t_j·(L(s_j) − 15.5)), 0, 31) for each symbol with its successor and predecessor, with the taps in units of 1/128, and a pipelined datapath rebuilds it in 70 clk after reset and after any level or tap write. d carries code 16 while it is rebuilt. doc/logic.md gives the modules and the edge timing.

The registers are listed in the table below.

| Address | Register | Width | Reset | Description |
|---|---|---|---|---|
| 0 to 3 | level0 .. level3 | 5 b | 1, 11, 21, 31 | PAM4 level map in DAC codes |
| 4, 5, 6 | tap_pre, tap_main, tap_post | 8 b signed | 0, 127, 0 | FFE taps in units of 1/128 |
| 7 | psel | 2 b | 0 | Phase of the first retime |
| 8 | source | 1 b | 1 | 0 for the user word, 1 for PRBS7 |
| 9 | dcc_force | 1 b | 0 | Corrector codes from dcc_code0 .. 3 instead of the loops, and bring-up ends done without a search |
| 10 to 13 | dcc_code0 .. dcc_code3 | 7 b | 64 | Forced corrector codes |
| 14 | settle | 8 b | 16 | Word clocks that a search step waits |
| 15 | timeout | 16 b | 8192 | Word clocks that bring-up may take |
| 16 | status | read only | | done, fail, a range flag per phase, busy |
| 17 to 20 | codes of phase 0 .. 3 | read only | | Code found with chop 0 (bits 6:0) and with chop 1 (bits 14:8) |
| 21 | bringup_time | read only | | Word clocks from reset or restart to done or fail |
| 22 | restart | write only | | A write of 1 runs bring-up again, which loads codes for the present temperature; write it after a large change of temperature |

Bring-up builds the table and then runs the four duty loops side by side. In each chop state a loop makes a 7-step successive approximation from code 64. Each step waits settle word clocks for the average, raises cmp_clk for one word clock and samples cmp one word clock after it falls. The decision is cmp XOR chop, and the bit is cleared when the phase is high for more than half the period. The loop then loads the mean of its two codes. A loop raises its range flag only when a search ends at code 0 or 127 with its last decision still pointing outwards. Bring-up ends in done when every loop ends with no flag, and in fail when a flag rises or timeout word clocks pass. With dcc_force set, bring-up runs no search. It ends done once the table is built, 18 word clocks after a restart, a search in progress stops on the next word clock, and the correctors keep the forced codes. From reset it takes 21 + 14·(settle + 2) word clocks, 273 at the reset value of settle. The loops and the forced codes leave reset at code 64, so the windows stay near one UI before bring-up.

## 7. Model

The real-number model (tx_model, SystemVerilog in model) stands for the transistor lane with the same pins as the logic sees them. It reads its parameters from a file that the model bench writes from block runs on transistors at its corner. doc/model.md gives the parameter file, the checks and the tests. The equations are given below, with T = 500 ps and UI = 125 ps.

| Part | Equation | Parameters from |
|---|---|---|
| Retimers | Lane i of frame n leaves in frame n + 1 − a(i), a(i) = floor((i + 2 − psel − 0.5)/4) | psel |
| Corrector | D_k = D_in,k + Δ(code_k)/T | Added high time against code, corrector block run |
| Windows | W_i = D_(i+3)·T − UI, opening at i·UI + e_o(t) and closing W_i later plus e_c(t), each edge shifted at its own nominal time | The same |
| Sense | Each average follows its phase through two poles of τ, so the difference approaches (2·D_k − 1)·vdd | τ from the comparator bench's sense run |
| Comparator | On each rising cmp_clk, cmp_k = [sense_k > trip_chop,k] XOR chop, held until the next | Both chopped trip points, comparator bench |
| DAC | Level v(c) per code at the near-end pad, one pole of τ_dac | DC levels and edge, DAC block runs |
| Channel | v_far(t) = Σ_n (v(c_n) − v(c_(n−1)))·s(t − t_n), s = n ∗ g′ | Near-end step n into 50 Ω a pin, DAC block run, and the channel's own step g from an ideal source |
| Supply ripple | v_r(t) = 17.5 mV·sin(2π·200 MHz·t), e_o = k_t,open·v_r and e_c = k_t,close·v_r, v scaled by 1 + k_i·v_r(t) | Ripple block run, rising gates for k_t,open and falling gates for k_t,close |

The model stops at an assertion on a code outside 0 to 31 or 0 to 127, a window of 0 UI or less or over 1.5 UI, a parameter that is missing or not finite, a corrector table that is not monotonic, and an unknown input once the logic is out of reset. It counts every window under half a UI, which corrector code 0 gives at the corners, and prints the count and the shortest window at the end of each run (model_narrow_windows, model_shortest_window_ui). The logic bench fails a model case with any such window, and the model bench stops with an error.

The model's eye is read as the lane's, at one sampling phase for all three eyes. Its estimate at 1e-12 closes each eye by 2·Q·σ, with Q = 7.03, σ² = σn² + (slope·σj)², σn = 1 mV rms and σj = 0.5 ps rms. This is an estimate from the model, not a measured error rate. The taps are chosen, and the model's eye height that the lane is compared with is read, on a steady supply, as the lane bench runs the lane. The kept taps run once more under 35 mVpp of 200 MHz ripple for the estimate at 1e-12. The model's far end is the DAC's near-end step into the channel's 50 Ω a pin convolved with the channel's response from a run of its own, so the comparison tests that split. It cannot see an error in the netlists or the far-end load that both sides share, and the handover dip, the reflections from the channel's input impedance and the supply network are in the lane alone (doc/model.md).

Peak-distortion analysis of the model's far end over every symbol sequence through the FFE gives a worst-case eye of 11.16, 14.62 and 17.79 mV and 0.254, 0.284 and 0.398 UI at tt, ss and ff on a steady supply, against 36.40 to 37.10 mV for PRBS7, and worst-case estimates at 1e-12 of −4.16, −2.57 and 2.14 mV with the ripple, so the eye is closed at 1e-12 for the worst sequences at tt and ss (model bench, release check of commit 91c5623, model; Lane model, section 5). These figures are reported and held against no row.

## 8. DAC levels and the level-map trim

The dac bench holds the DAC as tx_lane holds it, dac_bias and six dac_cell instances with pads, channel and far-end load, FFE off, and reads the near-end level of every code from operating points, one a code on one copy of the DAC a seed, with lane 0's switch gates driven by the slices' own pulse_and pairs from kit inverters that hold ck0 and ck3 high and the data bits of the code. Mismatch is a threshold offset (delvtrand) on every device, 15 mV for one fin over the square root of the fin count, drawn from fixed seeds 1 to 20. RLM is read as in IEEE 802.3 clause 120D.3.1.2 from the four level means. The trim (tools/level_trim.py) tries every map of span 27 to 31 codes with rising levels and keeps the best RLM, ties going to the larger span. The model bench runs the same trim on the model's DAC levels at its corner, and the lane and the model use that map. The de-emphasis is read with the post tap at a quarter of full scale (taps 0, 96 and −32) on each seed's trimmed map, as 20·log10 of the transition swing over the held swing of the outer symbols. doc/dac.md gives the method, each seed's figures and the planted fault.

The rows of this bench (rlm, rlm_stretch, rlm_untrimmed, dac_seeds and deemphasis) are given in section 14. Its other figures, from the same run, are in the table below.

| Figure (worst of 20 seeds) | tt | ss | ff | Specification |
|---|---|---|---|---|
| Smallest span the trim chose | 27 | 27 | 27 | |
| Seeds whose trimmed map misses the RLM row | 0 | 0 | 0 | |

The figures are from the dac bench on the schematic, with junction areas on every device. The de-emphasis meets its row but not the plan's 6 dB budget, mostly because the FFE rule rounds the held codes of some span-27 maps (design notes, entry 54). RLM and de-emphasis are ratios, so a bias error that scales every cell passes both (entry 55).

## 9. Duty correction with mismatch

The dcc bench splits each seed's duty loops into their parts, since a closed loop on transistors costs about 300 ns of clock path a search. Per seed it measures the corrector's duty at two codes on every phase, both chopped trip points of every phase's comparator (sense poles preset by .ic), runs the logic's own bring-up on the model with that seed's figures as its parameters, and reads all 48 switch-gate windows at v_on (section 4) in one transient of the clock path, the pulse generators of six slices with their DAC cells, and the duty senses, at the codes the logic loaded. Mismatch is a threshold offset on each of the 842 devices of the clock path, window gates, switch drivers, senses and comparators, seeds 1 to 10. doc/dcc.md gives the method, every printed figure and how the worst seed's spread is made up.

The rows ui_spread_dcc and dcc_seeds are given in section 14. The bench's other figures, from the same run, are in the table below.

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| Spread without mismatch at the nominal code (ps) | 4.672 | 5.173 | 4.975 | reported |
| Seeds flagged by the loops, bring-up on the model | 0 | 0 | 0 | |
| Residual duty, worst seed and phase (ps) | 0.97 | 0.91 | 1.19 | reported |
| Corrected duty at code 0 and 127, 45 % input | 35.03, 60.63 % | 32.37, 55.66 % | 36.44, 66.48 % | 50 % inside |
| Worst step of the corrector (ps) | 1.102 | 1.045 | 1.511 | at most 1.2 at ss (plan) |
| Headroom for a 42 % and a 56 % input (codes) | 38.8, 18.8 | 15.6, 33.4 | 58.0, 10.7 | at least 8 at ff (plan) |
| Spread with phase 1 late by 5 ps (ps) | 9.49 | 9.50 | 9.66 | reported |

The figures are from the dcc bench in the release check of commit 91c5623 on the schematic, with junction areas on every device and the widths read at v_on. The row is met at every corner, by 0.8 ps at ss. Without mismatch the windows already spread 4.7 to 5.2 ps, because the window gate overlaps adjacent windows so that the gates of a handover cross above v_on, and mismatch of the four phase paths adds up to 2 ps, which the loops cannot see (doc/dcc.md).

One closed loop on transistors (`make dcc-closed-loop`, doc/closed_loop.md) ran the logic inside ngspice through d_cosim around the clock path, senses and comparators at tt without mismatch: bring-up ended done in 273 word clocks with code 84 on every phase, against 83 from the model bench at the same corner, within the one code that the plan asks for (schematic, run at commit 400bf80, 6758 CPU s). The transistor sense reads about 1.8 mV below an ideal one, which moves the last decision by one code. The plan's check on two mismatch seeds was not run. The run predates the junction areas and the current-source ramp of the corrector, and it has not been run again on the present design.

## 10. Supply-induced jitter

The jitter bench runs the whole lane (tx_lane) at code 31, every data input held at 1 through the kit data inverters, so that each of the 24 sn gates carries its lane's window in every cycle and the six real slices load the corrected phases. The phases come from kit clock inverters on the bench supply at 45 % input duty, the corrector code (the 50 % code of the bench's own corrector run) and psel (the logic timing table's) pass kit inverters on the die supply as the logic's outputs do, and the pads drive the channel into the far-end pads and load. Two copies of the lane run in one deck, each behind its own supply network, one from a steady source and one from a source that carries a 200 MHz sine scaled by the network's gain (1.104) so that its die sees 35 mVpp. Both start in the network's steady state: the die node is held through the operating point at the voltage that the lane's mean current (from a two-cycle run without ripple) leaves on it, and the sine starts at the phase where the inductor's ripple current peaks, so that no start-up ringing is left. The bench fails when a 200 MHz sine leaves more than 5 % of the die's ripple difference unexplained. After 0.5 ns the bench pairs every rising and falling edge of the 24 sn gates (vdd/2) over one ripple period, ten clock cycles, with the same edge of the steady copy. added_pp_ps is the peak-to-peak of those offsets over all edges, and the rising and falling edges are also given apart.

The row added_jitter is given in section 14. The table below gives the bench's other figures from the same run (release check of commit 91c5623), with junction areas on every device at the wire load of the schematic, and beside them the bench at doubled wire load (2x, `make wire-loads` on the same commit, section 12). The rising edges open the windows and the falling edges close them.

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| Rising / falling edges apart (ps) | 1.026 / 1.426 | 1.611 / 4.708 | 0.868 / 0.645 | reported |
| Added jitter, all edges, 2x (ps) | 1.187 | 4.780 | 0.990 | at most 8 (plan budget 6 at ss) |
| Window-closing path at the bench's code (ps) | 154.8 | 186.4 | 138.4 | reported |
| Corrector code and psel | 75, 3 | 98, 0 | 57, 3 | |

At ss the row holds 3.3 ps of margin, and 3.2 ps at 2x, and the plan's 6 ps budget is met at both loads. Before the current-source ramp, with junction areas on the switched-pfet ramp, the same bench read 8.661 ps at ss (design notes, "Junction areas took the added jitter past 8 ps at ss"). The closing path at ss is about 186 ps, longer than the 150 ps that the plan's review set for it at the 45 % code (DR-3), because the source and the re-sized loads carry more junction capacitance. Its delay no longer follows the supply as strongly, so the longer path costs little jitter, but at ss the closing edges still move 4.7 ps against 1.6 ps on the opening edges.
The edge that closes each window passes the corrector's ramp. Its ramp is charged by a 360 µA current source whose gate follows vdd through dcc_bias, a pfet diode on a mirror of the DAC's tail bias held to vdd by 1 pF, so the ramp's slope no longer follows the supply as a switched pfet's did, and the code bits' own gate drive follows the die supply as on the chip. The choice against a filtered corrector supply, and the steps that brought the closing edge there, are in the design notes ("Ramp charged by a mirrored current" and the entries after it).


## 11. Crossed corners

The locked corners pair slow process with high temperature and low supply, and fast process with low temperature and high supply. `make crossed-corners` (tools/corner_runs.py) runs the block benches once at four crossings that the specification's ranges also allow: slow process at 0 °C (ss_cold), fast process at 105 °C and 0.665 V (ff_hot_low), slow process with resistors and capacitors low (ss_passive_lo), and fast process with them high (ff_passive_hi). The lane runs at ss_cold and ff_hot_low. The table below comes from those runs at commit 91c5623 on the schematic, and doc/crossed_corners.md holds every row.

| Bench, row | ss_cold | ff_hot_low | ss_passive_lo | ff_passive_hi | Specification |
|---|---|---|---|---|---|
| lane, bit errors in 338 bits | 0 | 0 | | | 0 |
| lane, eye height (mV) / width (UI) | 37.06 / 0.514 | 35.49 / 0.554 | | | at least 20 / 0.30 |
| lane, UI-width spread at v_on (ps) | 2.439 | 3.125 | | | at most 8 |
| lane, gate_skew (ps) | 0.703 | 0.451 | | | at most 1 (project row) |
| lane, clock pin against the table (ps) | 2.78 | 3.12 | | | within 2 (project row, missed) |
| handover, largest near-end dip (mV) | 4.249 | 5.697 | 6.658 | run failed | at most 10 |
| jitter, added peak-to-peak (ps) | 3.36 | 1.353 | 4.697 | run failed | at most 8 |
| dcc, UI-width spread, worst of 10 seeds (ps) | run failed | 5.626 | 6.681 | run failed | at most 8 |
| retimer, setup / hold slack (ps) | run failed | 89.8 / 17.1 | run failed | 93.4 / 14.4 | at least 0 |
| dac, RLM after trim / de-emphasis (dB) | 0.9797 / 5.577 | 0.9788 / 5.588 | 0.9841 / 5.612 | 0.974 / 5.562 | at least 0.93 / 5 |
| comparator, wrong decisions | 0 | 0 | 0 | 0 | 0 |
| model, eye at 1e-12, estimate (mV) | 21.46 | 19.44 | 17.79 | 24.57 | at least 10 |

Every row that ran held, except the lane's clock pin against bench/logic_timing.csv. That table holds the flow's delays at the locked corners, and at a crossing the clock path is 2.8 to 3.1 ps away from them, which moves the data window against the retime clock by as much while the retime margin stays at 187.7 and 232.7 ps. Six runs stopped on an operating point. The corrector's duty deck of the dcc bench found none at ss_cold and ff_passive_hi, the corrector sweep of the retimer bench none at ss_cold and ss_passive_lo, and the lane's steady start behind the handover and jitter benches none at ff_passive_hi. The dcc and retimer benches stop in the same way at ss_cold on commit 17b87ab, before the present pulse generator, and the crossings had last been run before the junction areas. The steady start at ff_passive_hi did converge on commit 17b87ab, so that failure came with the shared window gates (design notes, "Crossed corners after the junction areas").

## 12. Doubled wire loads

ASAP7 has no analog layout here, so doubled wire loads stand in for it. `make wire-loads` (tools/corner_runs.py) reran every bench at every corner with 0.30 fF on each local net in place of 0.15 fF, on the schematic with junction areas on every device, at commit 91c5623. doc/wire_loads.md holds every row beside the 1x figures of the release check of the same commit (section 15), and the table below gives the 2x figures of the rows closest to their limits.

| Row | Corner | 2x | Status at 2x |
|---|---|---|---|
| Handover dip (mV) | tt / ss / ff | 3.828 / 4.143 / 2.932 | met |
| gate_skew (ps) | tt / ss / ff | 0.780 / 1.185 / 0.518 | missed at ss |
| UI-width spread, lane, at v_on (ps) | tt / ss / ff | 3.021 / 3.071 / 2.949 | met |
| UI-width spread, worst of 10 seeds, at v_on (ps) | tt / ss / ff | 6.013 / 6.894 / 5.075 | met |
| Added jitter (ps) | tt / ss / ff | 1.187 / 4.780 / 0.990 | met |
| Retimer setup / hold slack (ps) | tt / ss / ff | 85.8 / 17.9, 72.4 / 23.7, 92.6 / 14.9 | met |
| Smallest far-end eye height (mV) / width (UI) | tt / ss / ff | 37.49 / 0.552, 37.62 / 0.516, 36.51 / 0.616 | met |
| Energy (pJ/b) | tt / ss / ff | 0.577 / 0.537 / 0.656 | met |

The doubled load misses one project row. The weight-1 gates carry the same 0.15 fF of wire on each net as the weight-8 gates, on an eighth of the gate load, so the extra wire slows them most, and at ss the weight-8 gates then cross 1.185 ps ahead against the row's 1 ps (0.763 ps at 1x). The lane's operating point converged at every corner, and the lane carried its 338 bits with no error at each.

## 13. Logic implementation

The logic goes through the stock OpenROAD-flow-scripts on the asap7 platform by one script (flow/run_flow.sh) at 2 GHz, with the slow and fast corners in every repair, a 5 % derate early and late at both, and port budgets that describe the transistor lane (doc/flow.md gives the constraints and every setting). The flow bench reads its figures from the flow's own reports. Its rows (route_drc, flow_derate and the slack at the slow and fast corners) are given in section 14. The table below gives its other figures in the CI run of commit 91c5623, from the routed layout with the flow's own parasitics, now on eight threads, beside those of the CI run of commit 71e4c85, before psel reset to 0.

| Figure | 91c5623 | 71e4c85 |
|---|---|---|
| Cells, without fill and taps | 6560 | 6542 |
| Core area (µm²) | 1586 | 1586 |
| t_rtl at the slow, typical and fast corners (ps) | 333.01, 224.08, 157.13 | 329.44, 221.46, 155.01 |
| Earliest change at the slow, typical and fast corners (ps) | 267.45, 182.38, 129.65 | 264.26, 179.92, 128.23 |

![Routed logic](plots/logic_layout.png)

The logic's outputs change between the earliest change and t_rtl after ck_logic, which is ck0 after its corrector and clk_buf. The flow gives both at the slow and fast corners, and the routed block timed again with the typical Liberty gives them at the typical one. The selected phase reaches the first retimes' clock pin k × 125 ps plus clock_pin_ps after ck_logic, through its own corrector, clk_mux4 and a buffer loaded by the 24 retimes, and the lane bench measures clock_pin_ps at its corner. psel is the phase with the larger of its margins at that pin to the latest change and to the earliest change of the next word. tools/logic_timing.py writes the table below into bench/logic_timing.csv from the flow run of the RTL of commit 43399e9 and the lane runs on the benches of commit b9c639e, and the lane and model benches take psel and the data window at their corner from it.

| Lane corner | Flow corner | t_rtl (ps) | Earliest change (ps) | clock_pin_ps | psel | Margin (ps) | psel 0, the reset value (ps) |
|---|---|---|---|---|---|---|---|
| ss | slow | 333.0 | 267.5 | 24.1 | 0 | 191.1 | 191.1 |
| tt | typical | 224.1 | 182.4 | 21.3 | 3 | 172.2 | 161.1 |
| ff | fast | 157.1 | 129.7 | 18.0 | 3 | 235.9 | 111.6 |

psel resets to 0, which clears the SDC's 50 ps for the retimes' aperture and offset at every corner (project row reset_psel). The flow bench chooses psel from its own timing and the table's clock pins and prints table_mismatches, the corners whose psel differs from the table or whose t_rtl differs by more than 2 ps (project row timing_table). The lane bench first times its own ck_logic and data inverters on a 1.2 ns run from its operating point and then places the 24 bits' changes evenly from the earliest change to t_rtl after ck_logic, so that both ends of the data window reach the first retimes as on the chip. It prints the window it saw after ck_logic, clock_pin_ps against the table (project row clock_pin_table, within 2 ps) and the first retimes' smallest margins at cksel over the run (project row retime_margin, at least 50 ps). The flow's slow corner (0.63 V, 100 °C) lies below the lane's ss supply and its fast corner (0.77 V, 25 °C) above the lane's ff supply, so the table is pessimistic at both ends. At the typical corner psel 0 is only 11.1 ps worse than psel 3, so psel can move there with the placement, and the retimer bench checks all four values of psel at every corner with the data in the middle of its window.

`make gate-level` simulates the routed netlist of that run in Icarus on the platform's cell models, zero delay, beside the RTL (doc/logic.md, section 5). At commit 52ff58e the reset test left no unknown output bit, and bring-up on the model ended done in 273 word clocks with codes 82, 79, 83 and 78 on the nominal figures and in fail with the expected flags on a parameter file that no loop can trim, the same as the RTL in every figure.

## 14. Results

Every row of the specification is given once, in the table below, from the release check of commit 91c5623 on a fresh clone with an empty HOME (section 15), whose spec check passed 37 of 37 items. The figures come from the schematic with junction areas on every device, or from the real-number model where the bench is model, or from the routed logic where the bench is flow. UI widths are read at v_on of the corner (section 4). The run of `.ci/run` on a fresh clone of the same commit printed the same figure for every row. doc/results.md holds every row of the configuration at every corner with its limit and its source, generated from the release check's values. The lane carries PRBS7 on the corrector codes, FFE taps and level map that the logic found on the model at its corner, with psel and the data window of the routed logic timed from its own ck_logic (section 13). A lane run compares 338 bits, so it shows that the lane carries data and gives no bit-error rate. The eye width is the span of sampling phases over which the eye is open at some level, each phase at its own best level; a slicer with one fixed threshold sees a narrower eye.

| Figure | Bench | tt | ss | ff | Specification |
|---|---|---|---|---|---|
| Bit errors / bits compared (PRBS7, Gray PAM4) | lane | 0 / 338 | 0 / 338 | 0 / 338 | 0 errors, at least 254 bits |
| Smallest far-end eye height (mV) | lane | 37.53 | 36.95 | 36.80 | at least 20 |
| Smallest far-end eye width (UI) | lane | 0.548 | 0.589 | 0.614 | at least 0.30 |
| v_on of the corner (V) | lane | 0.339 | 0.363 | 0.319 | reported |
| UI widths at v_on (ps) | lane | 126.79 to 128.64 | 127.60 to 128.43 | 127.41 to 128.55 | reported |
| UI-width spread with the ideal 125 ps (ps) | lane | 3.638 | 3.432 | 3.552 | at most 8 |
| Weight-1 to weight-8 gate skew at v_on (ps) | lane | 0.513 | 0.763 | 0.400 | at most 1 (project row) |
| Energy, retimer to pad (pJ/b) | lane | 0.573 | 0.531 | 0.653 | at most 1.5 |
| Model against transistors on the eye height (%) | lane | 3.02 | 0.40 | 0.63 | at most 20 |
| Eye-width change with 40 more symbols skipped (UI) | lane | -0.0036 | -0.0014 | -0.0021 | reported (DR-16) |
| Die supply peak-to-peak after the skip (mV) | lane | 8.100 | 4.471 | 9.131 | reported |
| psel and t_rtl (ps) of the lane run | lane | 3, 224.08 | 0, 333.01 | 3, 157.13 | from the flow |
| Data window after ck_logic, earliest and latest change (ps) | lane | 181.9 to 224.7 | 266.6 to 333.3 | 129.2 to 157.7 | from the flow |
| First-retime setup / hold margin at cksel (ps) | lane | 171.5 / 285.3 | 190.6 / 242.4 | 235.4 / 236.0 | at least 50 (project row, the smaller) |
| Clock pin after ck_logic less psel x 125 ps, against the table (ps) | lane | 21.29, 0.01 | 24.10, 0.01 | 17.99, 0.02 | within 2 (project row) |
| Largest time step of the lane run (ps) | lane | 2.500 | 2.500 | 2.500 |  |
| RLM after trim, worst of 20 seeds | dac | 0.9783 | 0.9822 | 0.9748 | at least 0.93 (0.95 stretch) |
| RLM at the reset map, worst of 20 seeds | dac | 0.9657 | 0.9665 | 0.9574 | reported (stretch) |
| Post-cursor de-emphasis range (dB) | dac | 5.585 | 5.577 | 5.557 | at least 5 |
| UI-width spread at v_on, worst of 10 seeds (ps) | dcc | 5.638 | 7.165 | 5.543 | at most 8 |
| Added jitter, 35 mVpp at 200 MHz (ps) | jitter | 1.426 | 4.708 | 0.868 | at most 8 |
| Bring-up on the model (word clocks) | model | 273 | 273 | 273 | at most 4096 |
| Corrector codes found by the logic on the model | model | 75, 75, 75, 74 | 98 | 57 | reported |
| Level map trimmed on the model's levels | model | 2, 11, 20, 29 | 2, 11, 20, 29 | 2, 11, 20, 29 | span 27 to 31 |
| FFE taps chosen on the model (pre, main, post) | model | -1, 105, -22 | -3, 98, -27 | -2, 100, -26 | reported |
| Model's smallest far-end eye height (mV) | model | 36.40 | 37.10 | 37.03 | reported |
| Model eye at 1e-12, estimate (mV) | model | 21.49 | 21.52 | 22.15 | at least 10 (stretch) |
| Worst-case eye from peak distortion, height (mV) / width (UI), estimate | model | 11.16 / 0.254 | 14.62 / 0.284 | 17.79 / 0.398 | reported |
| Worst-case eye at 1e-12, estimate (mV) | model | -4.16 | -2.57 | 2.14 | reported |
| Lanes off the alignment table, psel 0 to 3 | retimer | 0 | 0 | 0 | 0 (project row) |
| Worst setup / hold slack into the second retime (ps) | retimer | 88.3 / 18.1 | 76.7 / 22.4 | 95.4 / 15.2 | at least 0 (project rows) |
| Comparator decisions wrong in either chop state | comparator | 0 | 0 | 0 | 0 (project row) |
| Largest near-end dip at a handover, code 31 (mV) | handover | 4.176 | 4.533 | 6.911 | at most 10 (project row) |
| Adjacent switch gates cross at (V) | handover | 0.601 to 0.634 | 0.532 to 0.571 | 0.637 to 0.671 | at or above v_on |
| Routing violations / derate (%) | flow | 0 / 5.00 |  |  | 0 / at least 5 |
| Setup / hold slack, slow and fast (ps) | flow | 9.64 / 18.62, 83.68 / 14.63 |  |  | at least 0 |
| Timing-table mismatches / reset psel's smallest margin (ps) | flow | 0 / 111.6 |  |  | 0 / at least 50 (project rows) |
| Logic bench failures / checks | logic | 0 / 21982 |  |  | 0 failures, at least 1000 checks |
| Impossible calibrations flagged / run | logic | 4 / 4 |  |  | at least 1 |
| Unknown output bits after reset (Icarus) | logic | 0 |  |  | 0 |
| Channel loss at 4 GHz, pads excluded (dB) | channel | 8.0034 |  |  | 7.8 to 8.2 |
| Channel pulse against the inverse FFT of S21 (% of peak) | channel | 0.0466 |  |  | at most 5 |

The model's 1e-12 eye assumes 1 mV rms of noise and 0.5 ps rms of jitter. The three faults that CI plants were caught in the same run: the ramp source's gate on vss reads 8192 word clocks of bring-up at tt, ss and ff, the weight-2 slice at weight 4 gives 4.252 to 4.299 dB of de-emphasis, and the chopped decision left uninverted fails 1207 of 21982 checks of the logic bench. The fourth fault, the flow without the early derate, runs only in a release check (section 15).

Against the CI run of commit 00dc5b6, the pulse generator changed: one window gate a lane serves all six slices, the switch drivers scale with their cell's weight, and the DAC cell carries cross capacitors (section 1). The handover dip fell from 35 to 39 mV to 4.2 to 6.9 mV, and the weight-8 gates now cross 0.4 to 0.8 ps ahead of the weight-1 gates at v_on, where they were 2 to 3 ps behind. The widths are now read at v_on, and the overlap puts them 1.8 to 3.6 ps above 125 ps, so the lane's spread rose from 1.8 to 2.0 ps to 3.4 to 3.6 ps and the worst dcc seed's from 3.9 to 5.8 ps to 5.5 to 7.2 ps. The far-end eye lost 1.3 and 3.3 mV at tt and ss (37.5 and 37.0 mV) and gained 1.5 mV at ff, with other FFE taps chosen on the model at every corner. The energy rose by 0.044 to 0.058 pJ/b, in the switch drivers.

![Far-end eye at tt](plots/eye_tt.png)
![Far-end eye at ss](plots/eye_ss.png)
![Far-end eye at ff](plots/eye_ff.png)

The model's margin scan below gives its smallest eye against the sampling phase at each corner, with the 1e-12 estimate, and the training trace gives the four corrector codes against word clocks during bring-up on the model at tt.

![Margin scan on the model](plots/bathtub.png)
![Training trace on the model at tt](plots/training.png)
![RLM of the mismatch seeds](plots/dac_rlm.png)

The lane run splits its energy by supply pin (section 3), each pin's current times the die voltage, averaged after the 4 ns skip. The split below is from the same run.

| Energy (pJ/b) | tt | ss | ff |
|---|---|---|---|
| DAC: terminations, tails and bias (vdda) | 0.353 | 0.333 | 0.380 |
| Retimers, window gates and switch drivers (vdds) | 0.115 | 0.104 | 0.140 |
| Clock path with the correctors (vddc) | 0.101 | 0.090 | 0.128 |
| Duty senses and comparators (vddm) | 0.002 | 0.002 | 0.003 |
| Whole lane at the supply source, the row's figure | 0.573 | 0.531 | 0.653 |

The split sums to slightly less than the row's figure, which is taken at the source and includes the supply network's loss. Against the CI run of commit 00dc5b6 the slices take 0.046 to 0.063 pJ/b more. Each switch driver is now as large as its cell's weight, 31 units of driver for each lane's 31 units of switch gate where six 1x drivers served before, and the cross capacitors add 0.2 fF a unit to every switch gate, while the clock path saves 0.005 pJ/b on the smaller window-gate load of its phases.

Each bench prints its own CPU seconds. The figures below come from the run of `.ci/run` on a fresh clone of commit 91c5623 with an empty HOME, which shared the machine with the release check of section 15 for all of its 28 minutes.

| Bench | tt | ss | ff |
|---|---|---|---|
| lane, with its model steps | 874 | 771 | 849 |
| jitter | 327 | 289 | 342 |
| dcc | 236 | 212 | 253 |
| handover | 155 | 129 | 147 |
| retimer | 167 | 176 | 154 |
| model | 91 | 82 | 75 |
| dac | 19 | 25 | 19 |
| comparator | 17 | 16 | 16 |
| flow (no corners) | 1666 | | |
| logic (no corners) | 18 | | |
| channel (no corners) | 1 | | |
| lane operating point on forced first frames, ss, three patterns on one training | | 192 | |

`.ci/run` ended with `ci: 128.7 CPU minutes, 28.2 wall minutes (7724 CPU seconds)`, the unit tests, the set-up, the three faults and the forced first frames at ss included, within the plan's 150 CPU minutes, and its sign-off ended SIGNOFF PASS with every value equal to the release check's. The sign-off's benches took 118.8 CPU minutes: the lane 41.6, the flow 27.8, the jitter bench 16.0, the dcc bench 11.7, the retimer bench 8.3, the handover bench 7.2 and the others 6.3. The forced first frames took 3.2 more. The flow's long steps ran on every core that nproc reported (doc/flow.md), and on this loaded machine its eight threads cost 1666 CPU s against 1009 on one thread at commit 2805b8b, while the run's wall time fell from 30 to 28 minutes with a release check beside it. The flow now takes at most four threads, which cost about 950 CPU s in the flow bench's own runs and 1284 CPU s in the fresh-clone `.ci/run` of commit 7570ead, whose whole run printed `ci: 137.0 CPU minutes, 25.2 wall minutes` and ended SIGNOFF PASS with the same values, its other benches 10 to 20 % slower than in the run above. On a fresh clone of commit dd5e4d5, which changed only documents and the worst-case plot's caption, `.ci/run` alone on the machine ended SIGNOFF PASS with every value equal and printed `ci: 125.4 CPU minutes, 23.9 wall minutes`, the flow taking 1577 CPU s. No run on 2 cores was made.

The handover bench runs the whole lane (tx_lane) at code 31 on a steady supply through the supply network. Every data input is held at 1 through kit data inverters, so each of the 31 units is switched by its own slice's switch drivers from the lane's four window gates. The phases enter at 45 % duty through kit clock inverters and pass the clock path, whose correctors hold the code nearest 50 % duty from the bench's own corrector run. The corrector code, psel, cmp_clk and chop pass kit inverters on the die supply, and the pads drive the channel into the far-end load. The run starts from the supply network's steady state, and the largest dip below the settled near-end level is read over two cycles after a 0.5 ns settle, at a largest step of 1 ps. The window gate (42 pull-up and 70 stack fins) makes the opening edge lead the closing one, so that adjacent switch gates cross at or above v_on at every corner. That overlap holds at the temperature of bring-up, and this bench, like every bench of the project, runs codes found at its own corner's temperature. The bench prints where they cross, 0.601 to 0.634, 0.532 to 0.571 and 0.637 to 0.671 V at tt, ss and ff, against v_on of 0.339, 0.363 and 0.319 V, and the dip reads 4.176, 4.533 and 6.911 mV against the project row's 10 mV. A lane brought up cold and run hot keeps codes that make its windows shorter than a UI, so its adjacent switch gates cross below v_on at every handover and its near-end eye shrinks (section 1). With windows of 125.4 to 127.3 ps at v_on, where the gates crossed closer to v_on, the dip read 30 to 44 mV at tt, because the gate charge that the opening switch draws and the closing switch returns kicks the tail and the output. The overlap holds the tail steady through the handover, and 0.2 fF a unit from each switch gate to the other output makes a gate edge kick both outputs alike. The overlap widens every window at v_on by about 3.5 ps, which the UI-width rows read (3.4 to 3.6 ps for the lane and 5.5 to 7.2 ps for the worst dcc seed against 8 ps). The attempts that led here are in doc/attempts and the design notes.

## 15. Release check

`signoff run signoff/lane.toml --release` was run on a fresh clone of commit 91c5623 with an empty HOME, beside the project's shared folder so that the lock check compared the locked limits, and doc/release/91c5623.txt holds what it printed and its fault items. It shared the machine with the `.ci/run` of the same commit and, for part of its time, with `make crossed-corners` and `make wire-loads`, and took 42.5 minutes of wall time and 147.2 CPU minutes, the layout fault's whole flow included. Its last line was:

    SIGNOFF PASS lane: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

The lock check passed, the spec check passed 37 of 37 items with the figures of section 14, and all four faults were caught. The three that CI plants failed logic_bench (1207 failures), deemphasis (4.252 to 4.299 dB) and bringup (8192 word clocks), and with the early derate left out of the SDC the whole flow ran again on the patched copy and read a derate of 0 %, so flow_derate failed. signoff/pending held no row.
