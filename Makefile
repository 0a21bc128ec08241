# qcirc_2g4 build and sign-off

BLOCK      := qcirc_2g4
VENV       := build/venv
PYTHON     := $(VENV)/bin/python
STAMP      := $(VENV)/installed
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT ?= /opt/pdk
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

SOURCES    := $(wildcard circulator/*.py)
SIZES      := design/$(BLOCK).toml
NETLIST    := cells/$(BLOCK).spice cells/$(BLOCK)_bias.spice benches/servo_load.inc
GDS        := build/gds/$(BLOCK).gds
BIAS_GDS   := build/gds/$(BLOCK)_bias.gds
WELL       := build/well
SIGNED     := build/signoff/$(BLOCK)
TABLES     := build/tables
HEADROOM   := $(TABLES)/headroom.md
LIMITS     := signoff/$(BLOCK).limits.toml

# time a step, for the CI budget: wall and CPU seconds of the step and all it starts
timed = /usr/bin/time -f "time: $(1): %e s wall, %U s user, %S s sys"

.PHONY: all tables size benchmark scaling netlist layout ringcheck well settling schematic signoff signoff-run test \
	pytest clean

all: tables signoff

# set up the Python environment
$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# run the gm/ID sweeps at every corner, then compare the stack current with the architecture
tables: $(HEADROOM)
$(HEADROOM): circulator/tables.py circulator/headroom.py circulator/raw.py circulator/kit.py $(LIMITS) | $(STAMP)
	$(call timed,tables) $(PYTHON) -m circulator tables --out $(TABLES) --limits $(LIMITS)
	$(PYTHON) -m circulator headroom --tables $(TABLES) --out $@

# size the block for least area from eight starts, one a core; about 2 minutes on 8 cores, and CI does not run it
size: $(HEADROOM) | $(STAMP)
	$(PYTHON) -m circulator size --spec specs/$(BLOCK).toml --out $(SIZES)

# the engine against a brute-force grid and an ngspice loop, timed; a benchmark, which CI does not run
benchmark: $(HEADROOM) | $(STAMP)
	$(PYTHON) -m circulator benchmark --spec specs/$(BLOCK).toml --sizes $(SIZES) --out build/benchmark \
		--sizes-out build/benchmark/loop.toml

# how the engine's cost grows with its corners and variables; CI does not run it either
scaling: $(HEADROOM) | $(STAMP)
	$(PYTHON) -m circulator scaling --spec specs/$(BLOCK).toml --sizes $(SIZES) --out build/benchmark/scaling.md

# write the schematics of the block and its bias cell
netlist: $(NETLIST)
$(NETLIST) &: $(SIZES) circulator/netlist.py circulator/bias.py circulator/sizes.py circulator/kit.py | $(STAMP)
	$(PYTHON) -m circulator netlist --sizes $(SIZES)

# draw the layout with the kit's PCells
layout: $(GDS)
$(GDS) $(BIAS_GDS) &: $(NETLIST) $(SOURCES)
	$(PYTHON_EXE) -m circulator layout --sizes $(SIZES) --out $(GDS)

# find the guard rings, which DRC and LVS do not see
ringcheck: $(GDS)
	$(PYTHON_EXE) -m circulator.ringcheck $(GDS) $(BLOCK)

# add P_CG's well capacitance, which the extraction lacks, to the sign-off's own sparam runs and run them again
well: $(GDS) | $(STAMP)
	$(PYTHON_EXE) -m circulator well-area $(GDS) --cell $(BLOCK) --skip $(BLOCK)_bias --out $(WELL)/geometry.toml
	$(call timed,well) $(PYTHON) -m circulator well --geometry $(WELL)/geometry.toml --runs $(SIGNED)/spec/sparam \
		--out $(WELL)/added

# measure the trim path's step response on the schematic and on the sign-off's extracted view; CI does not run it
settling: $(NETLIST) | $(STAMP)
	$(PYTHON) -m circulator.settling --run build/settling --extracted $(SIGNED)/spec/sparam/tt/cells.spice

# run the benches on the schematic at every locked corner
schematic: $(NETLIST)
	signoff sim signoff/$(BLOCK).toml power --schematic --samples 0
	signoff sim signoff/$(BLOCK).toml sparam --schematic --samples 0

# run every check of the sign-off, then the well check on its runs
signoff: ringcheck
	$(MAKE) --no-print-directory signoff-run
	$(MAKE) --no-print-directory well

signoff-run: $(GDS)
	$(call timed,signoff) signoff run signoff/$(BLOCK).toml

# run the sign-off and the tests side by side, then the well check on the sign-off's runs
test: tables ringcheck | $(STAMP)
	$(MAKE) --no-print-directory -j2 signoff-run pytest
	$(MAKE) --no-print-directory well

pytest: | $(STAMP)
	$(call timed,pytest) $(PYTHON) -m pytest -v -s tests

clean:
	rm -rf build

include rtl/Makefile.inc
