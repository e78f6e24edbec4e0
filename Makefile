PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
DOGMID := $(VENV)/bin/dogmid
# One module a cell in src/dogmid/cells, as `dogmid cells` lists them.
CELLS := $(filter-out __init__,$(basename $(notdir $(wildcard src/dogmid/cells/*.py))))

# Blocks sized by `dogmid size` from specs/BLOCK.toml and the device tables.
BLOCKS := ddcc

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(BLOCKS:%=build/netlist/%.spice)
# The locked corners at their own temperatures, and ss at -40 C for the worst headroom.
TABLES := $(foreach device,nfet_01v8 pfet_01v8,$(foreach corner,tt ss ff ss_m40C,build/lut/$(device)_$(corner).npz))

.PHONY: all setup build netlists layouts states views lut signoff check test pending clean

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

build/netlist/ddcc.spice: specs/ddcc.toml specs/ddcc_gm.toml src/dogmid/size.py src/dogmid/cells/ddcc_gm.py $(SOURCES) $(TABLES)
	$(DOGMID) size ddcc --spec specs/ddcc.toml

# The nodesets and node list that every bench of the block starts from.
STATES := build/bench/ddcc_state.inc build/bench/ddcc_nodes.ctl

$(STATES) &: build/netlist/ddcc.spice build/netlist/ddcc_gm.spice src/dogmid/state.py $(SOURCES)
	$(DOGMID) state ddcc

netlists: $(NETLISTS)
layouts: $(GDS)
states: $(STATES)
build: netlists layouts states

# Committed views are copied from the build, never written by it, so that signoff's rebuilt check can fail.
views: netlists states
	for cell in $(CELLS) $(BLOCKS); do cp build/netlist/$$cell.spice cells/$$cell.spice; done
	cp $(STATES) benches/

# DEVICE TABLES
$(TABLES) &: $(VENV)/.done src/dogmid/lut.py src/dogmid/spice.py signoff/ddcc.limits.toml
	$(DOGMID) lut nfet_01v8 pfet_01v8 --corners tt,ss,ff
	$(DOGMID) lut nfet_01v8 pfet_01v8 --corners ss --temp -40

lut: $(TABLES)

# SIGNOFF
signoff: build
	signoff run signoff/ddcc.toml
	signoff run signoff/ddcc_crossings.toml

test: setup $(TABLES) $(GDS)
	$(PY) -m pytest -q

check: test build
	signoff run signoff/ddcc.toml
	signoff run signoff/ddcc_crossings.toml
	signoff run signoff/tsense.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
