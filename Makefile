# Lewtile build and sign-off

PYTHON ?= python3
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python
KLAYOUT ?= klayout
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONDONTWRITEBYTECODE := 1

LIBRARY := $(wildcard lewtile/*.py lewtile/primitives/*.py)
STUDY := $(wildcard blocks/vga_stage/study/*.sp blocks/vga_stage/study/*.spice blocks/vga_stage/study/*.py \
	blocks/vga_stage/study/patches/*.patch) lewtile/spice.py lewtile/sizing.py signoff/vga_stage.limits.toml

.PHONY: all layouts netlists study figures signoff test pytest venv clean

all: layouts netlists study signoff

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

# run the sizing study of the VGA stage on the kit's models
study: build/study/results.json
build/study/results.json: $(STUDY)
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set"; exit 1; }
	$(PYTHON) blocks/vga_stage/study/study.py --out build/study --jobs $(JOBS)

# rewrite the committed tables of the study from its last run
figures: build/study/results.json
	$(PYTHON) blocks/vga_stage/study/report.py --results build/study/results.json --out doc/sizing_figures.rst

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
	$(MAKE) --no-print-directory study PYTHON=$(VENV_PYTHON)
	$(VENV_PYTHON) -m pytest

test: pytest
	@echo "make: pending items of signoff/pending"
	@cat signoff/pending
	$(MAKE) --no-print-directory signoff PYTHON=$(VENV_PYTHON)

clean:
	rm -rf build
