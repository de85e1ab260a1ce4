# Lewtile build and sign-off

PYTHON ?= python3
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python
KLAYOUT ?= klayout
SIGNOFF ?= signoff
XSCHEM ?= xschem
JOBS ?= $(shell nproc)

export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONDONTWRITEBYTECODE := 1

LIBRARY := $(wildcard lewtile/*.py lewtile/primitives/*.py)
STUDY := $(wildcard blocks/vga_stage/study/*.sp blocks/vga_stage/study/*.spice blocks/vga_stage/study/*.py \
	blocks/vga_stage/study/patches/*.patch) blocks/vga_stage/sizing.py blocks/vga_stage/bench/common.inc \
	lewtile/kit.py lewtile/models.py lewtile/spice.py signoff/vga_stage.limits.toml

.PHONY: all layouts netlists stage-netlist checks balance study figures signoff test pytest venv clean

all: layouts netlists checks balance study signoff

# draw the primitive sweep
layouts: build/gds/.stamp
build/gds/.stamp: $(LIBRARY)
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set"; exit 1; }
	$(KLAYOUT) -zz -r lewtile/sweep.py
	@touch $@

# write the reference netlists from the parameters, and the stage's from its schematic
netlists: build/netlist/.stamp stage-netlist
build/netlist/.stamp: $(LIBRARY)
	$(PYTHON) -m lewtile.netlist --out build/netlist
	@touch $@

# The kit's xschemrc writes into simulations/ and comments out the .subckt line
# unless -o and top_is_subckt are given.
stage-netlist: build/netlist/vga_stage.spice
build/netlist/vga_stage.spice: blocks/vga_stage/vga_stage.sch blocks/vga_stage/vga_stage.sym
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/netlist "$(HOME)/.xschem"
	$(XSCHEM) --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc \
		--tcl "set top_is_subckt 1; set undo_type memory" -n -s -q -x -o build/netlist $<
	@grep -q "^\.subckt vga_stage " $@ || { echo "make: xschem wrote no .subckt vga_stage"; exit 1; }

# judge every swept cell from its GDS alone, and its area report against its bounding box;
# a single MIM (mim_cap) has no matched groups, so the centroid check leaves it out
checks: layouts
	$(PYTHON) -m lewtile.checks.centroid $$(ls build/gds/guard_ring_*.gds | grep -v '/guard_ring_mim_cap_')
	$(PYTHON) -m lewtile.checks.guard_ring build/gds/guard_ring_*.gds
	$(PYTHON) -m lewtile.checks.area build/gds/guard_ring_*.gds

# hold the matched nets of every 2-D pair within 2% of each other in wiring capacitance
balance: layouts netlists
	@cells=$$(cd build/gds && ls guard_ring_hbt_pair_2d_*.gds | sed 's/\.gds$$//'); \
	$(SIGNOFF) extract signoff/primitives.toml $$cells && \
	$(PYTHON) -m lewtile.checks.wiring --pair c1:c2 --pair b1:b2 $$(for cell in $$cells; do echo build/extracted/$$cell.spice; done)

# run the sizing study of the VGA stage on the kit's models, in the venv for SciPy
study: build/study/results.json
build/study/results.json: $(STUDY) | $(VENV)/.stamp
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set"; exit 1; }
	$(VENV_PYTHON) blocks/vga_stage/study/study.py --out build/study --jobs $(JOBS)

# rewrite the committed tables of the study from its last run
figures: build/study/results.json
	$(VENV_PYTHON) blocks/vga_stage/study/report.py --results build/study/results.json --out doc/sizing_figures.rst

# sign off the primitives, then the stage
signoff: layouts netlists
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/vga_stage.toml

# set up the virtual environment
venv: $(VENV)/.stamp
$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --upgrade pip
	$(VENV_PYTHON) -m pip install --quiet -e ".[test,blocks]"
	@touch $@

pytest: venv layouts netlists
	$(MAKE) --no-print-directory checks PYTHON=$(VENV_PYTHON)
	$(MAKE) --no-print-directory balance PYTHON=$(VENV_PYTHON)
	$(MAKE) --no-print-directory study PYTHON=$(VENV_PYTHON)
	$(VENV_PYTHON) -m pytest

# Both sign-off runs go ahead even when the first fails, and the target fails
# when either does.
test: pytest
	@echo "make: pending items of signoff/pending"
	@cat signoff/pending
	@status=0; \
	$(SIGNOFF) run signoff/primitives.toml || status=1; \
	$(SIGNOFF) run signoff/vga_stage.toml || status=1; \
	exit $$status

clean:
	rm -rf build
