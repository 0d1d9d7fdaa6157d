SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
# the Python that has the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
JOBS ?= 8

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists layout test check clean crossings access-reference plots

# MAIN JOB
all: netlists layout
	signoff sim signoff/sram32x8.toml checkerboard --corner tt_1p20V_27C -j 1

# NETLISTS
netlists: $(NETLISTS) benches/array_state.inc benches/reference_state.inc \
  benches/reference_stable_state.inc benches/slice_state.inc

benches/array_state.inc: scripts/array_state.py
	$(PYTHON) $< xsram $@

benches/reference_state.inc: scripts/array_state.py
	$(PYTHON) $< xreference $@

benches/reference_stable_state.inc: scripts/array_state.py
	$(PYTHON) $< xreference_stable $@

benches/slice_state.inc: scripts/array_state.py
	$(PYTHON) $< xslice $@ --columns 2

# xschem can exit 0 without writing a netlist, so the output is checked for its subcircuit.
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/$(@D) -N $(@F) $< > $@.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "no netlist for $*"; cat $@.log; rm -f $@; exit 1; }

# LAYOUT
# Magic can exit 0 after a Tcl error, so the cell must have been written anew.
layout: build/layout/column.mag

build/layout/column.mag: layout/column.tcl
	@mkdir -p $(@D)
	rm -f $(@D)/*.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/column.log 2>&1 < /dev/null
	@test -s $@ || { echo "no layout for column"; cat $(@D)/column.log; exit 1; }

# TESTS
test: netlists layout
	$(LAYOUT_PYTHON) scripts/kit_rules.py build/layout/column.gds column
	$(PYTHON) tests/run_tests.py

check: netlists layout test
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done

clean:
	rm -rf build

# CROSSINGS
# Outside CI: each block's shortest bench at the supply and temperature crossings.
crossings: netlists
	scripts/crossings.sh

# Outside CI: the access bench with tight integration beside the CI settings.
access-reference: netlists
	scripts/access_reference.sh

# PLOTS
# doc/column_slice.png is drawn from the slice's GDS by scripts/plot_slice.py.
plots: layout
	$(LAYOUT_PYTHON) scripts/plot_slice.py build/layout/column.gds doc/column_slice.png
