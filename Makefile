# Lewtile build and sign-off

PYTHON ?= python3
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python
KLAYOUT ?= klayout
SIGNOFF ?= signoff

export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONDONTWRITEBYTECODE := 1

LIBRARY := $(wildcard lewtile/*.py lewtile/primitives/*.py)

.PHONY: all layouts netlists areas signoff test pytest venv clean

all: layouts netlists signoff

# draw the primitive sweep
layouts: build/gds/.stamp
build/gds/.stamp: $(LIBRARY)
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set"; exit 1; }
	$(KLAYOUT) -zz -r lewtile/sweep.py
	@touch $@

# write the reference netlists from the parameters
netlists: build/netlist/.stamp
build/netlist/.stamp: lewtile/netlist.py lewtile/sweep.py
	$(PYTHON) -m lewtile.netlist --out build/netlist
	@touch $@

# sign off the primitives
signoff: layouts netlists
	$(SIGNOFF) run signoff/primitives.toml

# set up the virtual environment
venv: $(VENV)/.stamp
$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --upgrade pip
	$(VENV_PYTHON) -m pip install --quiet -e ".[test]"
	@touch $@

pytest: venv layouts netlists
	$(VENV_PYTHON) -m pytest

test: pytest
	@echo "make: pending items of signoff/pending"
	@cat signoff/pending
	$(MAKE) --no-print-directory signoff PYTHON=$(VENV_PYTHON)

clean:
	rm -rf build
