# ------------------------------------------------------------------
# Makefile  icefloe-sizer flow from kit models to sign-off
# ------------------------------------------------------------------
PYTHON  ?= python3.11
VENV    := .venv
BIN     := $(VENV)/bin
CONFIG  := signoff/cp_integrator.toml
CELLS   := specs/cells.toml
SPEC    := specs/cp_integrator.toml
REFRESH := specs/refresh.toml
TABLES  := build/tables
LEAVES  := tgate mim_unit

# inputs of the device tables
TABLE_SOURCES := $(SPEC) $(addprefix icefloe/, characterise.py grid.py mismatch.py rawfile.py \
                   spec.py spice.py templates/sweep.sp.j2 templates/mismatch.sp.j2)

SIZE    := build/size/cp_integrator.json
REPORT  := design/cp_integrator.sizing.md
MAGIC   := build/extracted/ota.spice
MERGED  := build/extracted/ota_merged.spice
MAGIC_CMFB  := build/extracted/cmfb.spice
MERGED_CMFB := build/extracted/cmfb_merged.spice

# inputs of the sizing result
SIZE_SOURCES := $(SPEC) $(CELLS) $(REFRESH) $(wildcard icefloe/sizing/*.py) \
                $(addprefix icefloe/, cli.py integrator.py ota.py results.py sizingreport.py tables.py mismatch.py)

.PHONY: all setup netlists layout extracted extract-ota extract-cmfb extract-cap-array extract-tgate plates refresh wiring tables figures point-cost block-cost size views signoff test clean

all: tables $(SIZE) signoff

# ==================================================================
# Set-up
# ==================================================================
$(BIN)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -e '.[test]'
	touch $@

setup: $(BIN)/.installed

# ==================================================================
# Flow steps
# ==================================================================
netlists: setup $(SIZE)
	$(BIN)/icefloe netlist --cells $(CELLS) --sizing $(SIZE) --out build/netlist $(LEAVES) ota cap_array cmfb cp_integrator

layout: setup $(SIZE)
	$(BIN)/python -m layout --cells $(CELLS) --sizing $(SIZE) --out build/gds $(LEAVES) ota cmfb cap_array

# Magic's extractions of the OTA and the SC-CMFB, and the merged-finger forms
# they are signed off on
extracted: layout
	$(MAKE) --no-print-directory extract-ota
	$(MAKE) --no-print-directory extract-cmfb
	$(MAKE) --no-print-directory extract-cap-array
	$(MAKE) --no-print-directory extract-tgate

# signoff extract writes the project's own netlist for a cell that names one, so
# Magic's is taken through a copy of the configuration without that setting
extract-ota:
	mkdir -p build/extracted
	sed '/^extracted *=/d' $(CONFIG) > build/extracted/magic.toml
	signoff extract build/extracted/magic.toml ota
	$(BIN)/python -m layout.merge $(MAGIC) -o $(MERGED)

extract-cmfb:
	mkdir -p build/extracted
	sed '/^extracted *=/d' $(CONFIG) > build/extracted/magic.toml
	signoff extract build/extracted/magic.toml cmfb
	$(BIN)/python -m layout.merge $(MAGIC_CMFB) -o $(MERGED_CMFB)

# Magic's extraction of the capacitor array, its plate fractions against the
# sizing's, and its centroid check
extract-cap-array:
	mkdir -p build/extracted
	sed '/^extracted *=/d' $(CONFIG) > build/extracted/magic.toml
	signoff extract build/extracted/magic.toml cap_array
	$(BIN)/python -m layout.plates build/extracted/cap_array.spice
	$(BIN)/python -m layout.checks.centroid --array build/gds/cap_array.gds

# Magic's extraction of the transmission gate, for the block's own switches in
# the block_gain testbench
extract-tgate:
	mkdir -p build/extracted
	sed '/^extracted *=/d' $(CONFIG) > build/extracted/magic.toml
	signoff extract build/extracted/magic.toml tgate
	$(BIN)/python -m layout.merge build/extracted/tgate.spice -o build/extracted/tgate_merged.spice

# plate fractions for the sizing from the array's extraction, committed
plates: extract-cap-array
	$(BIN)/python -m layout.plates build/extracted/cap_array.spice --fractions specs/plates.toml \
	    --run "signoff extract of cap_array at commit $$(git rev-parse --short HEAD)"

# top-plate wiring of Cr for the sizing from the SC-CMFB's extraction, committed
refresh: extract-cmfb
	$(BIN)/python -m layout.refresh $(MAGIC_CMFB) --record $(REFRESH) \
	    --run "signoff extract of cmfb at commit $$(git rev-parse --short HEAD)"

# wiring capacitance of the two halves of the OTA, from its extraction
wiring: extracted
	$(BIN)/python -m layout.wiring $(MAGIC) --pair outp outn --pair inp inn

$(TABLES)/.built: $(BIN)/.installed $(TABLE_SOURCES)
	$(BIN)/icefloe characterise --spec $(SPEC) --out $(TABLES)
	touch $@

tables: $(TABLES)/.built

# figures of doc/characterisation.rst and doc/ota.rst, committed
figures: tables layout
	$(BIN)/icefloe plots --spec $(SPEC) --tables $(TABLES) --out doc/figures
	$(BIN)/python -m layout.picture build/gds/ota.gds doc/figures/ota_floorplan.png --width 1400
	$(BIN)/python -m layout.picture build/gds/cap_array.gds doc/figures/cap_array_floorplan.png --width 1400

# batch against one process a point, outside CI
point-cost: setup
	$(BIN)/icefloe point-cost --spec $(SPEC) --corner tt --points 20 --out build/pointcost

# one coefficient sample at tt by OTA netlist, outside CI
block-cost: netlists extracted $(SIZE)
	$(BIN)/python benches/integrator/cost.py sample --magic $(MAGIC) --merged $(MERGED) --out build/cost

# sizing result for the flow, and the committed report beside it
$(SIZE): $(TABLES)/.built $(SIZE_SOURCES)
	$(BIN)/icefloe size --spec $(SPEC) --cells $(CELLS) --refresh $(REFRESH) --tables $(TABLES) \
	    --out build/size

size: $(TABLES)/.built
	$(BIN)/icefloe size --spec $(SPEC) --cells $(CELLS) --refresh $(REFRESH) --tables $(TABLES) \
	    --out build/size --report $(REPORT)

views:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

# ==================================================================
# Sign-off and tests
# ==================================================================
signoff: netlists layout extracted
	signoff run $(CONFIG)

test: netlists layout extracted tables $(SIZE)
	$(BIN)/python -m pytest -q
	$(MAKE) --no-print-directory wiring
	signoff run $(CONFIG)

clean:
	rm -rf build
