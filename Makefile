# placeable-cml-slices build

PYTHON_VERSION ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/cml.toml
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

SOURCES := $(wildcard cml_slices/*.py)

.PHONY: all cells extract characterise views block benches check test balance signoff datasheets lock clean update-views

all: cells extract characterise views block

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

# Routed block: OpenROAD places and routes it, KLayout merges the slices' GDS
# into its DEF, and the pair report reads the DEF and the extracted SPEF.
block: build/block/final.gds build/block/pair_lengths.txt

build/block/final.odb build/block/final.def build/block/final.spef &: block/flow.tcl block/floorplan.tcl block/cml_prbs7.v build/site/cml_site.lef $(foreach cell,$(CELLS),build/lef/$(cell).lef)
	@echo "== placing and routing cml_prbs7"
	@mkdir -p build/block
	BLOCK_OUT=build/block CELL_LEFS="$(foreach cell,$(CELLS),build/lef/$(cell).lef)" FLOW_HOME=$(FLOW_HOME) \
		/usr/bin/time -f "== OpenROAD took %e s, %U s of user and %S s of system CPU time" -o build/block/flow.time \
		openroad -exit -no_init block/flow.tcl > build/block/flow.log 2>&1 || { tail -30 build/block/flow.log; exit 1; }
	cat build/block/flow.time
	grep -E "Number of violations|Total wire length =|== " build/block/flow.log | tail -8
	@if [ -s build/block/route_drc.rpt ]; then echo "detailed routing left violations: build/block/route_drc.rpt"; rm -f build/block/final.odb; exit 1; fi

build/block/final.gds: build/block/final.def block/merge.py $(foreach cell,$(CELLS),build/gds/$(cell).gds) | $(VENV)/installed
	@echo "== merging the slices into the block's GDS"
	$(PYTHON) block/merge.py --def build/block/final.def --top cml_prbs7 \
		--lef $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef build/site/cml_site.lef $(foreach cell,$(CELLS),build/lef/$(cell).lef) \
		--gds $(foreach cell,$(CELLS),build/gds/$(cell).gds) --out $@

build/block/pair_lengths.txt: build/block/final.def build/block/final.spef | $(VENV)/installed
	@echo "== reporting the routed pairs"
	$(PYTHON) -m cml_slices.pairs build/block/final.def --spef build/block/final.spef --out $@

# Generated bench decks
benches: $(VENV)/installed
	$(PYTHON) benches/vce.py
	$(PYTHON) benches/swing.py
	$(PYTHON) benches/delay.py
	$(PYTHON) benches/bias_loads.py
	$(PYTHON) benches/startup.py
	$(PYTHON) benches/prbs.py

# Tests and sign-off
check: all test balance levels remeasure signoff

test: $(VENV)/installed extract
	@echo "== running the project's tests"
	$(PYTHON) -m pytest -v

# Pair balance of every cell
balance: $(VENV)/installed extract
	@echo "== checking the pair balance"
	$(PYTHON) -m cml_slices.balance $(CONFIG)

# Port levels of the block netlist
.PHONY: levels
levels: $(VENV)/installed
	@echo "== checking the port levels of the block"
	$(PYTHON) -m cml_slices.levels block/cml_prbs7.v

# Every datasheet table measured again by the separate tool
.PHONY: remeasure
remeasure: $(VENV)/installed extract
	@echo "== measuring every datasheet table again"
	$(PYTHON) -m remeasure $$($(PYTHON) -m cml_slices.sheet --list)

signoff: cells
	@echo "== running sign-off"
	$(SIGNOFF) run $(CONFIG)

# Datasheet port tables, the cells' own tables, and figure tables from the last sign-off run
datasheets: $(VENV)/installed extract
	$(PYTHON) -m cml_slices.datasheet --ports
	$(PYTHON) -m cml_slices.sheet
	$(PYTHON) -m cml_slices.datasheet build/signoff/cml

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build

# Copy rebuilt LEF, Liberty, Verilog and the block's pair report over the committed files
update-views: $(foreach cell,$(CELLS),$(cell).view) build/site/cml_site.lef $(LIBS) build/block/pair_lengths.txt
	cp build/site/cml_site.lef lib/cml_site.lef
	cp build/block/pair_lengths.txt block/pair_lengths.txt
	$(foreach corner,$(CORNERS),cp build/lib/$(corner)/cml_slices_$(corner).lib lib/;)
