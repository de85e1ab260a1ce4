# Lewtile build and sign-off

PYTHON ?= python3
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python
CACE_VENV := .venv-cace
KLAYOUT ?= klayout
SIGNOFF ?= signoff
XSCHEM ?= xschem
OPENVAF ?= openvaf
JOBS ?= $(shell nproc)

export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONDONTWRITEBYTECODE := 1

LIBRARY := $(filter-out lewtile/lef.py, $(wildcard lewtile/*.py lewtile/primitives/*.py))
STUDY := $(filter-out blocks/vga_stage/study/offset_score.py, \
	$(wildcard blocks/vga_stage/study/*.sp blocks/vga_stage/study/*.spice blocks/vga_stage/study/*.py \
	blocks/vga_stage/study/patches/*.patch)) blocks/vga_stage/sizing.py blocks/vga_stage/bench/common.inc \
	lewtile/kit.py lewtile/models.py lewtile/spice.py signoff/vga_stage.limits.toml

.PHONY: all layouts netlists stage-netlist stage-layout pex lef stage model fit stage-checks floorplan checks balance \
	study figures offset-score signoff datasheet test pytest venv cace-venv clean

all: layouts netlists stage model checks stage-checks balance study signoff datasheet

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

# lay the stage out whole from its netlist and the primitives
stage-layout: build/gds/vga_stage.gds
build/gds/vga_stage.gds: build/netlist/vga_stage.spice blocks/vga_stage/layout.py $(LIBRARY)
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set"; exit 1; }
	$(KLAYOUT) -zz -r blocks/vga_stage/layout.py

# Choose the stage's extraction: klayout-pex's netlist where it ends cleanly, else
# signoff's Magic extraction. build/pex/extractor says which and why, and
# build/pex/extracted, which a failed choice leaves out, holds the value of signoff's
# extracted entry.
pex: build/pex/extracted
build/pex/extracted: build/gds/vga_stage.gds blocks/vga_stage/extract.py
	$(PYTHON) blocks/vga_stage/extract.py --gds build/gds/vga_stage.gds --out build/pex

# write the stage's LEF from its GDS; blocks/vga_stage/vga_stage.lef is a copy of it
lef: build/lef/vga_stage.lef
build/lef/vga_stage.lef: build/gds/vga_stage.gds blocks/vga_stage/vga_stage.sym lewtile/lef.py lewtile/kit.py
	$(PYTHON) -m lewtile.lef build/gds/vga_stage.gds --cell vga_stage --symbol blocks/vga_stage/vga_stage.sym \
		--power vdd --ground vss --made-by "make lef" --out $@

# The netlist, the layout, the chosen extraction and the LEF of the stage. Every fault
# of the stage rebuilds all four and deletes the old extractions, so that nothing of
# the unpatched stage is judged.
stage: stage-netlist stage-layout pex lef
	rm -f build/extracted/vga_stage.spice

# Compile the stage's Verilog-A model. OpenVAF tunes the code to this machine's CPU
# unless told otherwise, so it is built for a generic one.
model: build/model/vga_stage.osdi
build/model/vga_stage.osdi: blocks/vga_stage/model/vga_stage.va
	@mkdir -p build/model
	$(OPENVAF) --target_cpu generic $< -o $@

# Fit the model to the chosen extraction at tt again. This rewrites the committed fit
# inputs, fit result and Verilog-A in blocks/vga_stage/model, for a commit after a
# change of the stage. Magic's extraction is made here where klayout-pex failed.
fit: stage | $(VENV)/.stamp
	extracted=$$(cat build/pex/extracted) && \
	if [ -z "$$extracted" ]; then \
		$(SIGNOFF) extract signoff/vga_stage.toml vga_stage && extracted=build/extracted/vga_stage.spice; \
	fi && \
	$(VENV_PYTHON) blocks/vga_stage/model/fit.py "$$extracted" --out build/model/fit --jobs $(JOBS)
	$(MAKE) --no-print-directory model

# judge the stage layout: its rings, its fingers against the schematic, its wiring
# resistance from the GDS, its wiring capacitance from signoff's extraction, and the
# gain and bandwidth rows on the chosen extraction with that resistance added; a miss
# of the last three that stands on the pending list does not fail the target
stage-checks: stage
	$(PYTHON) -m lewtile.checks.guard_ring --substrate vss build/gds/vga_stage.gds
	$(PYTHON) -m lewtile.checks.fingers build/gds/vga_stage.gds build/netlist/vga_stage.spice --cell vga_stage
	$(PYTHON) -m lewtile.checks.wire_resistance build/gds/vga_stage.gds blocks/vga_stage/wire_resistance.toml \
		--pending signoff/pending
	$(SIGNOFF) extract signoff/vga_stage.toml vga_stage
	$(PYTHON) -m lewtile.checks.wiring --budget x1p=40f --budget x1n=40f --budget outp=30f --budget outn=30f \
		--pair x1p:x1n --pair outp:outn --pending signoff/pending build/extracted/vga_stage.spice
	extracted=$$(cat build/pex/extracted) && $(PYTHON) blocks/vga_stage/wire_effect.py \
		$${extracted:-build/extracted/vga_stage.spice} --jobs $(JOBS) --pending signoff/pending

# redraw the committed picture of the stage's floorplan
floorplan: stage-layout
	$(PYTHON) blocks/vga_stage/floorplan.py build/gds/vga_stage.gds doc/vga_stage_floorplan.png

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

# score the output offset of the extracted stage at tt over 200 seeds that signoff does
# not use, on the extraction that the build chose (klayout-pex's netlist, or else
# Magic's from stage-checks, which runs first); it fails only when it cannot run
offset-score: | $(VENV)/.stamp
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set"; exit 1; }
	extracted=$$(cat build/pex/extracted) && \
	$(VENV_PYTHON) blocks/vga_stage/study/offset_score.py $${extracted:-build/extracted/vga_stage.spice} \
		--out build/study --jobs $(JOBS)

# rewrite the committed tables of the study from its last run
figures: build/study/results.json
	$(VENV_PYTHON) blocks/vga_stage/study/report.py --results build/study/results.json --out doc/sizing_figures.rst

# sign off the primitives, then the stage on the chosen extraction
signoff: layouts netlists stage model
	$(SIGNOFF) run signoff/primitives.toml
	extracted=$$(cat build/pex/extracted) && $(SIGNOFF) run signoff/vga_stage.toml -D "extracted=$$extracted"

# Write doc/vga_stage_datasheet.md from a CACE run of the stage's xschem testbenches on
# the chosen extraction and from signoff's last run of the stage. A row that CACE does
# not run is run with plain ngspice, and the datasheet says which and why.
datasheet: | $(VENV)/.stamp
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set"; exit 1; }
	@mkdir -p "$(HOME)/.xschem"
	extracted=$$(cat build/pex/extracted) && $(VENV_PYTHON) blocks/vga_stage/datasheet.py \
		$${extracted:-build/extracted/vga_stage.spice} --cace $(CACE_VENV)/bin/cace --jobs $(JOBS)

# set up the virtual environment
venv: $(VENV)/.stamp
$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --upgrade pip
	$(VENV_PYTHON) -m pip install --quiet -e ".[test,blocks,datasheet]"
	@touch $@

# CACE lives in an environment of its own, so that its own requirements do not
# move the project's packages
cace-venv: $(CACE_VENV)/.stamp
$(CACE_VENV)/.stamp:
	$(PYTHON) -m venv $(CACE_VENV)
	$(CACE_VENV)/bin/python -m pip install --quiet cace==2.13.0
	@touch $@

pytest: venv layouts netlists stage model
	$(MAKE) --no-print-directory checks PYTHON=$(VENV_PYTHON)
	$(MAKE) --no-print-directory stage-checks PYTHON=$(VENV_PYTHON)
	$(MAKE) --no-print-directory offset-score PYTHON=$(VENV_PYTHON)
	$(MAKE) --no-print-directory balance PYTHON=$(VENV_PYTHON)
	$(MAKE) --no-print-directory study PYTHON=$(VENV_PYTHON)
	$(VENV_PYTHON) -m pytest

# Both sign-off runs and the datasheet go ahead even when one fails, and the
# target fails when any does.
test: pytest
	@echo "make: pending items of signoff/pending"
	@cat signoff/pending
	@echo "make: extraction of the stage"
	@cat build/pex/extractor
	@status=0; \
	$(SIGNOFF) run signoff/primitives.toml || status=1; \
	extracted=$$(cat build/pex/extracted) && \
		$(SIGNOFF) run signoff/vga_stage.toml -D "extracted=$$extracted" || status=1; \
	$(MAKE) --no-print-directory datasheet || status=1; \
	exit $$status

clean:
	rm -rf build
