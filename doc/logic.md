# boxwood-dac transmit logic

## 1. Design

The logic (tx_logic, in rtl) runs on ck_logic at 2 GHz. A 2-bit counter divides it to the 500 MHz word clock, and every word-rate stage runs on an enable (tick) that is high in the clk cycle before word_clk rises. Each word passes the Gray map and the FFE table, and four table look-ups a clk feed the thermometer code and the lane alignment. The table is rebuilt by a pipelined datapath, one entry a clk, so the 2 GHz data path holds only the look-up. No clk-to-clk path holds more than two carry-save adder levels, an 8-bit carry chain or a 16-way selection, because the design must close 500 ps at the slow corner.

The modules are listed in the table below, one a file.

| Module | Function |
|---|---|
| tx_logic | Top level, ports as in the architecture's logic section |
| reset_sync | Two-flop reset synchroniser, asynchronous assert and synchronous release |
| word_source | Word clock and tick, PRBS7 words, user word capture, Gray symbols, 16:4 selection |
| ffe_table | Rebuild sequence, 64-entry table in five bit planes, two-clk look-up for four lanes |
| ffe_entry | Carry-save arithmetic of one table entry a clk, six pipeline stages |
| lane_align | Thermometer slices and the lane delays of psel |
| reg_file | Settings, read-only status and the write strobes that start a rebuild or a restart |
| bringup | Bring-up sequencer, search timing, bring-up time and time-out |
| duty_loop | One chopped successive approximation, instantiated for each phase |

## 2. Timing

Edges below are clk edges counted from the first edge on which the logic runs after reset, which is the third rising edge after rst_n rises. Register writes made before it are lost.

| Event | Edge |
|---|---|
| word n is taken (word_clk rises) | 1 + 4n |
| symbols 4g to 4g+3 are looked up | 7 + g |
| they reach d on lanes with no alignment delay | 9 + g, 8 clk after their word was taken |
| they reach d on the delayed lanes | 10 + g |
| a level, tap or restart write on edge W gives code 16 on the look-ups of edges | W+2 to W+71 |

A rebuild starts on the edge after the write, because the write strobes leave the register file from registers, and takes 70 clk: 64 entries issued one a clk, each written six clk after it is issued. After reset the table build counts as started on edge -1. A restart likewise takes effect on the edge after its write, and bringup_time counts the word clocks from that edge.

A search step starts with a code change, or for the first step with the load of code 64, which the loops already hold out of reset. cmp_clk rises settle word clocks later and stays high for one word clock, and cmp is sampled one word clock after cmp_clk falls, where the next code change follows. The loops and their outputs act one clk after the tick, and cmp_clk and chop leave one clk after it as well, so these intervals are exact in clk. From reset, bring-up takes 21 + 14·(settle + 2) word clocks, which is 273 at the reset value of settle.

## 3. Registers

The register map is the architecture's. The behaviour that the map leaves open is set as follows.

| Case | Behaviour |
|---|---|
| Unused bits and unused addresses 23 to 31 | Read as 0 |
| Taps | Read back as 8-bit two's complement in bits 7:0 |
| Write to a read-only address (16 to 21) | Ignored |
| Write to a level or tap register | Rebuilds the table, even with an unchanged value |
| Write of 1 to restart (22) | Clears done, fail, the range flags, the found codes and the time, rebuilds the table and runs bring-up again; reads as 0 |
| Write of 0 to restart | No effect |
| timeout | Taken when bring-up starts (reset or restart); a write during bring-up applies from the next restart |
| settle | Taken at the start of each search step |
| Range flag | Checked at the word clock after each search; a flag ends bring-up in fail before the next search, whose codes then read 0 |
| Time-out | The loops stop where they are and keep their codes |
| dcc_code0 .. dcc_code3 | Reset to 64, the loops' own code out of reset |
| dcc_force | The dcc outputs carry dcc_code0 .. 3 at every clk while it is 1. Bring-up then runs no search: after a restart it ends done once the table is built, 18 word clocks later, and a search in progress ends done on the next word clock, unless that word clock loads its codes or raises a flag |
| dcc_force back to 0 | The dcc outputs carry the loops' codes again, which a forced bring-up leaves as they were |
| bringup_time | Counts word clocks while busy and holds at done or fail; saturates at 65535 |

A forced bring-up ends done, rather than handing the correctors to the loops while it runs, because a lane with forced codes must keep them on its correctors, and the model and lane benches force codes while bring-up from reset is still running. A search run against forced codes would saturate and end in fail.

Two corner cases differ by one word clock. A time-out of 2 word clocks or less can end one word clock late after a restart, because the tick after a restart may come one clk later, before the time-out test has seen the cleared count. done and fail rise one clk after the word clock on which bring-up ends.

## 4. Verification

