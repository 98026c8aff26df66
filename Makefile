SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(sort $(wildcard cells/*.sch))
NETLISTS := $(SCHEMATICS:.sch=.spice)
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup wire-loads netlists check-netlists unit tt signoff pending test clean

all: netlists

# xschem writes the absolute schematic path on the first line, so it is made relative here
cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/xschem $< >build/xschem/$*.log 2>&1
	@{ echo "* $* -- generated from cells/$*.sch by make netlists, do not edit"; \
	   tail -n +2 build/xschem/$*.spice; } >$@

netlists: $(NETLISTS)

wire-loads:
	$(PYTHON) cells/wire_loads.py $(SCHEMATICS)

check-netlists:
	@mkdir -p $(HOME)/.xschem
	$(PYTHON) cells/wire_loads.py --check $(SCHEMATICS)
	@rm -rf build/committed && mkdir -p build/committed
	@cp $(NETLISTS) build/committed/
	@touch $(SCHEMATICS)
	@$(MAKE) --no-print-directory netlists
	@status=0; for f in $(NETLISTS); do \
	  cmp -s $$f build/committed/$$(basename $$f) || { echo "netlist differs from its schematic: $$f"; diff build/committed/$$(basename $$f) $$f | head -20; status=1; }; \
	done; exit $$status

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

unit: setup
	$(PYTHON) -m pytest -q tests

tt: setup
	signoff sim signoff/sawlume.toml func --corner tt

signoff:
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: check-netlists unit pending signoff

clean:
	rm -rf build
