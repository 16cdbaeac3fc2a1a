# ----------------------------------------------------------------------------
# Makefile  Netlists, typical lane, logic bench and tests
# ----------------------------------------------------------------------------

LEAVES   := tspc_dff clk_mux4 pulse_and dac_cell dac_bias dcc_buf dcc_bias clk_buf duty_sense \
            strongarm
LEVELS   := term_pad slice clock_path tx_lane
FIXED    := supply_net channel
PYTHON   ?= python3
CONFIG   := signoff/lane.toml
RTL      := reset_sync word_source ffe_entry ffe_table lane_align reg_file duty_loop bringup tx_logic

CELL_NETLISTS  := $(LEAVES:%=build/cells/%.spice)
LEVEL_NETLISTS := $(LEVELS:%=build/spice/%.spice)
FIXED_NETLISTS := $(FIXED:%=build/spice/%.spice)
RTL_SOURCES    := $(RTL:%=rtl/%.sv)

.PHONY: all netlists setup lane lane-start logic lint-logic flow logic-layout test pytest model-test \
        signoff crossed-corners wire-loads dcc-closed-loop junction-caps plots clean

all: netlists

netlists: $(CELL_NETLISTS) $(LEVEL_NETLISTS) $(FIXED_NETLISTS)

# ---------------------------------------------------------------- leaf cells
build/cells/%.spice: xschem/%.sch xschem/%.sym tools/netlist.py
	$(PYTHON) tools/netlist.py leaf $* -o $@

# ---------------------------------------------------------------- levels above
build/spice/%.spice: spice/%.spice tools/netlist.py
	$(PYTHON) tools/netlist.py annotate $< -o $@

# The channel and the supply network are off-die and carry no wire load.
$(FIXED_NETLISTS): build/spice/%.spice: spice/%.spice
	@mkdir -p $(@D)
	cp $< $@

# ---------------------------------------------------------------- runs
setup:
	bash tools/setup.sh

lane: setup netlists
	signoff sim $(CONFIG) lane --corner tt

# The lane's operating point on all-0, all-1 and alternating frames. CI runs
# it at ss only, where a run on other first words once failed.
START_CORNERS ?= tt,ss,ff

lane-start: setup netlists
	signoff sim bench/lane_start.toml start_patterns --corner $(START_CORNERS) -j 1

# ---------------------------------------------------------------- logic
logic: setup
	$(PYTHON) bench/logic.py

# Any Yosys warning is an error, and no latch may be left after proc.
lint-logic:
	@mkdir -p build/lint
	yosys -q -e '.*' -l build/lint/yosys.log -p "read_slang $(RTL_SOURCES); \
	    hierarchy -check -top tx_logic; proc; opt_clean; check -assert; \
	    select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$sr"
	verilator --lint-only -Wall --top-module tx_logic $(RTL_SOURCES)

# ---------------------------------------------------------------- logic layout
FLOW_RESULTS := build/flow/results/asap7/tx_logic/base

flow: setup
	$(PYTHON) bench/flow.py

logic-layout: $(FLOW_RESULTS)/6_final.gds
	klayout -zz -r flow/layout_png.py -rd gds=$< \
	    -rd lyp=$(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp -rd png=doc/plots/logic_layout.png

pytest: setup netlists
	$(PYTHON) -m pytest -q tests

model-test: setup
	$(PYTHON) -m pytest -q tests/test_model.py tests/test_model_params.py tests/test_model_eye.py \
	    tests/test_model_runs.py

signoff: setup netlists
	signoff run $(CONFIG)

# ---------------------------------------------------------------- sweeps outside CI
JOBS ?= 6

crossed-corners: setup netlists
	$(PYTHON) tools/corner_runs.py crossed -j $(JOBS)

wire-loads: setup netlists
	$(PYTHON) tools/corner_runs.py wire-loads -j $(JOBS)

# One bring-up of the duty loops on transistors at tt, about 100 CPU minutes.
# The model bench runs first, because the loaded codes must lie within one
# code of its codes at the same corner.
CLOSED_LOOP := build/closed_loop

dcc-closed-loop: setup netlists
	@mkdir -p $(CLOSED_LOOP)
	signoff sim $(CONFIG) model --corner tt --out $(CLOSED_LOOP)/model
	$(PYTHON) bench/closed_loop.py --corner tt --model $(CLOSED_LOOP)/model/spec/model/tt/command.log

# One device of each flavour, 20 fins, drain capacitance with and without
# its junction areas at tt.
junction-caps: setup
	$(PYTHON) bench/junction.py --corner tt

# ---------------------------------------------------------------- datasheet plots
# PLOT_RUNS are spec folders of sign-off runs, one folder per bench and corner
# in each. PLOT_COMMIT names the commit of the runs that recorded none, as a
# whole sign-off run does not.
PLOT_RUNS   ?= build/signoff/lane/spec
PLOT_COMMIT ?=

plots: setup
	$(PYTHON) tools/plots.py $(PLOT_RUNS:%=--run %) $(if $(PLOT_COMMIT),--commit $(PLOT_COMMIT))

# ---------------------------------------------------------------- gate level
# The routed netlist of the logic flow on the kit's cell models, zero delay,
# against the RTL: the reset test and two bring-ups on the model.
CELL_MODELS  ?= $(FLOW_HOME)/platforms/asap7/verilog/stdcell

.PHONY: gate-level
gate-level: setup
	$(PYTHON) bench/gate_level.py --netlist $(FLOW_RESULTS)/6_final.v --cells $(CELL_MODELS) \
	    --params synthetic=tests/cases/model_params.txt

# The pending list is printed whatever the verdict, and the verdict is kept.
test: lint-logic pytest netlists
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "---- signoff/pending"; cat signoff/pending; \
	echo "---- lane operating point on forced first frames at ss"; \
	signoff sim bench/lane_start.toml start_patterns --corner ss \
	    --out build/signoff/lane_start || status=1; \
	exit $$status

clean:
	rm -rf build
