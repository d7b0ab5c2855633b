PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON := build/venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists rtl model venv schematics test signoff long kit-rules layout layout-png extracted symmetry gain-step crossings noise-parts iip3 resistance clean

all: netlists rtl model venv layout extracted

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

model: build/model/lna.osdi
build/model/lna.osdi: model/lna.va
	@mkdir -p build/model
	openvaf $< -o $@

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
	signoff sim records/long.toml selftest --corner tt,ss_hot,ff_cold --samples 64 --out build/long

# the sequencer through ORFS to detailed routing, timed at the slow and fast corners
.PHONY: flow
flow:
	SIGNOFF_DIR= python3 flow/run.py

# our own check of the kit's rules LU.b and the wide-line spaces on every drawn block
kit-rules: layout
	@status=0; for cell in lna_core $(SELFTEST); do \
	  $(PYTHON) layout/kit_rules.py build/layout/$$cell.gds $$cell || status=1; done; exit $$status

# lna_core from the kit's Magic generators; Magic leaves EXTBlock off rppd, so KLayout adds it.
# The resistance listing counts the cuts that Magic wrote under each RF path the script recorded.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SELFTEST := lna_loopback lna_detector lna_comparator lna_ctrl
layout: build/layout/lna_core.gds $(SELFTEST:%=build/layout/%.gds) $(SELFTEST:%=build/lef/%.lef) build/lef/lna_core.lef
build/layout/lna_core.gds: layout/lna_core.tcl layout/draw.tcl layout/extblock.py layout/rf_resistance.py
	@mkdir -p build/layout
	rm -f build/layout/*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/lna_core.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@grep -q "lna_core bbox" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	klayout -zz -rd gds=$@ -r layout/extblock.py
	klayout -zz -rd gds=$@ -rd records=build/layout/lna_core_paths.txt \
	  -rd out=build/layout/lna_core_resistance.txt -r layout/rf_resistance.py || { rm -f $@; exit 1; }

build/layout/lna_core_resistance.txt: build/layout/lna_core.gds
	@test -f $@

# the self-test blocks, each drawn in a folder of its own so that their device cells never meet
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p build/layout/$*
	rm -f build/layout/$*/*.mag $@
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@grep -q "$* bbox" build/layout/$*/magic.log || { tail -20 build/layout/$*/magic.log; exit 1; }
	mv build/layout/$*/$*.gds $@
	klayout -zz -rd gds=$@ -r layout/extblock.py

# LEF abstracts for an integrator, read back from each cell's GDS
build/lef/%.lef: build/layout/%.gds layout/lef.tcl
	@mkdir -p build/lef/$*
	rm -f $@
	cd build/lef/$* && CELL=$* GDS=$(CURDIR)/$< magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/lef.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@grep -q "$* lef written" build/lef/$*/magic.log || { tail -20 build/lef/$*/magic.log; exit 1; }
	mv build/lef/$*/$*.lef $@

# Magic's resistance extraction of the core in the kit's high-end style (about 2 s), reduced to
# every path of the listing
build/layout/lna_core_magic.txt: build/layout/lna_core.gds build/layout/lna_core_resistance.txt layout/lna_core_rc.tcl scripts/magic_resistance.py build/venv/.done
	@mkdir -p build/layout/hrhc
	rm -f $@ build/layout/hrhc/lna_core_hrhc.spice
	cd build/layout/hrhc && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/lna_core_rc.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@grep -q "hrhc extraction written" build/layout/hrhc/magic.log || { tail -20 build/layout/hrhc/magic.log; exit 1; }
	$(PYTHON) scripts/magic_resistance.py build/layout/hrhc/lna_core_hrhc.spice build/layout/lna_core_resistance.txt $@

# signoff's extraction of the core with each transistor's fingers merged into one device, and the
# series resistance of each RF path at the larger of the listing's and Magic's figure; the bare
# copy leaves them out
extracted: build/extracted/lna_core_merged.spice $(SELFTEST:%=build/extracted/%_merged.spice)
build/extracted/lna_core_merged.spice: build/layout/lna_core.gds build/layout/lna_core_resistance.txt build/layout/lna_core_magic.txt $(NETLISTS) scripts/merge_fingers.py build/venv/.done
	rm -f $@ build/extracted/lna_core_bare.spice
	signoff extract signoff/bogfern_lna_core.toml lna_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/lna_core.spice build/extracted/lna_core_bare.spice
	$(PYTHON) scripts/merge_fingers.py build/extracted/lna_core.spice $@ build/layout/lna_core_resistance.txt \
	  build/layout/lna_core_magic.txt

# the self-test blocks' extractions, fingers merged as the core's
build/extracted/%_merged.spice: build/layout/%.gds $(NETLISTS) scripts/merge_fingers.py build/venv/.done
	rm -f $@
	signoff extract signoff/bogfern_lna_selftest.toml $*
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice $@

# p and n capacitance of every RF net within 10%
symmetry: extracted
	$(PYTHON) scripts/resistance.py --check

layout-png: doc/lna_core_layout.png doc/selftest_layout.png
doc/lna_core_layout.png: build/layout/lna_core.gds layout/layout_png.py
	klayout -zz -rd gds=$< -rd png=$@ -rd size=640x1000 -r layout/layout_png.py
doc/selftest_layout.png: $(SELFTEST:%=build/layout/%.gds) layout/layout_png.py
	klayout -zz -rd gds="$(SELFTEST:%=build/layout/%.gds)" -rd png=$@ -rd size=1000x400 -r layout/layout_png.py

# records outside CI, written into doc/
gain-step: all
	$(PYTHON) scripts/gain_step.py

crossings: all
	$(PYTHON) scripts/crossings.py

noise-parts: all
	$(PYTHON) scripts/noise_parts.py

.PHONY: datasheet
datasheet: all
	$(PYTHON) scripts/datasheet.py

iip3: all
	$(PYTHON) scripts/iip3.py

resistance: all
	$(PYTHON) scripts/resistance.py

# the self-test on copies of the netlists, each with one defect, at tt and ss_hot
.PHONY: coverage
coverage: all
	$(PYTHON) scripts/coverage.py

.PHONY: cc-sweep
cc-sweep: all
	$(PYTHON) scripts/cc_sweep.py

clean:
	rm -rf build
