# ------------------------------------------------------------------
# Makefile  icefloe-sizer flow from kit models to sign-off
# ------------------------------------------------------------------
PYTHON  ?= python3.11
VENV    := .venv
BIN     := $(VENV)/bin
CONFIG  := signoff/cp_integrator.toml
CELLS   := specs/cells.toml
SPEC    := specs/cp_integrator.toml
TABLES  := build/tables
LEAVES  := tgate mim_unit

# inputs of the device tables
TABLE_SOURCES := $(SPEC) $(addprefix icefloe/, characterise.py grid.py mismatch.py rawfile.py \
                   spec.py spice.py templates/sweep.sp.j2 templates/mismatch.sp.j2)

SIZE    := build/size/cp_integrator.json
REPORT  := design/cp_integrator.sizing.md

# inputs of the sizing result
SIZE_SOURCES := $(SPEC) $(CELLS) $(wildcard icefloe/sizing/*.py) \
                $(addprefix icefloe/, integrator.py ota.py sizingreport.py tables.py mismatch.py)

.PHONY: all setup netlists layout wiring tables figures point-cost size views signoff test clean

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
	$(BIN)/python -m layout --cells $(CELLS) --sizing $(SIZE) --out build/gds $(LEAVES) ota

# wiring capacitance of the two halves of the OTA, from its extraction
wiring: layout
	signoff extract $(CONFIG) ota
	$(BIN)/python -m layout.wiring build/extracted/ota.spice --pair outp outn --pair inp inn

$(TABLES)/.built: $(BIN)/.installed $(TABLE_SOURCES)
	$(BIN)/icefloe characterise --spec $(SPEC) --out $(TABLES)
	touch $@

tables: $(TABLES)/.built

# figures of doc/characterisation.rst and doc/ota.rst, committed
figures: tables layout
	$(BIN)/icefloe plots --spec $(SPEC) --tables $(TABLES) --out doc/figures
	$(BIN)/python -m layout.picture build/gds/ota.gds doc/figures/ota_floorplan.png --width 1400

# batch against one process a point, outside CI
point-cost: setup
	$(BIN)/icefloe point-cost --spec $(SPEC) --corner tt --points 20 --out build/pointcost

# sizing result for the flow, and the committed report beside it
$(SIZE): $(TABLES)/.built $(SIZE_SOURCES)
	$(BIN)/icefloe size --spec $(SPEC) --cells $(CELLS) --tables $(TABLES) --out build/size

size: $(TABLES)/.built
	$(BIN)/icefloe size --spec $(SPEC) --cells $(CELLS) --tables $(TABLES) --out build/size \
	    --report $(REPORT)

views:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

# ==================================================================
# Sign-off and tests
# ==================================================================
signoff: netlists layout
	signoff run $(CONFIG)

test: netlists layout tables $(SIZE)
	$(BIN)/python -m pytest -q
	$(MAKE) --no-print-directory wiring
	signoff run $(CONFIG)

clean:
	rm -rf build
