PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
DOGMID := $(VENV)/bin/dogmid
# One module a cell in src/dogmid/cells, as `dogmid cells` lists them.
CELLS := $(filter-out __init__,$(basename $(notdir $(wildcard src/dogmid/cells/*.py))))

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all setup build netlists layouts views lut signoff check test pending clean

all: signoff

# SETUP
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

setup: $(VENV)/.done

# BUILD
SOURCES := $(wildcard src/dogmid/*.py src/dogmid/layout/*.py) $(VENV)/.done

build/netlist/%.spice: specs/%.toml src/dogmid/cells/%.py $(SOURCES)
	$(DOGMID) netlist $* -o $@

build/gds/%.gds: specs/%.toml src/dogmid/cells/%.py $(SOURCES)
	$(DOGMID) draw $* -o $@

netlists: $(NETLISTS)
layouts: $(GDS)
build: netlists layouts

# Committed views are copied from the build, never written by it, so that signoff's rebuilt check can fail.
views: netlists
	for cell in $(CELLS); do cp build/netlist/$$cell.spice cells/$$cell.spice; done

# DEVICE TABLES
lut: setup
	$(DOGMID) lut nfet_01v8 pfet_01v8 --corners tt,ss,ff

# SIGNOFF
signoff: build
	signoff run signoff/ddcc.toml

test: setup
	$(PY) -m pytest -q

check: test build
	signoff run signoff/ddcc.toml
	signoff run signoff/tsense.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
