# wiscell build, tests and sign-off

PYTHON ?= python3
BUILD := build
JOBS ?= 2

.PHONY: all views test signoff check clean

# Build every layout, netlist and LEF view from source
all:
	$(PYTHON) -m wiscell build --out $(BUILD)

# Refresh the committed LEF views from the build
views: all
	cp $(BUILD)/lef/*.lef lef/

test: all
	$(PYTHON) -m pytest

signoff: all
	signoff run -j $(JOBS) signoff/wiscell.toml

# Tests, the whole sign-off, then the open items
check: all
	status=0; \
	$(PYTHON) -m pytest || status=$$?; \
	signoff run -j $(JOBS) signoff/wiscell.toml || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
