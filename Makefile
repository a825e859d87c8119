PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed

.PHONY: all build netlist test test-core paper signoff clean

all: build

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e ".[test]"
	touch $@

build: $(STAMP)
	$(PY) -m contra_mode build

netlist: $(STAMP)
	$(PY) -m contra_mode build --no-layout

test: $(STAMP)
	$(PY) -m pytest -q

test-core: $(STAMP)
	$(PY) -m pytest -q tests/test_cmrr.py tests/test_derivation.py

paper: $(STAMP)
	$(PY) -m contra_mode paper --derivation

signoff: build
	signoff run signoff/bbamp.toml

clean:
	rm -rf build
