PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON := build/venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists rtl venv schematics test signoff long clean

all: netlists rtl venv

# xschem wants a .xschem folder in HOME, and memory undo when many runs start at once
netlists: $(NETLISTS)
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

rtl: build/rtl/lna_sequencer.vvp
build/rtl/lna_sequencer.vvp: rtl/lna_sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s lna_sequencer -o $@ $<

venv: build/venv/.done
build/venv/.done: requirements.txt
	/usr/bin/python3 -m venv build/venv
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the detector and comparator are typed out from their tables
schematics:
	$(PYTHON) cells/typeout/self_test_cells.py

# 64 mismatch samples of the self-test at each of its three corners (192 runs)
long: all
	signoff sim signoff/bogfern_lna.toml selftest --samples 64 --out build/long

clean:
	rm -rf build