The logic bench (bench/logic.py, run by `make logic` and by signoff as bench logic) compiles six testbenches in Icarus and runs them. The data path cases compare d and word_clk on every clk edge with vectors that the script writes from the reference chain in tools/stimulus.py (Gray map, integer FFE rule, thermometer code and lane alignment) and the edge timing of section 2. The stand-in cases close the loops around a comparator stand-in with a fixed target code per phase and a fixed offset in codes. The stand-in checks that every cmp_clk rises settle word clocks after the last code or chop change and stays high for one word clock. The model cases close the loops around the real-number lane model, as section 4.1 describes.

The bench prints failures and checks summed over every case, bringup_word_clocks of bringup_from_reset, the figures of the impossible cases, and model_narrow_windows, the windows under half a UI that the model counted over the model cases. impossible_cal_flagged counts the impossible cases that ended with their range flag and fail and no other failure, and it reads 0 when any impossible case did not, so that one silent case fails the row. impossible_cal_cases gives the number of impossible cases, four at present (two on the stand-in and two on the model).

The stand-in cases and the data path cases are listed in the table below, with the checks that each makes.

| Case | What it checks | Checks |
|---|---|---|
| prbs_reset_settings | PRBS7 source, reset level map and taps, psel 0 | 2402 |
| prbs_channel_taps_psel0 | Level map 2, 12, 20, 29 and taps quantised from a zero-forcing solution, psel 0 | 2402 |
| user_words_psel1 | User words, taps -6, 96, -26, psel 1 | 2402 |
| user_words_clamped_psel2 | Taps that drive codes past 0 and 31, psel 2 | 2402 |
| user_words_extreme_taps_psel0 | Taps -128, 127, -128 with a reversed level map | 2402 |
| writes_during_operation | A level write, a tap write, a switch to user words and a restart while data flows: code 16 for the rebuild, then the new table | 3202 |
| registers | Reset values, eight patterns on every setting read back with the others, read-only and unused addresses, restart 0 and 1 | 351 |
| bringup_from_reset | Each loop within one code of its target, the loaded mean, 14 strobes, the bring-up time against the word clocks counted, dcc_force | 260 |
| bringup_offset_30_codes | An offset of 15 codes that puts the two chopped codes 30 apart still ends done | 253 |
| bringup_negative_offset_settle3 | Negative offset, settle 3 | 253 |
| bringup_settle1 | settle 1 | 253 |
| bringup_range_ends | Targets near codes 1 and 126 end done with no flag | 253 |
| impossible_above_127 | A target of 140 raises the range flag and fail | 224 |
| impossible_below_0 | A target of -5 raises the range flag and fail | 224 |
| timeout | A time-out of 150 word clocks ends in fail with no flag after 150 word clocks | 223 |
| timeout_one_word_clock | A time-out of 1 word clock set with a restart ends in fail after 2 word clocks | 209 |
| forced_during_search | dcc_force written at word clock 100 of bring-up from reset ends it done one word clock later, with fewer than 14 strobes and the pins at 64 | 219 |

The reset test (tb_reset) holds every input unknown through a first reset and random through a second one in operation, register writes included, then drives known random inputs and counts each output bit, and each read-data bit of each address, that is ever unknown. `make lint-logic` reads the RTL in Yosys (read_slang, proc, check) with every warning an error and no latch allowed, and runs `verilator --lint-only -Wall`.

### 4.1 Cases on the model

tb_model_bringup and tb_model_symbols instantiate tx_logic and tx_model together, clock the logic from the model's ck_logic, and use logic_driver for the register access and the end-of-bring-up checks. Each raises the model's checks_on four clk after the reset release, so that any unknown input from then on stops the run. For each case the script writes a parameter file into the case's run folder through tools/model_params.py. Its figures are plain nominal ones stated in the script, listed below, and not the results of block runs.

| Figure | Value |
|---|---|
| vdd | 0.7 V |
| Input duty at code 0, phases 0 to 3 | 36.8, 37.2, 36.6 and 37.5 % |
| Corrector | 0.8 ps a code, linear (0.9 ps at ss) |
| Sense poles | 5 ns each (6.3 ns at ss) |
| Comparator offset | 0, except in the offset cases |
| DAC | 31 steps of 13 mV about code 15.5, one pole of 15 ps |
| Far-end step | 200 ps of delay, then one pole of 30 ps to a ratio of 0.9, 500 ps long |
| Supply ripple | 17.5 mV at 200 MHz, edges moved by -0.05 ps/mV, current changed by 0.3 /V |

The window of the next lane lasts D·500 ps − 125 ps. The model counts every window under half a UI and prints the count at the end of the run, and each model case makes one more check, that the count is 0. The loops leave reset at code 64, the first trial of the search, so the 37 % that the transistors give at tt at code 0 still gives windows near one UI before bring-up. A search that ends at code 0 with such an input would fail that check, which no ordinary lane does.

