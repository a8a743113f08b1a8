# skbias: build the library and its views, run the tests and the sign-off

PYTHON ?= .venv/bin/python
HDL21_PYTHON ?= .venv-hdl21/bin/python
CELLS := skb_inv_1 skb_nand2_1 skb_biastap skb_endcap skb_fill_1 skb_decpff_1
# cells with a functional model: skbias/verilog.py writes combinational ones only
MODELLED := skb_inv_1 skb_nand2_1 skb_biastap skb_endcap skb_fill_1
BUILD := build

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
SPICE := $(CELLS:%=$(BUILD)/spice/%.spice)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/skbias_site.lef
VERILOG := $(MODELLED:%=$(BUILD)/verilog/%.v)
ARRAY := $(BUILD)/array/skb_array.gds $(BUILD)/array/skb_array.spice
SKBIAS := skbias/kit.py skbias/template.py $(wildcard skbias/stick/*.py) template/skbias.toml

KIT_GDS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
DECKS := $(wildcard decks/*.lydrc decks/*.drc) skbias/check.py

.PHONY: all views venv test pytest signoff commit-views clean decks decks-array decks-block decks-kit tap-positions block

DECK_PICTURES := $(BUILD)/doc/decks_tie.png $(BUILD)/doc/decks_ring.png $(BUILD)/doc/decks_leak.png

all: views decks $(BUILD)/doc/skb_inv_1.png $(BUILD)/doc/block_shiftreg8.png $(DECK_PICTURES)

views: $(GDS) $(SPICE) $(LEF) $(VERILOG) $(ARRAY)

# venvs
venv: .venv/.done .venv-hdl21/.done

.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

.venv-hdl21/.done: requirements-hdl21.txt
	python3 -m venv .venv-hdl21
	.venv-hdl21/bin/pip install --quiet --disable-pip-version-check -r requirements-hdl21.txt
	touch $@

# layouts
.SECONDEXPANSION:
$(BUILD)/gds/%.gds: cells/$$*/$$*.stick $(SKBIAS) .venv/.done
	$(PYTHON) -m skbias.stick $< --out $(BUILD)/gds

# the project's abutment array and its netlist
$(ARRAY) &: $(GDS) $(SPICE) skbias/array.py
	$(PYTHON) -m skbias.array --gds $(BUILD)/gds --spice $(BUILD)/spice --out $(BUILD)/array

# netlists
$(BUILD)/spice/%.spice: cells/%/schematic.py skbias/netlist.py .venv-hdl21/.done
	$(HDL21_PYTHON) -m skbias.netlist $* --out $(BUILD)/spice

# abstracts
$(BUILD)/lef/skbias_site.lef: $(SKBIAS) skbias/lef.py .venv/.done
	$(PYTHON) -m skbias.lef --site --out $(BUILD)/lef

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds $(BUILD)/spice/%.spice skbias/lef.py
	$(PYTHON) -m skbias.lef $* --gds $(BUILD)/gds --spice $(BUILD)/spice --out $(BUILD)/lef

# functional models
$(BUILD)/verilog/%.v: $(BUILD)/spice/%.spice skbias/verilog.py .venv/.done
	$(PYTHON) -m skbias.verilog $* --spice $(BUILD)/spice --out $(BUILD)/verilog

# the routed block: OpenROAD places and routes it, and KLayout streams it with the cells' own layouts
BLOCK := $(BUILD)/block/shiftreg8.gds $(BUILD)/block/shiftreg8.cdl $(BUILD)/block/shiftreg8.odb
TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

block: $(BLOCK)

$(BLOCK) &: block/shiftreg8.v block/flow.tcl block/stream.py $(GDS) $(SPICE) $(LEF) template/skbias.toml
	mkdir -p $(BUILD)/block
	openroad -no_init -exit block/flow.tcl > $(BUILD)/block/flow.log 2>&1 || { tail -20 $(BUILD)/block/flow.log; exit 1; }
	$(PYTHON) block/stream.py $(BUILD)/block/shiftreg8.def --lef $(TECH_LEF) $(LEF) --gds $(BUILD)/gds \
		--out $(BUILD)/block/shiftreg8.gds

# isolation decks: the abutment array must be clean; on the kit's library a finding is allowed, a rule
# that cannot run is not
decks: decks-array decks-block decks-kit

decks-array: $(ARRAY) $(DECKS) decks/libraries/skbias.toml skbias/ties.py
	$(PYTHON) -m skbias.check $(BUILD)/array/skb_array.gds --library decks/libraries/skbias.toml \
		--out $(BUILD)/check/skb_array
	$(PYTHON) -m skbias.ties $(BUILD)/array/skb_array.gds --out $(BUILD)/array/skb_array.ties.txt

decks-block: $(BLOCK) $(DECKS) decks/libraries/skbias.toml skbias/ties.py
	$(PYTHON) -m skbias.check $(BUILD)/block/shiftreg8.gds --library decks/libraries/skbias.toml \
		--out $(BUILD)/check/shiftreg8
	$(PYTHON) -m skbias.ties $(BUILD)/block/shiftreg8.gds --out $(BUILD)/block/shiftreg8.ties.txt

decks-kit: $(DECKS) decks/libraries/sg13g2_stdcell.toml .venv/.done
	$(PYTHON) -m skbias.check $(KIT_GDS) --library decks/libraries/sg13g2_stdcell.toml \
		--out $(BUILD)/check/sg13g2_stdcell || [ $$? -eq 1 ]
	$(PYTHON) doc/decks_kit.py $(KIT_GDS) $(BUILD)/check/sg13g2_stdcell/summary.json doc/decks_kit.md

# one finding of each deck, drawn over its case
$(DECK_PICTURES) &: $(DECKS) doc/decks_picture.py doc/picture.py $(wildcard tests/cases/*.py) $(SKBIAS) .venv/.done
	mkdir -p $(BUILD)/doc
	$(PYTHON) doc/decks_picture.py $(BUILD)/doc

# where OpenROAD's tapcell puts the ties at the template's distance
tap-positions: views
	openroad -no_init -exit doc/tap_positions.tcl | grep '^row'

$(BUILD)/doc/block_shiftreg8.png: $(BUILD)/block/shiftreg8.gds doc/block_picture.py doc/picture.py
	mkdir -p $(BUILD)/doc
	$(PYTHON) doc/block_picture.py $< $@

$(BUILD)/doc/skb_inv_1.png: $(BUILD)/gds/skb_inv_1.gds doc/picture.py
	mkdir -p $(BUILD)/doc
	$(PYTHON) doc/picture.py $< $@

# copy rebuilt views over the committed ones after a deliberate change
commit-views: views $(BUILD)/doc/skb_inv_1.png $(BUILD)/doc/block_shiftreg8.png $(DECK_PICTURES)
	cp $(SPICE) spice/
	cp $(LEF) lef/
	cp $(VERILOG) verilog/
	cp $(BUILD)/doc/skb_inv_1.png $(BUILD)/doc/block_shiftreg8.png $(DECK_PICTURES) doc/

# tests and sign-off
test: pytest decks signoff

pytest: views
	$(PYTHON) -m pytest tests -q

signoff: views $(BLOCK)
	signoff run signoff/skbias.toml

clean:
	rm -rf $(BUILD)
