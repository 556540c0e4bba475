# wiscell build, tests and sign-off

PYTHON ?= python3
BUILD := build
JOBS ?= 2

.PHONY: all views decks figures test signoff check characterise crossings mc periphery timing liberty clean

# Build every layout, netlist and LEF view from source
all:
	$(PYTHON) -m wiscell build --out $(BUILD)

# Refresh the committed LEF views, xschem symbols, behavioural models and Liberty files from the build
views: all
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/xschem/*.sym xschem/
	mkdir -p verilog liberty
	cp $(BUILD)/verilog/*.v verilog/
	cp $(BUILD)/liberty/*.lib liberty/

# Rewrite the pattern bench's deck and its meas copy, the published-timing bench's deck and the Liberty
# stand-in bench's deck from their writers
decks:
	$(PYTHON) benches/pattern_deck.py
	$(PYTHON) benches/published_deck.py
	$(PYTHON) benches/liberty_deck.py

# Redraw the committed layout plots of the slice and the array from their GDS
figures: all
	$(PYTHON) doc/figures/plot_layout.py $(BUILD)/gds/wiscell_column16.gds doc/figures/wiscell_column16.svg
	$(PYTHON) doc/figures/plot_layout.py $(BUILD)/gds/wiscell_array8x8.gds doc/figures/wiscell_array8x8.svg

test: all
	$(PYTHON) -m pytest

signoff: all
	signoff run -j $(JOBS) signoff/wiscell.toml

# Tests, the tap and guard-ring count of the slice and the array, the whole sign-off of the cells and of the
# array's views, then the open items
check: all
	status=0; \
	$(PYTHON) -m pytest || status=$$?; \
	$(PYTHON) -m wiscell check $(BUILD)/gds/wiscell_column16.gds || status=$$?; \
	$(PYTHON) -m wiscell check $(BUILD)/gds/wiscell_array8x8.gds || status=$$?; \
	signoff run -j $(JOBS) signoff/wiscell.toml || status=$$?; \
	signoff run -j $(JOBS) signoff/wiscell_views.toml || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Every corner of the specification, for the benches whose rows name fewer
CORNERS = tt,tt_1v62_m40c,tt_1v62_125c,tt_1v98_m40c,tt_1v98_125c,ss_1v62_m40c,ss_1v62_125c,ss_1v98_m40c,ss_1v98_125c,ff_1v62_m40c,ff_1v62_125c,ff_1v98_m40c,ff_1v98_125c,sf_1v62_m40c,sf_1v62_125c,sf_1v98_m40c,sf_1v98_125c,fs_1v62_m40c,fs_1v62_125c,fs_1v98_m40c,fs_1v98_125c

# Every bench at every corner with fine steps, on the extracted netlists: the bitcell's benches, the periphery
# bench, the column's read, pull-up, energy and leakage benches (2 ps steps, 0.1 mV sense sweep), and the
# array's pattern bench at its own 50 ps step (not run in CI)
characterise: all
	signoff sim signoff/wiscell.toml snm --samples 0 --at curve_step=0.25m --at loop_step=0.5m
	signoff sim signoff/wiscell.toml ncurve --samples 0 --at q_step=0.25m
	signoff sim signoff/wiscell.toml write --samples 0 --at bl_step=0.1m
	signoff sim signoff/wiscell.toml retention --samples 0 --at sweep_points=3000
	signoff sim signoff/wiscell.toml periphery -j $(JOBS) --samples 0 --corner $(CORNERS)
	signoff sim signoff/wiscell.toml read -j $(JOBS) --samples 0 --at max_step=2p --at sense_step=0.1m
	signoff sim signoff/wiscell.toml pullup -j $(JOBS) --samples 0 --at max_step=2p
	signoff sim signoff/wiscell.toml energy -j $(JOBS) --samples 0 --corner $(CORNERS) --at max_step=2p
	signoff sim signoff/wiscell.toml leakage -j $(JOBS) --samples 0
	signoff sim signoff/wiscell.toml pattern -j $(JOBS) --samples 0 --corner $(CORNERS)
	@echo "leakage at every corner: standby_leakage is specified at tt only, and at 125 C the column leaks 17 to 616 nA, so this run ends in a miss that make reports and ignores"
	-signoff sim signoff/wiscell.toml leakage -j $(JOBS) --samples 0 --corner $(CORNERS) --out $(BUILD)/signoff/wiscell.sim.leakage_corners

# The corner crossing study (Corner crossings, the study document): the slice's wiring scaled to bounds of the kit's
# spread, the read and pull-up benches at the crossings of process and RC, and the snm bench at slow and cold
# and at fast and hot at low supply (not run in CI)
HIGH_RC = x_ff_highrc_1v62_m40c,x_ff_highrc_1v62_125c,x_ff_highrc_1v98_m40c,x_ff_highrc_1v98_125c,x_sf_highrc_1v62_m40c,x_sf_highrc_1v62_125c,x_sf_highrc_1v98_m40c,x_sf_highrc_1v98_125c,x_fs_highrc_1v62_m40c,x_fs_highrc_1v62_125c,x_fs_highrc_1v98_m40c,x_fs_highrc_1v98_125c
LOW_RC = x_ss_lowrc_1v62_m40c,x_ss_lowrc_1v62_125c,x_ss_lowrc_1v98_m40c,x_ss_lowrc_1v98_125c

crossings: all
	signoff extract signoff/wiscell.toml wiscell_column16
	$(PYTHON) -m wiscell.parasitics $(BUILD)/extracted/wiscell_column16.spice $(BUILD)/crossings/wiscell_column16_high.spice 2.63 1.2
	$(PYTHON) -m wiscell.parasitics $(BUILD)/extracted/wiscell_column16.spice $(BUILD)/crossings/wiscell_column16_low.spice 0.42 0.8
	signoff sim signoff/crossings.toml read pullup -D rc=high -j $(JOBS) --samples 0 --corner $(HIGH_RC)
	signoff sim signoff/crossings.toml read pullup -D rc=low -j $(JOBS) --samples 0 --corner $(LOW_RC)
	signoff sim signoff/crossings.toml snm -D rc=low --samples 0 --corner x_ss_lowrc_1v62_m40c
	signoff sim signoff/crossings.toml snm -D rc=high --samples 0 --corner x_ff_highrc_1v62_125c

# The column's timing checks at the 21 corners (not run in CI): DOUT's load swept at ss, 1.62 V, 125 C for
# max_capacitance, then each check found at every corner in turn, twice over, with the others held at their
# latest published values; then run make decks and make views
timing: all
	signoff sim signoff/timing.toml loads --samples 0 --corner ss_1v62_125c
	$(PYTHON) -m wiscell timing loads $(BUILD)/signoff/timing.sim.loads
	$(PYTHON) -m wiscell timing sweep $(BUILD)/timing -j $(JOBS)

# The 8x8 array's Liberty at its three corners (not run in CI): the read arcs over the input transition and
# load grid, the pin capacitances and the standby leakage on its C extraction, each corner's rows LIBERTY_JOBS
# runs at once; then the characterisation data under liberty/data, the Liberty files and the models
LIBERTY_CORNERS = tt,ss_1v62_125c,ff_1v98_m40c
LIBERTY_JOBS ?= 2

liberty: all
	signoff sim signoff/timing.toml liberty --samples 0 --corner $(LIBERTY_CORNERS) -j 3 -D jobs=$(LIBERTY_JOBS)
	$(PYTHON) -m wiscell liberty $(BUILD)/signoff/timing.sim.liberty
	$(MAKE) views

# The periphery cells' schematic check at tt, the two slow extremes and the write driver's corner (not run in CI)
periphery: all
	signoff sim signoff/wiscell.toml periphery --schematic --samples 0 --corner tt,ss_1v62_m40c,ss_1v62_125c,fs_1v62_125c

# The SNM bench on 500 mismatch samples at tt, then their statistics (not run in CI)
mc: all
	signoff sim signoff/wiscell.toml snm --corner tt --samples 500
	$(PYTHON) -m wiscell samples $(BUILD)/signoff/wiscell.sim.snm/spec/values.csv

clean:
	rm -rf $(BUILD)
