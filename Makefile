# ----------------------------------------------------------------------------
# Makefile  Netlists, typical lane and tests
# ----------------------------------------------------------------------------

LEAVES   := tspc_dff clk_mux4 pulse_and dac_cell dac_bias dcc_buf clk_buf duty_sense strongarm
LEVELS   := term_pad slice clock_path tx_lane
FIXED    := supply_net channel
PYTHON   ?= python3
CONFIG   := signoff/lane.toml

CELL_NETLISTS  := $(LEAVES:%=build/cells/%.spice)
LEVEL_NETLISTS := $(LEVELS:%=build/spice/%.spice)
FIXED_NETLISTS := $(FIXED:%=build/spice/%.spice)

.PHONY: all netlists setup lane test pytest signoff clean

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

pytest: setup netlists
	$(PYTHON) -m pytest -q tests

signoff: setup netlists
	signoff run $(CONFIG)

# The pending list is printed whatever the verdict, and the verdict is kept.
test: pytest netlists
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
