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

.PHONY: all setup library liberty results test targets clean

all: library

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e .
	touch $@

# klayout-pex (parasitic extraction) needs Python 3.12: its own venv from pyenv's 3.12.1.
PEX_VENV := .venv-pex
PEX_PYTHON ?= $(shell pyenv root 2>/dev/null || echo $$HOME/.pyenv)/versions/3.12.1/bin/python
KPEX_VERSION := 0.6.12

$(PEX_VENV)/.installed-$(KPEX_VERSION):
	@test -x $(PEX_PYTHON) || { echo "Python 3.12 for klayout-pex not found at $(PEX_PYTHON) (set PEX_PYTHON)"; exit 1; }
	$(PEX_PYTHON) -m venv $(PEX_VENV)
	$(PEX_VENV)/bin/python -m pip install -q --upgrade pip
	$(PEX_VENV)/bin/python -m pip install -q klayout-pex==$(KPEX_VERSION)
	touch $@

setup: $(VENV)/.installed $(PEX_VENV)/.installed-$(KPEX_VERSION)

# Every cell: GDS under build/gds, and the committed CDL, LEF and Verilog views regenerated.
library: setup
	$(SKERRO) build all
	$(SKERRO) block allcells --verilog-only
	$(SKERRO) block column16 --verilog-only
	$(SKERRO) block column16_kit --verilog-only
	$(SKERRO) datasheet all
	$(SKERRO) export build/release

# Liberty files are regenerated on purpose only (about 10 min on two cores; CI checks them):
liberty: setup
	$(SKERRO) char --corner all all

# Every committed measured result, after a cell or a bench changed (CI checks each is current).
# In this order: the Liberty feeds the compare table's references, all of them feed the datasheets.
results: setup
	$(SKERRO) build all
	$(SKERRO) char --corner all all
	$(SKERRO) noise all
	$(SKERRO) mc all
	$(SKERRO) compare --library
	$(PY) -m skerro.domino_table
	$(SKERRO) datasheet all

# The suite runs on as many pytest-xdist workers as the cores this process may
# use (SKERRO_JOBS overrides), a whole test file per worker (its module fixtures
# run once).  Files are handed out in the order below: the two longest first,
# then two short ones (each worker holds a second file while it runs its
# first), then the rest longest first; tests/ adds every file not named here.
TEST_ORDER := tests/test_char.py tests/test_block.py tests/test_tech.py tests/test_targets.py \
	tests/test_sim.py tests/test_noise.py tests/test_pinaccess.py tests/test_pixel.py tests/test_compare.py \
	tests/test_abut_xor.py tests/test_drc_lvs.py tests/test_datasheet.py tests/test_domino.py
TEST_JOBS = $(shell $(PY) -c 'from skerro.pool import jobs; print(jobs())' 2>/dev/null || echo 1)

test: setup
	$(PY) -m pytest -q -p tests.stage_timer -n $(TEST_JOBS) --dist loadfile --no-loadscope-reorder \
		$(PYTEST_ARGS) $(TEST_ORDER) tests

# The promised figures with what the last runs measured (unmet rows block a release).
targets: setup
	$(SKERRO) targets

clean:
	rm -rf build
