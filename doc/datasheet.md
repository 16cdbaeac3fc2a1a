# boxwood-dac PAM4 transmit lane datasheet

Pre-layout, ASAP7 predictive FinFET PDK. Every figure in this datasheet comes from the schematic (xschem leaf cells with junction areas on every device and 0.15 fF of estimated wire load on each local net) unless it names an earlier commit, and each names the bench and corner that produced it.

## 1. Design

The lane sends 8 GBd PAM4 (16 Gb/s) over 0.5 m of twinax with package traces at both ends. The logic turns each 32-bit word into sixteen 5-bit DAC codes, serialises them 16:4 at 2 GHz and presents 24 data bits, four lanes of six slices. From the retimer onwards every block is transistors.

Each data bit is sampled by a TSPC flip-flop on the phase that clk_mux4 selects (psel), then retimed by a pair of TSPC flip-flops (true and complementary) on phase i+2 for lane i. Two overlapping 2 GHz phases, phase i AND phase i+3, make a 1-UI window, and a second AND gate passes the window to one of the two switches of the lane's pair in the DAC cell. Each DAC cell has one slvt tail and four switch pairs, one pair per lane, so the 4:1 selection happens in the DAC's own switches and no multiplexer is stacked on the output. Slices 0 to 2 carry the binary bits (weights 1, 2 and 4) and slices 3 to 5 the unary bits (weight 8 each), so a code drives 31 unit currents of 258 µA to txn or txp and the differential output is (2·code − 31) LSB.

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
| pulse_and | xschem | NAND2 and inverter, 12 to 16 fins |
| dac_cell | xschem | Tail 40 fins a unit, switches 20 fins a unit, weight 1, 2, 4 or 8 |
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

A UI width is the width of a window at the DAC switch gates, read where the gate crosses v_on, and the spread includes the ideal 125 ps, so that both a gap between adjacent windows and an excess overlap read as spread. v_on is the gate voltage at which one switch of a cell, with the cell's other switches off, carries half of the cell's tail current. The lane and dcc benches measure it at their own corner before they read any width, from a DC run of bench/v_on.sp. That deck holds one weight-8 dac_cell with dac_bias and both term_pads. The measured gate (sn0) is driven by its own pulse_and (logic and drive 8) whose inputs sit on its own supply, and the sweep moves that supply from 0 to vdd in 1 mV steps. The other seven gates are held off by pulse_ands on the die supply with one input low, and the current is read by a 0 V source in the supply pin of the outn pad. v_on is where that current first reaches half its value at vdd. The table gives it at each corner.

| Corner | v_on (V) | Run |
|---|---|---|
| tt | 0.339 | dcc bench, `signoff sim` at tt, commit bcf37ba (v_on_v) |
| ss | 0.363 | bench/v_on.sp through tools/switch_on.py with the ss corner's cards, supply, temperature and spreads, commit bcf37ba |
| ff | 0.319 | as ss, with the ff corner |

v_on lies well below the plan's estimate of 0.45 to 0.55 V. At half current the tail node has fallen to about 0.05 V (0.048 V at tt), so the tail device is out of saturation and the switch needs less gate voltage than a saturated tail would ask for. A weight-1 cell gives the same v_on within 1 mV at every corner, from a scratch copy of the deck, so one weight-8 cell stands for all six.

The lane bench also prints gate_skew_ps, the largest crossing-time difference at v_on between a weight-1 gate (slice 0) and the weight-8 gates (slices 3 to 5) of the same lane and side, over every rising and falling edge that both make in one window after the skip (project row gate_skew, at most 1 ps). The lane bench at tt read 0.515 ps over 539 paired edges, the weight-8 gates crossing 0.35 to 0.52 ps ahead, and a UI-width spread of 2.191 ps at v_on (schematic, `signoff sim` at tt, commit bcf37ba).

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
| 22 | restart | write only | | A write of 1 runs bring-up again |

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

Peak-distortion analysis of the model's far end over every symbol sequence through the FFE gives a worst-case eye of 18.76 mV and 0.415 UI at tt on a steady supply, against 39.26 mV and 0.624 UI for PRBS7, and a worst-case estimate at 1e-12 of 2.44 mV with the ripple (model bench at tt, commit af1cb10, model; Lane model, section 5).

## 8. DAC levels and the level-map trim

