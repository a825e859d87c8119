PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed

.PHONY: all build netlist test signoff clean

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

signoff: build
	signoff run signoff/bbamp.toml

clean:
	rm -rf build