The expected codes come from the parameter file. The script runs the logic's search bit by bit against a fully settled sense, with the trip point at −o with chop 0 and +o with chop 1 for a comparator offset o, as the comparator equation of the architecture's model section gives. The offset-free code is the same search with no offset.

The symbol cases bring the lane up from reset at the psel under test and then sample the far end at the centres of 508 symbols (four PRBS7 periods), through the model's far_end() from a process of the testbench's own. A centre lies half a UI after the far-end step reaches half its final value, counted from the window's opening. Symbol k of the PRBS7 stream, counted from the first word taken after reset, opens slot 4·(F + L) + k, with F the frame of the logic's edge 0 and L a latency in frames that the script fixes from the logic's timing and the retimers' a(i). Symbols 0 to 3 reach d on edge 9, psel 0 takes them one frame later because its phase rises before ck_logic, and lane i leaves 1 − a(i) frames after the first retime, so L is 11, 10, 11 and 11 at psel 0 to 3. The value is sliced at the midpoints between the four settled far-end levels of the reset level map, and each symbol is one check against the PRBS7 and Gray reference that the script writes from tools/stimulus.py. Either a latency one frame off or a model whose retimers ignore psel fails most of the symbols at psel 0, 2 and 3.

The model cases are listed in the table below.

| Case | Model and settings | What it checks | Checks |
|---|---|---|---|
| model_symbols_psel0 | Nominal, psel 0 | done, each loaded code within one code of the offset-free code, 508 far-end symbols | 521 |
| model_symbols_psel1 | Nominal, psel 1 | The same | 521 |
| model_symbols_psel2 | Nominal, psel 2 | The same | 521 |
| model_symbols_psel3 | Nominal, psel 3 | The same | 521 |
| model_offset_plus_20mv | +20 mV on every comparator | done, each chopped code within one code of the settled search, each loaded code within one code of the offset-free code | 226 |
| model_offset_minus_20mv | −20 mV on every comparator | The same | 226 |
| model_ss_long_settle | ss sense and corrector, settle 64 | done, each code within one code of the settled search | 226 |
| model_ss_settle16 | ss sense and corrector, settle 16 | done, each chopped and loaded code within one code of those of model_ss_long_settle, which runs first | 226 |
| model_settle2 | Nominal, settle 2 | Passes when bring-up fails, flags, or ends with a loaded code more than one code from the offset-free code | 204 |
| model_forced_restart | Nominal, dcc_force set after bring-up from reset, code registers at reset | done after the restart with no flag, no strobe and the found codes cleared, the pins at 64 on every clk from the dcc_force write, each loop's code within one code of the offset-free code once dcc_force is 0 | 226 |
| model_timeout | Nominal, timeout 100 | fail with no flag after 100 word clocks, done low | 210 |
| model_impossible_half_corrector | Corrector at 0.4 ps a code, so code 127 reaches 48.7 % at most | Every range flag and fail after the searches with chop 0 | 210 |
| model_impossible_long_input | Phase 2 at 51.5 % at code 0 | The range flag of phase 2 and fail after the searches with chop 0 | 210 |

Each case of tb_model_bringup also checks the bring-up time against the word clocks counted and that chop and cmp_clk stay low for 200 clk afterwards. Those that must end done check the 14 strobes, and the impossible ones the 7 strobes before the flag.

An input duty of 20 % at code 0, the plain case of a duty that no code reaches, cannot pass on the model, because the window at code 64 is 26 ps and every window fails the narrow-window check from time zero. The case with the corrector at half its step, the plan's planted corrector fault, covers that direction instead, and a phase above 50 % at code 0 covers the other.

The results of the model cases, from bench/logic.py at commit cddd8b9 (RTL and model in Icarus, no transistor corner), are given below. Every case passed.

| Case | Outcome |
|---|---|
| model_symbols_psel0 to psel3 | done at 273 word clocks, codes 82, 80, 83, 78, every symbol right |
| model_offset_plus_20mv | Chopped codes 73 and 91, 71 and 88, 74 and 92, 69 and 87, loaded 82, 80, 83, 78 |
| model_offset_minus_20mv | The chopped codes swapped, loaded 82, 80, 83, 78 |
| model_ss_long_settle | done at 945 word clocks, codes 73, 71, 74, 69 |
| model_ss_settle16 | done at 273 word clocks, codes 73, 71, 74, 69 |
| model_settle2 | done at 77 word clocks with chopped codes 96 and 63 and loaded code 80 on every phase, up to 3 codes off |
| model_timeout | fail at 100 word clocks, no flag |
| model_impossible_half_corrector | Flags 1111 and fail at 146 word clocks, every code at 127 |
| model_impossible_long_input | Flag 0100 and fail at 146 word clocks |

