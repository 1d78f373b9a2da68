# -----------------------------------------------------------------------------
# Makefile  Orcet build, tests and sign-off
# -----------------------------------------------------------------------------
SHELL      := /bin/bash
PYTHON     ?= python3
PYTHON_EXE ?= python3
BUILD      := build
NETDIR     := $(BUILD)/netlist
XSCHEM_HOME := $(abspath $(BUILD)/xschem-home)

CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(CELLS:%=$(NETDIR)/%.spice)
SYMBOLS    := $(wildcard xschem/*.sym)
STDCELL    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

CROSSED    := ss_hot,ff_hot_low,ff_cold,sf,fs,ss_cold_bcs,ff_hot_wcs

.PHONY: all netlists logic layout test signoff crossed crossed-table drawn-steps cpu sweep-deadzone ringamp-gain layout-png clean
all: netlists logic layout

# ---------------------------------------------------------------- netlists
netlists: $(NETLISTS)

$(NETDIR)/%.spice: xschem/%.sch $(SYMBOLS) xschem/xschemrc xschem/leaf.awk
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	    --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $*.raw.spice $(abspath $<) </dev/null
	awk -v top=$* -f xschem/leaf.awk $(@D)/$*.raw.spice > $@
	@! grep -q 'IS MISSING' $@ || { echo "$@: missing symbol"; rm -f $@; exit 1; }

# ---------------------------------------------------------------- logic
# The sequencer runs as kit cells in every whole-converter simulation.
logic: $(NETDIR)/sequencer.spice

$(NETDIR)/sequencer.spice: rtl/sequencer.sv rtl/sequencer_cells.sv flow/sequencer.tcl flow/sequencer_spice.py
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -c flow/sequencer.tcl
	$(PYTHON) flow/sequencer_spice.py $(BUILD)/sequencer/sequencer.json \
	    $(STDCELL)/spice/sg13g2_stdcell.spice > $@.tmp
	mv $@.tmp $@

# ---------------------------------------------------------------- layout
# Each script reads the .mag files that the scripts before it wrote.
LAYOUTS    := bootswitch raboost ringamp mdac stage_core
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	@mkdir -p $(BUILD)/layout
	@for cell in $(LAYOUTS); do \
	    test -f layout/$$cell.tcl || continue; \
	    echo "magic layout/$$cell.tcl"; \
	    rm -f $(BUILD)/layout/$$cell.mag; \
	    (cd $(BUILD)/layout && TMPDIR=/tmp magic -dnull -noconsole -rcfile $(MAGICRC) \
	        ../../layout/$$cell.tcl </dev/null > $$cell.log 2>&1) \
	        || { tail -n 20 $(BUILD)/layout/$$cell.log; exit 1; }; \
	done

# ---------------------------------------------------------------- tests
test:
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- dead-zone sweep
# Runs on the schematic netlists outside sign-off, four ngspice runs at a time,
# and writes doc/deadzone_sweep.txt and doc/deadzone_sweep.png.
sweep-deadzone: netlists
	$(PYTHON) benches/deadzone.py --jobs 4

# INV1 gain and output current of the lone schematic ringamp at every corner.
ringamp-gain: all
	signoff sim benches/outside.toml ringamp_gain --corner tt,ss_cold,ff_hot,$(CROSSED) \
	    --samples 0 -j 2 --out $(BUILD)/ringamp-gain > $(BUILD)/ringamp-gain.log 2>&1; \
	    test $$(grep -c '^ringamp_gain .*iout_p_ua=' $(BUILD)/ringamp-gain.log) -eq 10 \
	        || { tail -n 5 $(BUILD)/ringamp-gain.log; exit 1; }
	@{ echo "Written by make ringamp-gain from the figures in build/ringamp-gain.log"; \
	  echo "(schematic ringamp on its own, nominal, no mismatch)."; echo; echo '```'; \
	  printf '%-12s %7s %7s %10s %10s\n' corner a1 trip_v iout_n_ua iout_p_ua; \
	  grep '^ringamp_gain .*iout_p_ua=' $(BUILD)/ringamp-gain.log | tr -d ':,' | awk '{ \
	      for (i = 3; i <= NF; i++) { split($$i, kv, "="); v[kv[1]] = kv[2] } \
	      printf "%-12s %7.1f %7.3f %10.1f %10.1f\n", $$2, v["a1"], v["trip_v"], v["iout_n_ua"], v["iout_p_ua"] }'; \
	  echo '```'; } > doc/ringamp_gain.md

# Picture of the drawn stage core for the documents, from the GDS that
# Magic writes of it.
layout-png: layout
	printf 'load stage_core -silent\ngds write stage_core.gds\nquit -noprompt\n' > $(BUILD)/layout/gds.tcl
	cd $(BUILD)/layout && TMPDIR=/tmp magic -dnull -noconsole -rcfile $(MAGICRC) gds.tcl \
	    </dev/null > gds.log 2>&1
	$(PYTHON_EXE) layout/png.py $(BUILD)/layout/stage_core.gds doc/stage_core_layout.png

# ---------------------------------------------------------------- sign-off
# Every configuration runs whole and side by side, at one priority, so that
# no run waits behind another configuration's runs until its own time-out.
# The target fails unless each verdict is SIGNOFF PASS or SIGNOFF OPEN.
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@for config in $(CONFIGS); do \
	    signoff run $$config > $(BUILD)/signoff-$$(basename $$config .toml).log 2>&1 & \
	done; wait
	@status=0; \
	for config in $(CONFIGS); do \
	    log=$(BUILD)/signoff-$$(basename $$config .toml).log; \
	    echo "==== signoff run $$config"; cat $$log; \
	    case "$$(tail -n 1 $$log)" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	        *) status=1 ;; \
	    esac; \
	done; exit $$status

# ---------------------------------------------------------------- crossed corners
# Each block's shortest bench once at every crossed corner, outside sign-off.
# A missed row is a result here, so only a run that leaves no table stops it.
# The tables are copied into doc/ with a line that says where they came from.
crossed: all
	@for run in bias:0 comparator:2 sequencer:0 stage1:0 ringamp:2; do \
	    bench=$${run%:*}; \
	    signoff sim benches/outside.toml $$bench --corner $(CROSSED) --samples $${run#*:} -j 4 \
	        --out $(BUILD)/crossed/$$bench > $(BUILD)/crossed-$$bench.log 2>&1; \
	    test -s $(BUILD)/crossed/$$bench/spec/table.md \
	        || { tail -n 5 $(BUILD)/crossed-$$bench.log; exit 1; }; \
	done
	$(MAKE) crossed-table

# The worst case of each row and every value by corner, as signoff sim wrote them.
crossed-table:
	@{ echo "Written by make crossed from build/crossed/BENCH/spec/table.md and values.csv"; \
	  echo "(schematic; two mismatch samples for the comparator offset and the ringamp rows, none for the rest)."; \
	  for bench in bias comparator sequencer stage1 ringamp; do \
	      echo; echo "## $$bench"; echo; cat $(BUILD)/crossed/$$bench/spec/table.md; \
	      echo; echo '```'; cut -d, -f1-4 $(BUILD)/crossed/$$bench/spec/values.csv; echo '```'; \
	  done; } > doc/crossed_corners.md

# ---------------------------------------------------------------- drawn core in the converter
# The wake and step bench with the extracted stage core in all six stages,
# outside sign-off because each run takes tens of CPU-minutes.
drawn-steps: all
	signoff sim benches/drawn.toml adc_steps --corner tt,ss_cold,ff_hot -j 3 \
	    --out $(BUILD)/drawn-steps > $(BUILD)/drawn-steps.log 2>&1; \
	    for row in wake_sample step_codes; do \
	        grep -Eq "^row $$row, (met|missed)" $(BUILD)/drawn-steps.log \
	            || { tail -n 5 $(BUILD)/drawn-steps.log; exit 1; }; \
	    done
	grep -E '^(adc_steps|row) ' $(BUILD)/drawn-steps.log

# ---------------------------------------------------------------- CPU per clock cycle
cpu: all
	signoff sim benches/outside.toml adc_cycles --corner tt --out $(BUILD)/cpu

clean:
	rm -rf $(BUILD)