The dac bench holds the DAC as tx_lane holds it, dac_bias and six dac_cell instances with pads, channel and far-end load, FFE off, and reads the near-end level of every code from operating points, one a code on one copy of the DAC a seed, with lane 0's switch gates driven by the slices' own pulse_and pairs from kit inverters that hold ck0 and ck3 high and the data bits of the code. Mismatch is a threshold offset (delvtrand) on every device, 15 mV for one fin over the square root of the fin count, drawn from fixed seeds 1 to 20. RLM is read as in IEEE 802.3 clause 120D.3.1.2 from the four level means. The trim (tools/level_trim.py) tries every map of span 27 to 31 codes with rising levels and keeps the best RLM, ties going to the larger span. The model bench runs the same trim on the model's DAC levels at its corner, and the lane and the model use that map. The de-emphasis is read with the post tap at a quarter of full scale (taps 0, 96 and −32) on each seed's trimmed map, as 20·log10 of the transition swing over the held swing of the outer symbols. doc/dac.md gives the method, each seed's figures and the planted fault.

The rows of this bench (rlm, rlm_stretch, rlm_untrimmed, dac_seeds and deemphasis) are given in section 14. Its other figures, from the same run, are in the table below.

| Figure (worst of 20 seeds) | tt | ss | ff | Specification |
|---|---|---|---|---|
| Smallest span the trim chose | 27 | 27 | 27 | |
| Seeds whose trimmed map misses the RLM row | 0 | 0 | 0 | |

The figures are from the dac bench on the schematic, with junction areas on every device. The de-emphasis meets its row but not the plan's 6 dB budget, mostly because the FFE rule rounds the held codes of some span-27 maps (design notes, entry 54). RLM and de-emphasis are ratios, so a bias error that scales every cell passes both (entry 55).

## 9. Duty correction with mismatch

The dcc bench splits each seed's duty loops into their parts, since a closed loop on transistors costs about 300 ns of clock path a search. Per seed it measures the corrector's duty at two codes on every phase, both chopped trip points of every phase's comparator (sense poles preset by .ic), runs the logic's own bring-up on the model with that seed's figures as its parameters, and reads all 48 switch-gate windows at v_on (section 4) in one transient of the clock path, the pulse generators of six slices with their DAC cells, and the duty senses, at the codes the logic loaded. Mismatch is a threshold offset on each of the 1106 devices of the clock path, pulse generators, senses and comparators, seeds 1 to 10. doc/dcc.md gives the method, every printed figure and how the worst seed's spread is made up.

The rows ui_spread_dcc and dcc_seeds are given in section 14. The bench's other figures, from the same run, are in the table below.

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| Spread without mismatch at the nominal code (ps) | 2.294 | 2.782 | 1.592 | reported |
| Seeds flagged by the loops, bring-up on the model | 0 | 0 | 0 | |
| Residual duty, worst seed and phase (ps) | 1.33 | 0.81 | 1.25 | reported |
| Corrected duty at code 0 and 127, 45 % input | 34.91, 60.51 % | 32.15, 55.44 % | 36.36, 66.41 % | 50 % inside |
| Worst step of the corrector (ps) | 1.102 | 1.045 | 1.510 | at most 1.2 at ss (plan) |
| Headroom for a 42 % and a 56 % input (codes) | 38.2, 19.4 | 14.2, 34.7 | 57.7, 11.0 | at least 8 at ff (plan) |
| Spread with phase 1 late by 5 ps (ps) | 10.08 | 10.23 | 9.45 | reported |

The figures are from the dcc bench on the schematic, with junction areas on every device. The row is met at every corner. At ss the worst seed lies 0.8 ps past the plan's 5 ps budget: the pulse generators make every window 1 to 3 ps wider than 125 ps at vdd/2 even without mismatch, mismatch spreads the rising delays of the four phase paths, which a duty loop cannot see, and the residual duty adds up to 1.3 ps. The 5 ps skew case shows the second part on the nominal part: a late phase takes its delay off one lane and adds it to the next. The corrector's step at ff is 1.510 ps at the carry from code 63 to 64, where the plan sets no bound. The sign-off run of commit 8c5e607 also put each loaded code within one code of the 50 % code on transistors (−1.00 to 0.89 over the corners). doc/dcc.md gives every figure.

