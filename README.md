# boxwood-dac

boxwood-dac is a 16 Gb/s PAM4 transmit lane for short links between accelerator boards, designed at transistor level on the ASAP7 predictive FinFET PDK. It is a DAC-based, current-mode, quarter-rate transmitter after the design of A Cryo-CMOS DAC-based 40 Gb/s PAM4 Wireline Transmitter for Quantum Computing Applications (section II), moved to a 0.7 V supply, 0 to 105 °C and a 5-bit DAC, with duty-cycle correction on each clock phase. It sends 8 GBd over 0.5 m of twinax with package traces at both ends.

## 1. Block diagram

The figure shows the lane from the logic to the far-end load. The logic is SystemVerilog, and every block below it is transistors in ngspice.

```
 word[31:0] @ 500 MHz or PRBS7
      |
 +----v--------------------------- tx_logic (SystemVerilog) ----------------+
 | Gray, level map, 64-entry 3-tap FFE table, 16:4, lane alignment           |
 | registers, bring-up sequencer, four chopped duty loops                    |
 +----+------------------------------------------------------+--------------+
      | d[23:0] @ 2 GHz                                      | dcc codes, psel, cmp_clk, chop
 +----v------------------------------------------------------v--------------+
 | tspc_dff x24 on clk_mux4 phase psel -> tspc_dff x48 on phase i+2          |
 | window gate a lane (phase i AND phase i+3), 48 weight-scaled drivers      |
 | dac_cell x6 (weights 1, 2, 4, 8, 8, 8), slvt tails from dac_bias          |
 | ck0..ck270 -> dcc_buf (7-bit falling-edge delay) -> clk_buf               |
 | each phase -> duty_sense (two RC poles) -> chopped strongarm -> cmp[3:0]  |
 +----------------------------------+----------------------------------------+
                                    | txp, txn (50 ohm to vdd, 150 fF)
        package -> 0.5 m twinax -> package -> 150 fF per pin -> 100 ohm
```

The lane draws its supply through 0.1 Ω and 0.3 nH onto 200 pF of on-die decoupling. A real-number model of the lane (tx_model) takes its parameters from block runs on transistors at each corner, and the logic trains the lane on it: the duty loops find the corrector codes, and the FFE taps are chosen on the model's eye on a steady supply, the condition under which the lane bench runs the lane. The estimate at 1e-12 is read with the supply ripple. The transistor lane then runs on what the logic found.

## 2. Results

The figures below come from the schematic (leaf cells netlisted from xschem, wire loads of 0.15 fF a net), not from an extracted layout, or from the real-number model where the bench is model. A lane run compares a few hundred bits, so it shows that the lane carries data and gives no bit-error rate. The eye width is the span of sampling phases over which the eye is open at some level, each phase at its own best level; a slicer with one fixed threshold sees a narrower eye. The model's 1e-12 eye is an estimate that assumes 1 mV rms of noise and 0.5 ps rms of jitter.

The figures come from the release check of commit 91c5623 on a fresh clone with an empty HOME, with junction areas on every device, whose spec check passed every one of its 37 items, and the run of `.ci/run` on a fresh clone of the same commit printed the same figures. UI widths are read at v_on of each corner. The lane carries PRBS7 on the corrector codes, FFE taps and level map that the logic found on the model at its corner, with psel and the data window of the routed logic timed from the lane's own ck_logic. doc/datasheet.md gives every block, the trim, the duty correction, the jitter, the crossed corners, the doubled wire loads, the logic's flow, the energy split and the release check, and doc/results.md every row of the configuration from the same run.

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

## 3. Sign-off

The project needs the `signoff` command, which is installed on the machines this project runs on. It judges every row of the specification from the project's benches at the typical, slow and fast corners. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. Each bench prints its own CPU seconds, and .ci/run ends every run, a failed one included, with the line `ci: C CPU minutes, W wall minutes (S CPU seconds)`, the CPU time of the whole run and its wall time from the script's start. `.ci/run` on a fresh clone of commit 91c5623, whose figures are those above, ended SIGNOFF PASS and printed `ci: 128.7 CPU minutes, 28.2 wall minutes`, within the plan's budget of 150 CPU minutes, while a release check ran beside it, and on a fresh clone of commit dd5e4d5, which changed only documents and a plot caption, alone on the machine, `ci: 125.4 CPU minutes, 23.9 wall minutes`. A lane run cost 12.8 to 14.6 CPU minutes a corner with its model steps, the flow bench 27.8 on eight threads (it now takes at most four, 21.4 CPU minutes in the fresh-clone CI run of commit 7570ead), the jitter bench 4.8 to 5.7, the dcc bench 3.5 to 4.2, the retimer bench 2.6 to 2.9, the handover bench 2.1 to 2.6, the model bench 1.2 to 1.5, and the lane's operating point on forced first frames at ss 3.2 (doc/datasheet.md, section 14). No run on 2 cores was made. The layout fault reruns the whole flow, so it runs only with `signoff run signoff/lane.toml --release`. The release check of commit 91c5623 ended SIGNOFF PASS with all four faults caught (doc/release/91c5623.txt).

