# Skerro: `make` builds the library, `make test` runs the whole check.
# Tools come from the machine image ($PDK_ROOT, $PYTHON_EXE, xschem, iverilog,
# verilator); Python packages go into a project-local venv from PyPI.
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SKERRO := $(VENV)/bin/skerro
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all setup library test clean

all: library

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e .
	touch $@

setup: $(VENV)/.installed

# Every cell: GDS under build/gds, and the committed CDL, LEF and Verilog views regenerated.
library: setup
	$(SKERRO) build all

test: setup
	$(PY) -m pytest -q -p tests.stage_timer tests

clean:
	rm -rf build
