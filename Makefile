CONFIG := signoff/lobandmixer.toml
CORNER ?= tt
VDD ?=
TEMP ?=
VIEW ?= extracted
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# Set PDK for every tool: the kit's xschemrc sources $(PDK_ROOT)/$(PDK), and a machine may export another kit.
export PDK := ihp-sg13g2
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(filter-out lbm_mixer,$(basename $(notdir $(wildcard layout/lbm_*.tcl))))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
EXTRACTED := $(DRAWN:%=build/extracted/%.spice)
MERGED := $(DRAWN:%=build/extracted/%_merged.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OSDI := build/model/lbm_mixer.osdi
MODEL_CORNER ?= slow_cold

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/lbm_mixer.spice

# CORNER takes the process (tt, ss, ff) or a corner's name; VDD and TEMP move it off its own, within what the
# kit's models cover: thin-oxide VGS up to 1.65 V and -40 to 125 C ("SG13G2 Process Specification", section 2).
$(if $(VDD),$(if $(shell awk 'BEGIN { exit !($(VDD) + 0 > 0 && $(VDD) + 0 <= 1.65) }' 2>/dev/null && echo ok),,$(error VDD=$(VDD) is outside 0 to 1.65 V, where the kit's thin-oxide models hold)))
$(if $(TEMP),$(if $(shell awk 'BEGIN { exit !($(TEMP) + 0 >= -40 && $(TEMP) + 0 <= 125) }' 2>/dev/null && echo ok),,$(error TEMP=$(TEMP) is outside -40 to 125 C, where the kit's models hold)))
corner_name = $(or $(filter tt slow_cold fast_hot,$(CORNER)),$(if $(filter ss,$(CORNER)),slow_cold),$(if $(filter ff,$(CORNER)),fast_hot),$(error CORNER=$(CORNER) is none of tt ss ff slow_cold fast_hot))
conditions = --corner $(corner_name) $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))
view = $(if $(filter schematic,$(VIEW)),--schematic,$(if $(filter extracted,$(VIEW)),,$(error VIEW=$(VIEW) is neither schematic nor extracted)))
inputs = setup netlist $(OSDI) $(if $(filter extracted,$(VIEW)),pex,build/extracted/lbm_wires.spice)
sim = signoff sim $(CONFIG)

.PHONY: setup netlist symbols picture crossings tran twotone cmfb noise mc budget power block test check layout lvs pex model datasheet clean

setup: build/.python

build/.python: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@mkdir -p build && touch $@

netlist: $(NETLISTS)

# The block symbols that lbm_core.sch places are xschem's own, made from each schematic's pins; xschem saves
# the schematic again in its own order as it does so.
symbols:
	@mkdir -p $(HOME)/.xschem
	cd cells && for cell in lbm_gm lbm_mirror lbm_quad; do \
	  xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' --command 'xschem make_symbol; xschem exit closewindow' $$cell.sch; done

# xschem exits 1 with no netlist where HOME has no .xschem.
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym) $(wildcard cells/*.sch)
	@mkdir -p $(dir $@) $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(dir $@) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@ holds no .subckt $*"; rm -f $@; exit 1; }

# The macro's LVS source: the drawn cells' netlists under the hand-written top, without its wire loads.
build/netlist/lbm_mixer.spice: spice/lbm_mixer.spice $(DRAWN:%=build/netlist/%.spice)
	{ cat $(DRAWN:%=build/netlist/%.spice); grep -v '^xwires\|^\.include' $<; } > $@

tran: $(inputs)
	$(sim) conversion $(conditions) $(view)

twotone: $(inputs)
	$(sim) twotone compression $(conditions) $(view) --samples 0

cmfb: $(inputs)
	$(sim) cmfb $(conditions) $(view)

noise: $(inputs)
	$(sim) noise $(conditions) $(view)

mc: $(inputs)
	$(sim) twotone --corner tt --samples 16 $(view)

# The budget bench meters the core's blocks, so it runs on their schematics outside the configuration.
budget_folder = build/budget/$(corner_name)$(if $(VDD),-vdd$(VDD))$(if $(TEMP),-temp$(TEMP))
budget_cells = lbm_gm lbm_mirror lbm_quad lbm_gmbias lbm_load lbm_lobuf lbm_bias

budget: setup netlist
	@rm -rf $(budget_folder) && mkdir -p $(budget_folder)
	$(PYTHON) tools/header.py $(corner_name) $(if $(VDD),vdd=$(VDD)) $(if $(TEMP),temp=$(TEMP)) > $(budget_folder)/header.spice
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(budget_folder)/
	{ head -1 benches/budget.sp; echo .include header.spice; \
	  for cell in $(budget_cells); do echo .include $(CURDIR)/build/netlist/$$cell.spice; done; \
	  tail -n +2 benches/budget.sp | sed -e 's#^\.include \.\./#.include $(CURDIR)/#' -e 's#^\.include \([a-z]*\.spice\)$$#.include $(CURDIR)/benches/\1#'; \
	} > $(budget_folder)/run.sp
	cd $(budget_folder) && ngspice -b run.sp > run.log 2>&1
	cd $(budget_folder) && PYTHONPATH=$(CURDIR) SIGNOFF_DIR=$$PWD SIGNOFF_TEMP=$$(sed -n 's/^\.temp //p' header.spice) \
	  $(PYTHON) -m lobandmixer.post budget > budget.txt; status=$$?; cat budget.txt; exit $$status

# Supply power of each block with the LO running, extracted blocks, outside the configuration like budget.
power_folder = build/power/$(corner_name)
power_netlists = $(foreach cell,lbm_core lbm_gmbias lbm_load lbm_lobuf lbm_bias,$(if $(filter $(cell),$(DRAWN)),build/extracted/$(cell)_merged.spice,build/netlist/$(cell).spice))

power: setup netlist pex
	@rm -rf $(power_folder) && mkdir -p $(power_folder)
	$(PYTHON) tools/header.py $(corner_name) > $(power_folder)/header.spice
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(power_folder)/
	{ head -1 benches/power.sp; echo .include header.spice; \
	  for netlist in $(power_netlists); do echo .include $(CURDIR)/$$netlist; done; \
	  tail -n +2 benches/power.sp | sed -e 's#^\.include \.\./#.include $(CURDIR)/#'; \
	} > $(power_folder)/run.sp
	cd $(power_folder) && ngspice -b run.sp > run.log 2>&1
	@! grep -E '^(Error|error)' $(power_folder)/run.log
	@grep -E '^[a-z]+_mw += ' $(power_folder)/run.log | awk '{print $$1, $$2, $$3}' | tee $(power_folder)/power.txt
	@test $$(wc -l < $(power_folder)/power.txt) -eq 6 || { echo "$(power_folder)/run.log lacks a block's power"; exit 1; }

# Block benches from the design of each cell, on the netlisted schematics: make block BENCH=lbm_gm CORNER=ss
# PASSIVES=bcs or wcs puts the resistors and capacitors at the other end from the transistors.
block_folder = build/blocks/$(BENCH)/$(corner_name)$(if $(VDD),-vdd$(VDD))$(if $(TEMP),-temp$(TEMP))$(if $(PASSIVES),-$(PASSIVES))

block: setup netlist
	@test -f benches/blocks/$(BENCH).sp || { echo "no benches/blocks/$(BENCH).sp"; exit 1; }
	@rm -rf $(block_folder) && mkdir -p $(block_folder)
	$(PYTHON) tools/header.py $(corner_name) $(if $(VDD),vdd=$(VDD)) $(if $(TEMP),temp=$(TEMP)) $(if $(PASSIVES),res=$(PASSIVES) cap=$(PASSIVES)) > $(block_folder)/header.spice
	cp build/netlist/*.spice $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(block_folder)/
	cd $(block_folder) && ngspice -b $(CURDIR)/benches/blocks/$(BENCH).sp > run.log 2>&1; \
	  status=$$?; grep -E '^[a-z_0-9]+ += ' run.log; exit $$status

test: setup
	$(PYTHON) -m pytest -q tests

# The drawn cells' and the macro's signoff runs go one after another on one core, beside the whole mixer's,
# which takes every core; each writes build/signoff/NAME of its own. Every verdict is read and every log printed
# whole.
check: test netlist pex $(OSDI)
	@mkdir -p build/check
	@( status=0; for config in $(filter-out $(CONFIG),$(CONFIGS)); do \
	    signoff run -j 1 $$config > build/check/$$(basename $$config .toml).log 2>&1 || status=1; done; exit $$status ) & cells=$$!; \
	status=0; signoff run -j $$(nproc) $(CONFIG) || status=1; wait $$cells || status=1; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do echo; echo "== signoff run $$config"; cat build/check/$$(basename $$config .toml).log; done; \
	exit $$status

# DRAWN CELLS
layout: $(LAYOUTS) build/layout/lbm_mixer.gds

build/layout/%.gds: layout/%.tcl layout/drawing.tcl tools/extblock.py
	@mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	$(PYTHON) tools/extblock.py $@

# The macro keeps its cells' GDS as they are: no EXTBlock pass of its own.
build/layout/lbm_mixer.gds: layout/lbm_mixer.tcl layout/drawing.tcl $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null

picture: doc/lbm_core.png doc/lbm_mixer.png

doc/%.png: build/layout/%.gds tools/layout_png.py
	klayout -zz -rd cell=$* -r tools/layout_png.py

lvs: $(EXTRACTED) build/extracted/lbm_mixer.spice

# An empty merged makes signoff write Magic's own netlist instead of copying the merged one.
build/extracted/%.spice: build/layout/%.gds build/netlist/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $* -D merged= --to $(dir $@)

pex: $(MERGED) build/extracted/lbm_mixer_merged.spice build/extracted/lbm_wires.spice

build/extracted/%_merged.spice: build/extracted/%.spice lobandmixer/extraction.py lobandmixer/netlist.py | build/.python
	$(PYTHON) -m lobandmixer.extraction $< $@ $*

build/extracted/lbm_wires.spice: build/extracted/lbm_mixer.spice spice/lbm_mixer.spice $(EXTRACTED) lobandmixer/wires.py | build/.python
	$(PYTHON) -m lobandmixer.wires $< spice/lbm_mixer.spice $(EXTRACTED) $@

# The whole drawn mixer where the corners' pairings cross, outside CI (doc/crossings.rst)
crossings: setup netlist pex $(OSDI)
	signoff sim benches/crossings.toml gates gm_loop --corner fast_hot_low,slow_cold_high,slow_cold_bcs,fast_hot_wcs -j 4 --out build/crossings

# MODEL
$(OSDI): model/lbm_mixer.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# The fit and the transistors' spot runs at MODEL_CORNER, then the model's long sweeps against them.
model_folder = build/model/$(MODEL_CORNER)

model: setup netlist pex $(OSDI)
	rm -rf $(model_folder)
	signoff sim $(CONFIG) model --corner $(MODEL_CORNER) --out $(model_folder)/fit
	signoff sim $(CONFIG) twotone compression --corner $(MODEL_CORNER) --samples 0 --out $(model_folder)/transistors
	$(PYTHON) -m lobandmixer.sweeps $(model_folder) $(MODEL_CORNER)

# From a clean clone this runs the sign-off, the model's sweeps and the power run first.
REPORTS := $(CONFIGS:signoff/%.toml=build/signoff/%/report.json)

BUDGETS := $(foreach corner,tt slow_cold fast_hot,build/budget/$(corner)/budget.txt)

datasheet: $(REPORTS) build/model/$(MODEL_CORNER)/sweeps.json $(BUDGETS)
	$(MAKE) power CORNER=tt
	$(PYTHON) -m lobandmixer.datasheet

build/budget/%/budget.txt:
	$(MAKE) budget CORNER=$*

$(REPORTS):
	$(MAKE) check

build/model/$(MODEL_CORNER)/sweeps.json:
	$(MAKE) model

clean:
	rm -rf build