## 4. Use

On a fresh machine of this kind, two commands do all the set-up and run the work. `make lane` was run on a fresh clone of commit e11a6e6 with an empty HOME and ended with the lane's figures at tt (0 errors in 338 bits, 38.93 mV, 1425 CPU s). `make test`, through `.ci/run` on a fresh clone of commit 91c5623 with an empty HOME, ended with SIGNOFF PASS and exit 0.

| Command | What it does |
|---|---|
| `make lane` | Installs the Python packages the benches import, netlists the cells and runs the lane bench at the typical corner, printing its figures |
| `make test` | The same set-up, then the logic's lint (Yosys and Verilator), the unit tests (pytest), `signoff run signoff/lane.toml`, the pending list, and the lane's operating point on forced first frames at ss (bench/lane_start.toml) |
| `make lane-start` | The lane's operating point and its first 0.2 ns with every frame forced to all 0, all 1 or alternating (0x555555 and 0xAAAAAA), at tt, ss and ff (START_CORNERS), about 2 CPU minutes a run. `make test` runs it at ss |
| `make logic` | The logic bench on its own: the data path, registers and bring-up against the Python reference and on the model, and the reset test |
| `make model-test` | The real-number model's self-test in Icarus, with the tests of its parameter file, its eye and the model bench |
| `make dcc-closed-loop` | Outside CI: the model bench at tt, then one bring-up of the four duty loops with the logic inside ngspice around the transistor clock path, senses and comparators (about 100 CPU minutes), compared with the model bench's codes |
| `make flow` | The logic through the stock OpenROAD flow on asap7 into build/flow, with the flow bench's figures (16 to 21 CPU minutes, its long steps on up to four cores) |
| `make gate-level` | Outside CI, after `make flow`: the routed logic netlist on the kit's cell models, zero delay, through the reset test and two bring-ups on the model, each compared with the RTL (about 1 CPU minute) |
| `make logic-layout` | Outside CI, after `make flow`: doc/plots/logic_layout.png from the routed GDS |
| `make crossed-corners`, `make wire-loads` | Outside CI: the block benches at four crossings of the specification's ranges and the lane at two, and every bench with doubled wire loads, into doc/crossed_corners.md and doc/wire_loads.md (about 130 CPU minutes each, JOBS=6 in parallel) |
| `make junction-caps` | Outside CI: the drain capacitance of one 20-fin device of each flavour at tt, with and without its junction areas (a few CPU seconds) |
| `make plots` | Outside CI: the datasheet's plots from the folders of a sign-off run (PLOT_RUNS, PLOT_COMMIT) |

`make` alone only builds the netlists into build/. CI runs `bash .ci/run`, which calls `make test`.

## 5. Files

| Folder | Contents |
|---|---|
| xschem | Leaf cells (xschem) and the ASAP7 device symbols |
| spice | Hand-written levels above the leaves, the channel and the supply network |
| bench | Bench decks and commands (lane, channel, retimer, handover, comparator, dac, dcc, jitter, logic, model and its block runs, flow), the closed-loop run, the gate-level run of the routed logic and the logic's timing table |
| rtl | Transmit logic (SystemVerilog): data path, registers, bring-up and duty loops |
| model | Real-number model of the lane (SystemVerilog) |
| tb | SystemVerilog testbenches of the logic, alone and on the model, and of the model |
| flow | The logic's OpenROAD flow: script, settings, SDC, post-tree repair and the corner reports |
| tools | Netlisting with wire loads, kit cell copies, stimulus, measurements, the deck pieces and runs that several benches share (block runs, comparator runs, corrector sweep, the lane's steady start, model training, Icarus runs), the model's parameter file and eye, the level-map trim, mismatch, the logic's timing table, corner runs, plots and the results table |
| tests | Unit tests, with their inputs in tests/cases |
| signoff | Sign-off configuration, the copy of the locked limits and the pending list |
| doc | Datasheet, model description, design review table, design notes and plots |
