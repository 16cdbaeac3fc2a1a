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

A search step starts with a code change. cmp_clk rises settle word clocks later and stays high for one word clock, and cmp is sampled one word clock after cmp_clk falls, where the next code change follows. The loops and their outputs act one clk after the tick, and cmp_clk and chop leave one clk after it as well, so these intervals are exact in clk. From reset, bring-up takes 21 + 14·(settle + 2) word clocks, which is 273 at the reset value of settle.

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
| dcc_force | Switches only the dcc outputs; the loops run and their codes stay readable |
| bringup_time | Counts word clocks while busy and holds at done or fail; saturates at 65535 |

Two corner cases differ by one word clock. A time-out of 2 word clocks or less can end one word clock late after a restart, because the tick after a restart may come one clk later, before the time-out test has seen the cleared count. done and fail rise one clk after the word clock on which bring-up ends.

## 4. Verification

The logic bench (bench/logic.py, run by `make logic` and by signoff as bench logic) compiles four testbenches in Icarus and runs them. The data path cases compare d and word_clk on every clk edge with vectors that the script writes from the reference chain in tools/stimulus.py (Gray map, integer FFE rule, thermometer code and lane alignment) and the edge timing of section 2. The bring-up cases close the loops around a comparator stand-in with a fixed target code per phase and a fixed offset in codes. The stand-in checks that every cmp_clk rises settle word clocks after the last code or chop change and stays high for one word clock.

The cases are listed in the table below.

| Case | What it checks |
|---|---|
| prbs_reset_settings | PRBS7 source, reset level map and taps, psel 3 |
| prbs_channel_taps_psel0 | Level map 2, 12, 20, 29 and taps quantised from a zero-forcing solution, psel 0 |
| user_words_psel1 | User words, taps -6, 96, -26, psel 1 |
| user_words_clamped_psel2 | Taps that drive codes past 0 and 31, psel 2 |
| user_words_extreme_taps_psel0 | Taps -128, 127, -128 with a reversed level map |
| writes_during_operation | A level write, a tap write, a switch to user words and a restart while data flows: code 16 for the rebuild, then the new table |
| registers | Reset values, eight patterns on every setting read back with the others, read-only and unused addresses, restart 0 and 1 |
| bringup_from_reset | Each loop within one code of its target, the loaded mean, 14 strobes, the bring-up time against the word clocks counted, dcc_force |
| bringup_offset_30_codes | An offset of 15 codes that puts the two chopped codes 30 apart still ends done |
| bringup_negative_offset_settle3 | Negative offset, settle 3 |
| bringup_settle1 | settle 1 |
| bringup_range_ends | Targets near codes 1 and 126 end done with no flag |
| impossible_above_127 | A target of 140 raises the range flag and fail |
| impossible_below_0 | A target of -5 raises the range flag and fail |
| timeout | A time-out of 150 word clocks ends in fail with no flag after 150 word clocks |
| timeout_one_word_clock | A time-out of 1 word clock set with a restart ends in fail after 2 word clocks |

The reset test (tb_reset) holds every input unknown through a first reset and random through a second one in operation, register writes included, then drives known random inputs and counts each output bit, and each read-data bit of each address, that is ever unknown. `make lint-logic` reads the RTL in Yosys (read_slang, proc, check) with every warning an error and no latch allowed, and runs `verilator --lint-only -Wall`.

A case on the real-number model is added as its own testbench that instantiates tx_model in place of cmp_standin, takes its clock from ck_logic, and uses logic_driver for the register access and the end-of-bring-up checks, with the expected codes derived from the model's parameter file. bench/logic.py then lists the testbench in TESTBENCHES with model/tx_model.sv among its sources and adds its cases to run_bench.
