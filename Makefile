# placeable-cml-slices build

PYTHON_VERSION ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/cml.toml
export PDK_ROOT ?= /opt/pdk

CELLS := cml_fill cml_bias cml_term50 cml_buf_1
GENERATORS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).py)
SOURCES := $(wildcard cml_slices/*.py)

.PHONY: all cells extract benches check test balance signoff datasheets lock clean update-views

all: cells extract

# Python environment
$(VENV)/installed: pyproject.toml
	@echo "== installing the Python environment in $(VENV)"
	$(PYTHON_VERSION) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# Slices: GDS and LEF
cells: build/cells.done
build/cells.done: $(VENV)/installed $(GENERATORS) $(SOURCES)
	@echo "== drawing the slices"
	@for generator in $(GENERATORS); do $(PYTHON) $$generator --gds build/gds --lef build/lef || exit 1; done
	$(PYTHON) -m cml_slices.site build/site/cml_site.lef
	touch $@

# Generated bench decks
benches: $(VENV)/installed
	$(PYTHON) benches/vce.py
	$(PYTHON) benches/bias_loads.py

# Extracted netlists
extract: cells
	@echo "== extracting every cell"
	$(SIGNOFF) extract $(CONFIG)

# Tests and sign-off
check: all test balance signoff

test: $(VENV)/installed extract
	@echo "== running the project's tests"
	$(PYTHON) -m pytest -q

# Pair balance of every cell
balance: $(VENV)/installed extract
	@echo "== checking the pair balance"
	$(PYTHON) -m cml_slices.balance $(CONFIG)

signoff: cells
	@echo "== running sign-off"
	$(SIGNOFF) run $(CONFIG)

# Datasheet figure tables from the last sign-off run
datasheets: $(VENV)/installed
	$(PYTHON) -m cml_slices.datasheet build/signoff/cml/spec/values.csv

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build

# Copy rebuilt LEF over the committed views
update-views: cells
	cp build/site/cml_site.lef lib/cml_site.lef
	@for lef in build/lef/*.lef; do \
	  name=$$(basename $$lef .lef); \
	  case $$name in \
	    cml_fill_*) cp $$lef cells/cml_fill/$$name.lef ;; \
	    *) cp $$lef cells/$$name/$$name.lef ;; \
	  esac; \
	  echo "updated $$name"; \
	done
