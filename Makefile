# wiscell build, tests and sign-off

PYTHON ?= python3
BUILD := build
JOBS ?= 2

.PHONY: all views figures test signoff check characterise mc periphery clean

# Build every layout, netlist and LEF view from source
all:
	$(PYTHON) -m wiscell build --out $(BUILD)

# Refresh the committed LEF views from the build
views: all
	cp $(BUILD)/lef/*.lef lef/

# Redraw the committed layout plot of the column from its GDS
figures: all
	$(PYTHON) doc/figures/plot_layout.py $(BUILD)/gds/wiscell_column16.gds doc/figures/wiscell_column16.svg

test: all
	$(PYTHON) -m pytest

signoff: all
	signoff run -j $(JOBS) signoff/wiscell.toml

# Tests, the column's tap and guard-ring count, the whole sign-off, then the open items
check: all
	status=0; \
	$(PYTHON) -m pytest || status=$$?; \
	$(PYTHON) -m wiscell check $(BUILD)/gds/wiscell_column16.gds || status=$$?; \
	signoff run -j $(JOBS) signoff/wiscell.toml || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Every corner of the specification, for the benches whose rows name fewer
CORNERS = tt,tt_1v62_m40c,tt_1v62_125c,tt_1v98_m40c,tt_1v98_125c,ss_1v62_m40c,ss_1v62_125c,ss_1v98_m40c,ss_1v98_125c,ff_1v62_m40c,ff_1v62_125c,ff_1v98_m40c,ff_1v98_125c,sf_1v62_m40c,sf_1v62_125c,sf_1v98_m40c,sf_1v98_125c,fs_1v62_m40c,fs_1v62_125c,fs_1v98_m40c,fs_1v98_125c

# Every bench at every corner with fine steps, on the extracted netlists: the bitcell's benches, the periphery
# bench, and the column's read, pull-up, energy and leakage benches (2 ps steps, 0.1 mV sense sweep; not run in CI)
characterise: all
	signoff sim signoff/wiscell.toml snm --samples 0 --at curve_step=0.25m --at loop_step=0.5m
	signoff sim signoff/wiscell.toml ncurve --samples 0 --at q_step=0.25m
	signoff sim signoff/wiscell.toml write --samples 0 --at bl_step=0.1m
	signoff sim signoff/wiscell.toml retention --samples 0 --at sweep_points=3000
	signoff sim signoff/wiscell.toml periphery --samples 0
	signoff sim signoff/wiscell.toml read -j $(JOBS) --samples 0 --at max_step=2p --at sense_step=0.1m
	signoff sim signoff/wiscell.toml pullup -j $(JOBS) --samples 0 --at max_step=2p
	signoff sim signoff/wiscell.toml energy -j $(JOBS) --samples 0 --corner $(CORNERS) --at max_step=2p
	signoff sim signoff/wiscell.toml leakage -j $(JOBS) --samples 0 --corner $(CORNERS)

# The periphery cells' schematic check at tt, the two slow extremes and the write driver's corner (not run in CI)
periphery: all
	signoff sim signoff/wiscell.toml periphery --schematic --samples 0 --corner tt,ss_1v62_m40c,ss_1v62_125c,fs_1v62_125c

# The SNM bench on 500 mismatch samples at tt, then their statistics (not run in CI)
mc: all
	signoff sim signoff/wiscell.toml snm --corner tt --samples 500
	$(PYTHON) -m wiscell samples $(BUILD)/signoff/wiscell.sim.snm/spec/values.csv

clean:
	rm -rf $(BUILD)
