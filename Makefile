CONFIG := signoff/lobandmixer.toml
CORNER ?= tt
VDD ?=
TEMP ?=
VIEW ?= schematic
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

# CORNER takes the process (tt, ss, ff) or a corner's name; VDD and TEMP move it off its own.
corner_name = $(or $(filter tt slow_cold fast_hot,$(CORNER)),$(if $(filter ss,$(CORNER)),slow_cold),$(if $(filter ff,$(CORNER)),fast_hot),$(error CORNER=$(CORNER) is none of tt ss ff slow_cold fast_hot))
conditions = --corner $(corner_name) $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))
view = $(if $(filter schematic,$(VIEW)),--schematic,$(error VIEW=$(VIEW): the core has no layout yet, so only VIEW=schematic can run))
sim = signoff sim $(CONFIG)

.PHONY: setup netlist tran twotone cmfb noise mc budget block test check layout lvs pex model datasheet clean

setup: build/.python

build/.python: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@mkdir -p build && touch $@

netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem.
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(dir $@) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@ holds no .subckt $*"; rm -f $@; exit 1; }

tran: setup netlist
	$(sim) conversion $(conditions) $(view)

twotone: setup netlist
	$(sim) twotone compression $(conditions) $(view) --samples 0

cmfb: setup netlist
	$(sim) cmfb $(conditions) $(view)

noise: setup netlist
	$(sim) noise $(conditions) $(view)

mc: setup netlist
	$(sim) twotone --corner tt --samples 16 $(view)

budget: setup netlist
	$(sim) budget $(conditions) $(view)

# Block benches from the design of each cell, on the netlisted schematics: make block BENCH=lbm_gm CORNER=ss
# PASSIVES=bcs or wcs puts the resistors and capacitors at the other end from the transistors.
block_folder = build/blocks/$(BENCH)/$(corner_name)$(if $(VDD),-vdd$(VDD))$(if $(TEMP),-temp$(TEMP))$(if $(PASSIVES),-$(PASSIVES))

block: setup netlist
	@test -f benches/blocks/$(BENCH).sp || { echo "no benches/blocks/$(BENCH).sp"; exit 1; }
	@rm -rf $(block_folder) && mkdir -p $(block_folder)
	$(PYTHON) tools/header.py $(corner_name) $(if $(VDD),vdd=$(VDD)) $(if $(TEMP),temp=$(TEMP)) $(if $(PASSIVES),res=$(PASSIVES) cap=$(PASSIVES)) > $(block_folder)/header.spice
	cp build/netlist/*.spice $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(block_folder)/
	cd $(block_folder) && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/blocks/$(BENCH).sp > run.log 2>&1; \
	  status=$$?; grep -E '^[a-z_0-9]+ += ' run.log; exit $$status

test: setup
	$(PYTHON) -m pytest -q tests

check: test netlist
	signoff run $(CONFIG)

layout lvs pex model datasheet:
	@echo "make $@: not built yet; signoff/pending lists it"; exit 1

clean:
	rm -rf build
