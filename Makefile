# limen-sizer flow

PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PDK_ROOT KLAYOUT_PATH

CELLS := main_stage aux_stage
BUILD := build
TOOL := target/release/limen-sizer
KLAYOUT := klayout -zz

.PHONY: all tool size write cells layout merge lef layout-cases block-cases check-resistors check-predict device-tables tables test misses signoff clean

all: merge

tool:
	cargo build --release --locked

# Sizes at every corner; status 3 is a design that misses rows, all of them listed in signoff/pending
size: tool
	$(TOOL) size --build $(BUILD); status=$$?; [ $$status -eq 0 ] || [ $$status -eq 3 ]

# Netlists and device-cell requests
write: size
	$(TOOL) write --build $(BUILD)

# Kit PCells for every cell
cells: write
	for cell in $(CELLS); do \
	  $(KLAYOUT) -rd request=$(BUILD)/$$cell/devices.request.json -r klayout/device_cells.py || exit 1; \
	done

# Placement, routing and LEF
layout: cells
	for cell in $(CELLS); do \
	  $(TOOL) layout --cell $$cell --build $(BUILD) || exit 1; \
	done

merge: layout
	for cell in $(CELLS); do \
	  $(KLAYOUT) -rd cell=$$cell -rd build=$(BUILD) -r klayout/merge.py || exit 1; \
	done

# Regenerate the committed LEF views
lef: layout
	for cell in $(CELLS); do cp $(BUILD)/$$cell/$$cell.lef lef/$$cell.lef; done

# Resistor sizes, which the sign-off's LVS does not compare; run after make
check-resistors: tool
	signoff extract signoff/hfus_lna.toml $(CELLS)
	$(TOOL) check resistors --build build --extracted build/extracted

# Predictions against the sign-off's schematic figures; run after make signoff. Status 3 is a
# check whose every miss is listed in signoff/pending
check-predict: tool
	$(TOOL) check predict --pending signoff/pending; status=$$?; [ $$status -eq 0 ] || [ $$status -eq 3 ]

# Regenerate the device cells that the layout tests read
layout-cases: write
	for cell in $(CELLS); do \
	  $(KLAYOUT) -rd request=$(BUILD)/$$cell/devices.request.json -rd command="make layout-cases" -r klayout/device_cells.py || exit 1; \
	  cp $(BUILD)/$$cell/devices.json tests/cases/layout_$$cell.json || exit 1; \
	done

# Regenerate the sized device list that the whole-block tests read
block-cases: size
	python3 -c 'import json; devices = json.load(open("$(BUILD)/hfus_lna/sizing.json"))["devices"]; \
	  print(json.dumps({"generator": "make block-cases, the device list of limen-sizer size; do not edit", "devices": devices}, indent=2))' \
	  > tests/cases/block_sizing.json

# Device tables from ngspice sweeps, one worker a core
device-tables: tool
	rm -rf $(BUILD)/tables
	$(TOOL) characterise --build $(BUILD) --out $(BUILD)/tables

# Regenerate the committed tables and the fT plot
tables: device-tables
	mkdir -p tables
	rm -f tables/*.csv
	cp $(BUILD)/tables/*.csv tables/
	$(TOOL) plot-ft --tables tables --out doc/npn13G2_ft.svg

test:
	cargo test --release --locked -- --nocapture
	bash tests/device_cells_test.sh

# Listed misses: tests that stay in while they fail; this target never fails on them
misses:
	cargo test --release --locked -- --ignored --list 2>/dev/null | grep ': test$$' || true
	cargo test --release --locked --no-fail-fast -- --ignored --nocapture || true

signoff:
	signoff run signoff/hfus_lna.toml

clean:
	rm -rf $(BUILD)
