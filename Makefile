# ------------------------------------------------------------------
# Makefile  icefloe-sizer flow from kit models to sign-off
# ------------------------------------------------------------------
PYTHON  ?= python3.11
VENV    := .venv
BIN     := $(VENV)/bin
CONFIG  := signoff/cp_integrator.toml
CELLS   := specs/cells.toml
LEAVES  := tgate mim_unit

.PHONY: all setup netlists layout tables size views signoff test clean

all: signoff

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
netlists: setup
	$(BIN)/icefloe netlist --cells $(CELLS) --out build/netlist $(LEAVES)

layout: setup
	$(BIN)/python -m layout --cells $(CELLS) --out build/gds $(LEAVES)

tables size views:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

# ==================================================================
# Sign-off and tests
# ==================================================================
signoff: netlists layout
	signoff run $(CONFIG)

test: netlists layout
	$(BIN)/python -m pytest -q
	signoff run $(CONFIG)

clean:
	rm -rf build
