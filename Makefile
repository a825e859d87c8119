PYTHON ?= python3
SAMPLES ?= 40
NETLIST ?=
EVALS ?= 2000
SEED ?= 1
MODE ?= process
ENGINE ?= pymoo
OBJECTIVE ?= area
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed

SIZING_process := design/bbamp.toml
SIZING_worstcase := design/bbamp_worstcase.toml
CELL_process := cells/bbamp.spice
CELL_worstcase := cells/bbamp_worstcase.spice

.PHONY: all build baseline hand netlist check-layout probe-layout cmrr mc optimise size pareto wiring test test-core test-process paper signoff clean

all: build baseline cmrr

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e ".[test]"
	touch $@

build: $(STAMP)
	$(PY) -m contra_mode build

baseline: $(STAMP)
	$(PY) -m contra_mode build --sizing design/bbamp_worstcase.toml --netlist cells/bbamp_worstcase.spice --gds build/gds/bbamp_worstcase.gds

hand: $(STAMP)
	$(PY) -m contra_mode.layout.bbamp design/bbamp_hand.toml build/gds/bbamp_hand.gds

netlist: $(STAMP)
	$(PY) -m contra_mode build --no-layout

# The project's own layout check on every built layout: the guard rings, and each box.
check-layout: build baseline hand
	$(PY) -m contra_mode.layout.rules build/gds/bbamp.gds build/gds/bbamp_worstcase.gds build/gds/bbamp_hand.gds

# Outside CI: twelve sizings drawn around the committed one, each through DRC, LVS and the ring check.
probe-layout: $(STAMP)
	$(PY) scripts/layout_probe.py build/probe --count 12 --seed 5

cmrr: $(STAMP)
	$(PY) -m contra_mode cmrr --terms 3

mc: $(STAMP)
	$(PY) -m contra_mode mc --samples $(SAMPLES)$(if $(NETLIST), --netlist $(NETLIST))

optimise: $(STAMP)
	$(PY) -m contra_mode optimise --evals $(EVALS) --seed $(SEED) --mode $(MODE) --engine $(ENGINE) --objective $(OBJECTIVE)

# The one target that replaces a committed sizing, and only by one of less area, or of less box with OBJECTIVE=box.
size: $(STAMP)
	$(PY) -m contra_mode optimise --evals $(EVALS) --seed $(SEED) --mode $(MODE) --engine $(ENGINE) --objective $(OBJECTIVE) --out $(SIZING_$(MODE))
	$(PY) -m contra_mode build --no-layout --sizing $(SIZING_$(MODE)) --netlist $(CELL_$(MODE))

pareto: $(STAMP)
	$(PY) -m contra_mode optimise --evals $(EVALS) --seed $(SEED) --pareto

wiring: $(STAMP)
	$(PY) -m contra_mode wiring

test: $(STAMP)
	$(PY) -m pytest -q

test-core: $(STAMP)
	$(PY) -m pytest -q tests/test_cmrr.py tests/test_derivation.py

test-process: $(STAMP)
	$(PY) -m pytest -q tests/test_process.py

paper: $(STAMP)
	$(PY) -m contra_mode paper --derivation

signoff: build
	signoff run signoff/bbamp.toml

clean:
	rm -rf build
