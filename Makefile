# -----------------------------------------------------------------------------
# Makefile  Orcet build, tests and sign-off
# -----------------------------------------------------------------------------
SHELL      := /bin/bash
PYTHON     ?= python3
BUILD      := build
NETDIR     := $(BUILD)/netlist
XSCHEM_HOME := $(abspath $(BUILD)/xschem-home)

CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(CELLS:%=$(NETDIR)/%.spice)
SYMBOLS    := $(wildcard xschem/*.sym)
STDCELL    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: all netlists logic generate test signoff sweep-deadzone clean
all: netlists logic

# ---------------------------------------------------------------- netlists
netlists: $(NETLISTS)

$(NETDIR)/%.spice: xschem/%.sch $(SYMBOLS) xschem/xschemrc xschem/leaf.awk
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	    --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $*.raw.spice $(abspath $<) </dev/null
	awk -v top=$* -f xschem/leaf.awk $(@D)/$*.raw.spice > $@
	@! grep -q 'IS MISSING' $@ || { echo "$@: missing symbol"; rm -f $@; exit 1; }

# ---------------------------------------------------------------- generated sources
# The leaf schematics and the stage1 and ringamp decks are written by tools/.
# The decks list stress node pairs from the netlists, so those come first.
generate:
	$(PYTHON) tools/ringamp_cells.py
	$(PYTHON) tools/comparator_cells.py
	$(MAKE) netlists
	$(PYTHON) tools/benches.py

# ---------------------------------------------------------------- logic
# The sequencer runs as kit cells in every whole-converter simulation.
logic: $(NETDIR)/sequencer.spice

$(NETDIR)/sequencer.spice: rtl/sequencer.sv rtl/sequencer_cells.sv flow/sequencer.tcl flow/sequencer_spice.py
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -c flow/sequencer.tcl
	$(PYTHON) flow/sequencer_spice.py $(BUILD)/sequencer/sequencer.json \
	    $(STDCELL)/spice/sg13g2_stdcell.spice > $@.tmp
	mv $@.tmp $@

# ---------------------------------------------------------------- tests
test:
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- dead-zone sweep
# Runs on the schematic netlists outside sign-off, four ngspice runs at a time,
# and writes doc/deadzone_sweep.txt and doc/deadzone_sweep.png.
sweep-deadzone: netlists
	$(PYTHON) benches/deadzone.py --jobs 4

# ---------------------------------------------------------------- sign-off
signoff: all
	signoff run signoff/orcet.toml

clean:
	rm -rf $(BUILD)
