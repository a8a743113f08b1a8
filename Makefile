# skbias: build the library and its views, run the tests and the sign-off

PYTHON ?= .venv/bin/python
HDL21_PYTHON ?= .venv-hdl21/bin/python
CELLS := skb_inv_1 skb_nand2_1 skb_biastap skb_endcap skb_fill_1
BUILD := build

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
SPICE := $(CELLS:%=$(BUILD)/spice/%.spice)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/skbias_site.lef
VERILOG := $(CELLS:%=$(BUILD)/verilog/%.v)
ARRAY := $(BUILD)/array/skb_array.gds $(BUILD)/array/skb_array.spice
SKBIAS := $(wildcard skbias/*.py skbias/stick/*.py) template/skbias.toml

.PHONY: all views venv test pytest signoff commit-views clean

all: views $(BUILD)/doc/skb_inv_1.png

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
$(BUILD)/lef/skbias_site.lef: $(SKBIAS) .venv/.done
	$(PYTHON) -m skbias.lef --site --out $(BUILD)/lef

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds $(BUILD)/spice/%.spice skbias/lef.py
	$(PYTHON) -m skbias.lef $* --gds $(BUILD)/gds --spice $(BUILD)/spice --out $(BUILD)/lef

# functional models
$(BUILD)/verilog/%.v: $(BUILD)/spice/%.spice skbias/verilog.py .venv/.done
	$(PYTHON) -m skbias.verilog $* --spice $(BUILD)/spice --out $(BUILD)/verilog

$(BUILD)/doc/skb_inv_1.png: $(BUILD)/gds/skb_inv_1.gds doc/picture.py
	mkdir -p $(BUILD)/doc
	$(PYTHON) doc/picture.py $< $@

# copy rebuilt views over the committed ones after a deliberate change
commit-views: views
	cp $(SPICE) spice/
	cp $(LEF) lef/
	cp $(VERILOG) verilog/
	cp $(BUILD)/doc/skb_inv_1.png doc/

# tests and sign-off
test: pytest signoff

pytest: views
	$(PYTHON) -m pytest tests -q

signoff: views
	signoff run signoff/skbias.toml

clean:
	rm -rf $(BUILD)