One closed loop on transistors (`make dcc-closed-loop`, doc/closed_loop.md) ran the logic inside ngspice through d_cosim around the clock path, senses and comparators at tt without mismatch: bring-up ended done in 273 word clocks with code 84 on every phase, against 83 from the model bench at the same corner, within the one code that the plan asks for (schematic, run at commit 400bf80, 6758 CPU s). The transistor sense reads about 1.8 mV below an ideal one, which moves the last decision by one code. The plan's check on two mismatch seeds was not run. The run predates the junction areas and the current-source ramp of the corrector, and it has not been run again on the present design.

## 10. Supply-induced jitter

The jitter bench runs the whole lane (tx_lane) at code 31, every data input held at 1 through the kit data inverters, so that each of the 24 sn gates carries its lane's window in every cycle and the six real slices load the corrected phases. The phases come from kit clock inverters on the bench supply at 45 % input duty, the corrector code (the 50 % code of the bench's own corrector run) and psel (the logic timing table's) pass kit inverters on the die supply as the logic's outputs do, and the pads drive the channel into the far-end pads and load. Two copies of the lane run in one deck, each behind its own supply network, one from a steady source and one from a source that carries a 200 MHz sine scaled by the network's gain (1.104) so that its die sees 35 mVpp. Both start in the network's steady state: the die node is held through the operating point at the voltage that the lane's mean current (from a two-cycle run without ripple) leaves on it, and the sine starts at the phase where the inductor's ripple current peaks, so that no start-up ringing is left. The bench fails when a 200 MHz sine leaves more than 5 % of the die's ripple difference unexplained. After 0.5 ns the bench pairs every rising and falling edge of the 24 sn gates (vdd/2) over one ripple period, ten clock cycles, with the same edge of the steady copy. added_pp_ps is the peak-to-peak of those offsets over all edges, and the rising and falling edges are also given apart.

The row added_jitter is given in section 14. The table below gives the bench's other figures from the same run, with junction areas on every device at the wire load of the schematic, and beside them the bench at doubled wire load (2x, `make wire-loads` on commit 8c5e607, section 12). The rising edges open the windows and the falling edges close them.

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| Rising / falling edges apart (ps) | 1.359 / 1.176 | 1.637 / 4.300 | 0.882 / 1.054 | reported |
| Added jitter, all edges, 2x (ps) | 1.393 | 4.707 | 1.116 | at most 8 (plan budget 6 at ss) |
| Window-closing path at the bench's code (ps) | 154.4 | 186.4 | 137.9 | reported |
| Corrector code and psel | 76, 3 | 100, 0 | 58, 3 | |

At ss the row holds 3.7 ps of margin, and 3.3 ps at 2x, against 0.04 ps before the current-source ramp, and the plan's 6 ps budget is met at both loads. Before the change, with junction areas on the switched-pfet ramp, the same bench read 8.661 ps at ss (design notes, "Junction areas took the added jitter past 8 ps at ss"). The closing path at ss is 186 ps, longer than the 150 ps that the plan's review set for it at the 45 % code (DR-3), because the source and the re-sized loads carry more junction capacitance. Its delay no longer follows the supply, so the longer path costs no jitter. 
The edge that closes each window passes the corrector's ramp. Its ramp is charged by a 360 µA current source whose gate follows vdd through dcc_bias, a pfet diode on a mirror of the DAC's tail bias held to vdd by 1 pF, so the ramp's slope no longer follows the supply as a switched pfet's did, and the code bits' own gate drive follows the die supply as on the chip. The choice against a filtered corrector supply, and the steps that brought the closing edge there, are in the design notes ("Ramp charged by a mirrored current" and the entries after it).


## 11. Crossed corners

The locked corners pair slow process with high temperature and low supply, and fast process with low temperature and high supply. `make crossed-corners` (tools/corner_runs.py) runs the short block benches once at four crossings that the specification's ranges also allow: slow process at 0 °C (ss_cold), fast process at 105 °C and 0.665 V (ff_hot_low), slow process with resistors and capacitors low (ss_passive_lo), and fast process with them high (ff_passive_hi). The comparator, handover, dac, retimer, model and jitter benches were run at each, from commit 65541be on the schematic. The dcc bench was run at the same four crossings later, at commit a4c0876 (doc/crossed_corners_dcc.md). The lane, which is not a block bench, was not run there. doc/crossed_corners.md holds every other row.

| Bench, row | ss_cold | ff_hot_low | ss_passive_lo | ff_passive_hi | Specification |
|---|---|---|---|---|---|
| comparator, wrong decisions | 0 | 0 | 0 | 0 | 0 |
| dac, RLM after trim | 0.9797 | 0.9788 | 0.9841 | 0.9740 | at least 0.93 |
| dac, de-emphasis (dB) | 5.576 | 5.588 | 5.612 | 5.562 | at least 5 |
| retimer, lanes off the table | 0 | 0 | 0 | 0 | 0 |
| retimer, setup / hold slack (ps) | 97.0 / 9.6 | 102.2 / 4.0 | 96.1 / 8.6 | 105.1 / 7.6 | at least 0 |
| model, bring-up (word clocks) | 273 | 273 | 273 | 273 | at most 4096 |
| model, eye at 1e-12, estimate (mV) | 25.61 | 22.07 | 21.27 | 27.17 | at least 10 |
| jitter, added peak-to-peak (ps) | 7.51 | 6.28 | 7.89 | 3.64 | at most 8 |
| dcc, UI-width spread, worst of 10 seeds (ps) | 6.148 | 4.764 | 6.438 | 3.818 | at most 8 |
| handover, largest near-end dip (mV) | 29.49 | 29.22 | 38.03 | 19.80 | at most 10 (not met) |

Every row held at every crossing except the handover dip, which misses at the locked corners as well (section 12 and the pending list). The jitter row comes closest, at 7.89 ps with slow process and low passives. These crossings were run before the devices carried their junction areas and before the corrector's ramp took its current source (section 4), and they have not been run again since, so the table describes the earlier design.

## 12. Doubled wire loads

ASAP7 has no analog layout here, so doubled wire loads stand in for it. `make wire-loads` (tools/corner_runs.py) reran every bench at every corner with 0.30 fF on each local net in place of 0.15 fF, on the schematic with junction areas on every device, at commit 8c5e607. The work tree held edits to documents and to signoff/pending while the lane, dcc, model and retimer runs were made, which doc/wire_loads.md records as local changes. doc/wire_loads.md holds every row beside the 1x figures of the sign-off run of the same commit on a fresh clone, and the table below gives the 2x figures of the rows that moved. Section 14 gives the present design at 1x.

| Row | Corner | 2x | Status at 2x |
|---|---|---|---|
| Added jitter (ps) | tt / ss / ff | 1.393 / 4.707 / 1.116 | met, and inside the plan's 6 ps at ss |
| Retimer setup slack (ps) | tt / ss / ff | 89.9 / 77.6 / 97.1 | met |
| Retimer hold slack (ps) | tt / ss / ff | 12.6 / 17.8 / 10.7 | met |
| UI-width spread, lane (ps) | tt / ss / ff | 2.712 / 4.235 / 2.273 | met |
| UI-width spread, worst of 10 seeds (ps) | tt / ss / ff | 4.608 / 5.754 / 3.655 | met |
| Smallest far-end eye height (mV) | tt / ss / ff | 39.12 / 40.18 / 36.72 | met |
| Smallest far-end eye width (UI) | tt / ss / ff | 0.630 / 0.625 / 0.624 | met |
| Energy (pJ/b) | tt / ss / ff | 0.528 / 0.494 / 0.601 | met |
| Model eye at 1e-12, estimate (mV) | tt / ss / ff | 24.18 / 25.66 / 22.23 | met |
| Handover dip (mV) | tt / ss / ff | 51.17 / 38.28 / 54.50 | missed, as at 1x |

The corrector's figures at 2x are 11.3 codes of headroom for a 56 % input and 57.4 for a 42 % input at ff, and a worst step of 1.140 ps at ss, inside the plan's bounds. The closing path at ss grows from 186.0 to 189.9 ps, and its edges move 0.33 ps more with the supply. The lane's operating point converged at every corner, and the lane carried its 338 bits with no error at each. At ff the model chose other FFE taps with the doubled load (−1, 101, −26 in place of −2, 105, −21), which gives the wider far-end eye and the larger 1e-12 estimate. The DAC rows did not move, because the dac bench reads its levels from operating points.

## 13. Logic implementation

The logic goes through the stock OpenROAD-flow-scripts on the asap7 platform by one script (flow/run_flow.sh) at 2 GHz, with the slow and fast corners in every repair, a 5 % derate early and late at both, and port budgets that describe the transistor lane (doc/flow.md gives the constraints and every setting). The flow bench reads its figures from the flow's own reports. Its rows (route_drc, flow_derate and the slack at the slow and fast corners) are given in section 14. The table below gives its other figures in the same run, from the routed layout with the flow's own parasitics, beside those of the CI run of commit 71e4c85, before psel reset to 0.

| Figure | 00dc5b6 | 71e4c85 |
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

Every row of the specification is given once, in the table below, from the run of `.ci/run` on a fresh clone of commit 00dc5b6 with an empty HOME. The figures come from the schematic with junction areas on every device, or from the real-number model where the bench is model, or from the routed logic where the bench is flow. Its sign-off ended SIGNOFF OPEN: 35 of 36 spec items passed, the one that failed (handover_dip) is on the pending list as out of reach, and the three faults that CI plants were caught. The lane's operating point on all-0, all-1 and alternating first frames at ss, which the same run made after the sign-off, reached 0.2 ns in each case. Section 15 gives the release check of the same commit. doc/results.md holds every row of the configuration at every corner with its limit and its source, generated from the same run's values. The lane carries PRBS7 on the corrector codes, FFE taps and level map that the logic found on the model at its corner, with psel and the data window of the routed logic timed from its own ck_logic (section 13). A lane run compares 338 bits, so it shows that the lane carries data and gives no bit-error rate.

| Figure | Bench | tt | ss | ff | Specification |
|---|---|---|---|---|---|
| Bit errors / bits compared (PRBS7, Gray PAM4) | lane | 0 / 338 | 0 / 338 | 0 / 338 | 0 errors, at least 254 bits |
| Smallest far-end eye height (mV) | lane | 38.84 | 40.27 | 35.27 | at least 20 |
| Smallest far-end eye width (UI) | lane | 0.631 | 0.632 | 0.563 | at least 0.30 |
| UI-width spread with the ideal 125 ps (ps) | lane | 2.010 | 1.781 | 1.945 | at most 8 |
| Energy, retimer to pad (pJ/b) | lane | 0.525 | 0.487 | 0.595 | at most 1.5 |
| Model against transistors on the eye height (%) | lane | 1.07 | 1.47 | 0.27 | at most 20 |
| Eye-width change with 40 more symbols skipped (UI) | lane | 0.0031 | -0.0005 | 0.0001 | reported (DR-16) |
| Die supply peak-to-peak after the skip (mV) | lane | 6.806 | 3.256 | 7.294 | reported |
| psel and t_rtl (ps) of the lane run | lane | 3, 224.08 | 0, 333.01 | 3, 157.13 | from the flow |
| Data window after ck_logic, earliest and latest change (ps) | lane | 181.8 to 224.7 | 266.6 to 333.4 | 129.2 to 157.7 | from the flow |
| First-retime setup / hold margin at cksel (ps) | lane | 171.6 / 285.4 | 190.7 / 242.4 | 235.2 / 236.0 | at least 50 (project row, the smaller) |
| Clock pin after ck_logic less psel x 125 ps, against the table (ps) | lane | 21.30, 0.00 | 24.11, 0.00 | 18.01, 0.00 | within 2 (project row) |
| Largest time step of the lane run (ps) | lane | 2.500 | 2.500 | 2.500 |  |
| RLM after trim, worst of 20 seeds | dac | 0.9783 | 0.9822 | 0.9748 | at least 0.93 (0.95 stretch) |
| RLM at the reset map, worst of 20 seeds | dac | 0.9657 | 0.9665 | 0.9574 | reported (stretch) |
| Post-cursor de-emphasis range (dB) | dac | 5.585 | 5.577 | 5.557 | at least 5 |
| UI-width spread, worst of 10 seeds (ps) | dcc | 4.887 | 5.834 | 3.870 | at most 8 |
| Added jitter, 35 mVpp at 200 MHz (ps) | jitter | 1.458 | 4.300 | 1.107 | at most 8 |
| Bring-up on the model (word clocks) | model | 273 | 273 | 273 | at most 4096 |
| Corrector codes found by the logic on the model | model | 75 | 99 | 57 | reported |
| Level map trimmed on the model's levels | model | 2, 11, 20, 29 | 2, 11, 20, 29 | 2, 11, 20, 29 | span 27 to 31 |
| FFE taps chosen on the model (pre, main, post) | model | -1, 101, -26 | -2, 100, -26 | -2, 105, -21 | reported |
| Model's smallest far-end eye height (mV) | model | 39.26 | 40.87 | 35.36 | reported |
| Model eye at 1e-12, estimate (mV) | model | 24.13 | 26.00 | 19.44 | at least 10 (stretch) |
| Lanes off the alignment table, psel 0 to 3 | retimer | 0 | 0 | 0 | 0 (project row) |
| Worst setup / hold slack into the second retime (ps) | retimer | 91.8 / 11.9 | 81.1 / 15.9 | 98.3 / 9.9 | at least 0 (project rows) |
| Comparator decisions wrong in either chop state | comparator | 0 | 0 | 0 | 0 (project row) |
| Largest near-end dip at a handover, code 31 (mV) | handover | 39.02 | 35.24 | 38.18 | at most 10 (project row, out of reach) |
| Routing violations / derate (%) | flow | 0 / 5.00 |  |  | 0 / at least 5 |
| Setup / hold slack, slow and fast (ps) | flow | 9.64 / 18.62, 83.68 / 14.63 |  |  | at least 0 |
| Timing-table mismatches / reset psel's smallest margin (ps) | flow | 0 / 111.6 |  |  | 0 / at least 50 (project rows) |
| Logic bench failures / checks | logic | 0 / 21982 |  |  | 0 failures, at least 1000 checks |
| Impossible calibrations flagged / run | logic | 4 / 4 |  |  | at least 1 |
| Unknown output bits after reset (Icarus) | logic | 0 |  |  | 0 |
| Channel loss at 4 GHz, pads excluded (dB) | channel | 8.0034 |  |  | 7.8 to 8.2 |
| Channel pulse against the inverse FFT of S21 (% of peak) | channel | 0.0466 |  |  | at most 5 |

The model's 1e-12 eye assumes 1 mV rms of noise and 0.5 ps rms of jitter. The three faults that CI plants were caught in the same run: the ramp source's gate on vss reads 8192 word clocks of bring-up at tt, ss and ff, the weight-2 slice at weight 4 gives 4.252 to 4.299 dB of de-emphasis, and the chopped decision left uninverted fails 1207 of 21982 checks of the logic bench. The fourth fault, the flow without the early derate, runs only in a release check (section 15).

Against the CI run of commit 32e0467, the lane now times its data from its own ck_logic, which moved d 100 to 130 ps later into the first retimes' window, and psel follows both margins at the retimes' clock pin, 3 at tt and 0 at ss where it was 0 and 1 (section 13). psel, the corrector codes, cmp_clk and chop reach the lane through kit inverters on the die supply, and the cmp outputs end on kit inverter inputs. The model's far end is now composed from a near-end run and a channel run of its own (section 7), which moved model_error_pct to 0.27 to 1.47 %. The jitter bench took the new psel from the table, 1.458 ps at tt against 1.405 ps. The routed logic follows the psel reset value of 0, and its slow setup slack is 9.64 ps.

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
| DAC: terminations, tails and bias (vdda) | 0.351 | 0.329 | 0.378 |
| Retimers, pulse generators and switch drivers (vdds) | 0.063 | 0.058 | 0.077 |
| Clock path with the correctors (vddc) | 0.106 | 0.096 | 0.134 |
| Duty senses and comparators (vddm) | 0.003 | 0.002 | 0.003 |
| Whole lane at the supply source, the row's figure | 0.525 | 0.487 | 0.595 |

The split sums to slightly less than the row's figure, which is taken at the source and includes the supply network's loss. Against the release check of commit e11a6e6, before the junction areas, the lane takes 0.022 to 0.037 pJ/b more, in the slices and the clock path, whose nodes now carry their junction capacitance, and in the corrector's ramp bias.

Each bench prints its own CPU seconds. The run of section 14 shared the machine with the release check of section 15, so the figures below come from the run of `.ci/run` on a fresh clone of commit 2805b8b with an empty HOME, which changed only documents and printed the same value for every row. The release check's last flow step overlapped its first minutes.

| Bench | tt | ss | ff |
|---|---|---|---|
| lane, with its model steps | 992 | 984 | 994 |
| jitter | 403 | 354 | 429 |
| dcc | 320 | 282 | 333 |
| handover | 170 | 148 | 171 |
| retimer | 160 | 175 | 162 |
| model | 85 | 81 | 73 |
| dac | 26 | 30 | 28 |
| comparator | 16 | 16 | 15 |
| flow (no corners) | 1009 | | |
| logic (no corners) | 18 | | |
| channel (no corners) | 2 | | |
| lane operating point on forced first frames, ss, each of three | | 113 to 127 | |

`.ci/run` printed 136.6 CPU minutes for the whole run, the unit tests, the set-up, the three faults and the forced first frames at ss included, in 30 minutes of wall time on 8 cores, within the plan's 150 CPU minutes. The benches took 124.6 CPU minutes: the lane 49.5, the jitter bench 19.8, the flow 16.8, the dcc bench 15.6, the retimer bench 8.3, the handover bench 8.1 and the others 6.5. The lane costs 250 to 310 CPU s a corner more than in the CI run of commit 32e0467 (706, 677 and 742 s), for its ck_logic run, its saved data and clock nets, and its new kit cells and wire loads. The forced first frames added 6.1 CPU minutes in three benches, each with its own training on the model. They now run as one bench, start_patterns, whose one training serves the three patterns, each in a folder of its own. The same benches cost up to a third more on a loaded machine, as the run of section 14 shows (160.3 CPU minutes beside the release check), so the budget holds on a machine of this kind that runs CI alone. No run on 2 cores was made.

The near-end output dips at each window handover, because both switch gates of a handover cross at mid-supply and the tail is briefly starved. The handover bench runs the whole lane (tx_lane) at code 31 on a steady supply through the supply network. Every data input is held at 1 through kit data inverters, so each of the 31 units is switched by its own slice's pulse generators. The phases enter at 45 % duty through kit clock inverters and pass the clock path, whose correctors hold the code nearest 50 % duty from the bench's own corrector run. The corrector code, psel, cmp_clk and chop pass kit inverters on the die supply, and the pads drive the channel into the far-end load. The run starts from the supply network's steady state, and the largest dip below the settled near-end level is read over two cycles after a 0.5 ns settle, at a largest step of 1 ps. It reads 39.02, 35.24 and 38.18 mV at tt, ss and ff (schematic, the CI run above), above the 10 mV of the project row handover_dip. The earlier bench, one weight-8 slice whose gates the other 23 units copied through controlled sources, read 49.64, 37.37 and 54.33 mV in the sign-off run of commit 8c5e607, and 31.56, 25.86 and 40.56 mV before the junction areas. On that bench a skewed pulse generator that overlaps adjacent gates brought the dip to 16.9, 11.0 and 23.7 mV, and cross capacitors in the DAC cell as well to 5.55, 5.11 and 8.99 mV (before junction areas), but both widen every window at vdd/2, and with the overlap the lane's UI-width spread reached 8.47 ps at ss, past its 8 ps row. The switches conduct only once their gates are 0.45 to 0.55 V above ground, above mid-supply, so any overlap that keeps the tail on widens every window at vdd/2 by as much. The two rows cannot both hold in this DAC while the widths are read at vdd/2 (design notes, entry 53). The lane keeps the first pulse generator, which meets the locked UI-width row, and the handover row is marked out of reach with the records of its attempts.

## 15. Release check

`signoff run signoff/lane.toml --release` was run on a fresh clone of commit 00dc5b6 with an empty HOME, the commit of the CI run of section 14, and doc/release/00dc5b6.txt holds what it printed and its fault items. It shared the machine with that CI run and with other benches, and took 69 minutes of wall time and 172.3 CPU minutes, the layout fault's whole flow included. Its last line was:

    SIGNOFF OPEN lane (not signed off): 1 passed; open: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals

The spec check passed 35 of 36 items, with the same figures as section 14. The one that failed, handover_dip, is on the pending list and recorded as out of reach, which a release allows. All four faults were caught. The three that CI plants failed logic_bench, deemphasis and bringup, as in section 14. With the early derate left out of the SDC, the whole flow ran again on the patched copy and read a derate of 0 %, so flow_derate failed (route_violations 0, slack 11.65 / 7.10 ps at the slow corner and 83.80 / 9.15 ps at the fast one). The clone lay outside the project folder, so the lock check found no ../shared/lock and compared nothing.

At that release signoff/pending held one row, handover_dip, out of reach as section 14 says, with the records of its attempts in doc/attempts.
