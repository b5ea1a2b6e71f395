# placeable-cml-slices build

PYTHON_VERSION ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/cml.toml
export PDK_ROOT ?= /opt/pdk

SOURCES := $(wildcard cml_slices/*.py)

.PHONY: all cells extract characterise views benches check test balance signoff datasheets lock clean update-views

all: cells extract characterise views

# Python environment
$(VENV)/installed: pyproject.toml
	@echo "== installing the Python environment in $(VENV)"
	$(PYTHON_VERSION) -m venv $(VENV)
	$(PYTHON) -m pip install --upgrade pip
	$(PYTHON) -m pip install -e '.[test]'
	touch $@

# Cell rules, one set for each name in [library].cells
build/cells.mk: $(CONFIG) cml_slices/library.py
	@mkdir -p build
	$(PYTHON_VERSION) -m cml_slices.library make > $@.partial
	mv $@.partial $@

include build/cells.mk

# Slices: GDS and LEF of every cell, and the site
cells: $(foreach cell,$(CELLS),build/gds/$(cell).gds build/lef/$(cell).lef) build/site/cml_site.lef

build/site/cml_site.lef: $(SOURCES) | $(VENV)/installed
	$(PYTHON) -m cml_slices.site $@

# Extracted netlists, redone only for a changed GDS
extract: $(foreach cell,$(CELLS),build/extracted/$(cell).spice)

# Liberty of each corner, from the extracted cells; each ngspice run has its own folder
LIBS := $(foreach corner,$(CORNERS),build/lib/$(corner)/cml_slices_$(corner).lib)
characterise: $(LIBS)

$(LIBS) &: $(foreach cell,$(CELLS),build/extracted/$(cell).spice) $(SOURCES) $(CONFIG) | $(VENV)/installed
	@echo "== characterising at $(CORNERS)"
	$(PYTHON) -m cml_slices.characterise --corners $(CORNERS) --out build/lib

# Verilog models, their delays from the typ Liberty
views: $(foreach cell,$(MODELS),build/verilog/$(cell).v)

$(foreach cell,$(MODELS),build/verilog/$(cell).v) &: build/lib/typ/cml_slices_typ.lib
	$(PYTHON) -m cml_slices.verilog --lib build/lib/typ/cml_slices_typ.lib --out build/verilog

# Generated bench decks
benches: $(VENV)/installed
	$(PYTHON) benches/vce.py
	$(PYTHON) benches/swing.py
	$(PYTHON) benches/delay.py
	$(PYTHON) benches/bias_loads.py

# Tests and sign-off
check: all test balance signoff

test: $(VENV)/installed extract
	@echo "== running the project's tests"
	$(PYTHON) -m pytest -v

# Pair balance of every cell
balance: $(VENV)/installed extract
	@echo "== checking the pair balance"
	$(PYTHON) -m cml_slices.balance $(CONFIG)

signoff: cells
	@echo "== running sign-off"
	$(SIGNOFF) run $(CONFIG)

# Datasheet figure tables from the last sign-off run
datasheets: $(VENV)/installed
	$(PYTHON) -m cml_slices.datasheet build/signoff/cml

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build

# Copy rebuilt LEF over the committed views
update-views: $(foreach cell,$(CELLS),$(cell).view) build/site/cml_site.lef $(LIBS)
	cp build/site/cml_site.lef lib/cml_site.lef
	$(foreach corner,$(CORNERS),cp build/lib/$(corner)/cml_slices_$(corner).lib lib/;)