model_forced_restart, which came after that commit, ends done 18 word clocks after its restart with no strobe, and the loops' codes read 82, 79, 83 and 78 once dcc_force is cleared. On the RTL before the forced bring-up, with the code registers at 0 out of reset, the same case ended in fail with flags 1111 after 7 strobes, its searches saturated at code 127, and the model counted 2379 windows under half a UI (0.488 UI at code 0), so that 16 of its 226 checks failed.

With the planted logic fault (the decision not inverted in the chopped phase) applied to a copy, the bench reports 1207 failures, 1122 of them in the model cases. The searches with chop 1 run to code 0, whose 0.464 UI windows fail the narrow-window check of every case that reaches them, every symbol case fails bring-up and about half its symbols, and the offset, ss and forced cases fail their codes. The time-out, settle 2 and impossible cases pass with the fault, as they should, because they end before a search with chop 1 or accept any wrong code, and so does forced_during_search, whose search stops before chop 1.

The whole bench takes about 40 CPU seconds, of which the model cases take about 25.

## 5. Gate level

`make gate-level` runs the routed netlist of the logic (build/flow/results/asap7/tx_logic/base/6_final.v, FLOW_RESULTS in the Makefile) through the reset test and one bring-up on the model in Icarus, and runs the RTL through the same two beside it. The target is not part of `make test` or CI. Its script, bench/gate_level.py, first checks the netlist: one module tx_logic, the ports of the architecture's logic section with their widths, and nothing but ASAP7 RVT and LVT cells. The cells run on the platform's RVT typical behavioural models. The LVT cells have the same function, so the script copies the RVT model of each LVT cell that the netlist uses into the run folder under the LVT name. The kit's files are never copied into the repository.

The simulation is zero-delay and functional. Icarus ignores the models' specify blocks, so every cell switches in zero time, and the run says nothing about timing, which the flow's timing reports cover. Zero delay races only where flip-flops take their clock from different depths of the tree. In the first netlist all 1342 flip-flops sat three cells below clk, so none did, and the present one was not counted again.

The testbenches are those of the other benches, unchanged, and only the logic's sources change. The reset test is tb_reset as the logic bench runs it, and the bring-up is tb_model_lane in bring-up mode with tx_model, through the model bench's run_bringup(). Neither reaches into the logic's hierarchy. The stand-in cases of the logic bench do (tb_bringup reads the bring-up sequencer's search start), so they cannot run on the flat netlist and are not run here. Bring-up runs on two parameter files. The first holds the nominal model figures of section 4.1 and ends done, and the second is the synthetic parameter file of the model tests (tests/cases/model_params.txt), whose 50 % input duty puts phases 1 and 3 out of range, so that it ends in fail. The script fails when an output is ever unknown after reset or when any bring-up figure (done, fail, status, flags, bring-up time, word clocks counted, chopped and loaded codes) differs between the RTL and the netlist.

The netlist is that of the flow bench's run of commit 38a48aa, whose figures the logic flow document gives in its section 3 (6602 cells, sha256 bf76ce23fd5400ae4f49af610c8e1244551c697400930ffcab2b8a648fc624dd). The results below are from `make gate-level` at commit 52ff58e, and the RTL and the netlist gave the same figures in every row. The first run, on the netlist of commit 67d2caa (6628 cells), gave the same figures.

| Run | Figure | RTL | Gate level |
|---|---|---|---|
| Reset test | Unknown output and read-data bits | 0 | 0 |
| Nominal | done, fail, flags | 1, 0, 0000 | 1, 0, 0000 |
| Nominal | Bring-up time (word clocks) | 273 | 273 |
| Nominal | Codes with chop 0, with chop 1 and loaded, phases 0 to 3 | 82, 79, 83, 78 | 82, 79, 83, 78 |
| Synthetic | done, fail, flags | 0, 1, 1010 | 0, 1, 1010 |
| Synthetic | Bring-up time (word clocks) | 146 | 146 |
| Synthetic | Codes with chop 0 and loaded, phases 0 to 3 (chop 1 reads 0) | 11, 0, 5, 0 | 11, 0, 5, 0 |

The netlist holds 940 LVT cells. Flip-flops with asynchronous set and reset among them take the primitives of their copied model from the kit's RVT file. The whole target took 46.7 CPU seconds on one core, most of it in the reset test of the netlist.

Two faults planted in copies of the first netlist were caught. With the input buffers of cmp[1] and cmp[3] swapped, the codes of phases 1 and 3 came out swapped (79 and 78 read 78 and 79), six figures differed and the run failed. With the input of the output buffer of d[5] left open, the reset test counted one unknown bit and the model stopped on an unknown d.
