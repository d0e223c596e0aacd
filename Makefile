# Size, netlist, layout, guard-ring check, tests and sign-off of one block

VENV := .venv
PYTHON ?= $(VENV)/bin/python
BLOCK ?= dac10
SPEC := specs/$(BLOCK).toml
SIZING := build/$(BLOCK)/sizing.json
ARRAY := $(BLOCK)_unit_array
SIGNOFF_DIR ?= build/signoff/$(BLOCK)
RUN ?= in $(SIGNOFF_DIR) on commit $(shell git describe --always --dirty 2>/dev/null || echo unknown)
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk

# The packages are installed only into the project's own .venv, and only when PYTHON is its interpreter
PACKAGES := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/installed)

.PHONY: all size netlist layout check-layout check-extracted process signoff compare rates sizing-rates chain \
	datasheet test

all: netlist check-layout

# Python packages, again whenever requirements.txt is newer
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --no-cache-dir --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

size: $(PACKAGES)
	$(PYTHON) -m dacsizer size $(SPEC)

netlist: size $(PACKAGES)
	$(PYTHON) -m dacsizer netlist $(SIZING)

layout: size $(PACKAGES)
	$(PYTHON) -m layout.generate $(SIZING) build/gds

check-layout: layout $(PACKAGES)
	$(PYTHON) -m checks.guard_ring build/gds/$(ARRAY).gds $(ARRAY)

# Every unit source must stay its own device after extraction
check-extracted: all
	signoff extract signoff/$(BLOCK).toml $(ARRAY)
	$(PYTHON) -m dacsizer count-units build/extracted/$(ARRAY).spice $(SIZING)

process: $(PACKAGES)
	$(PYTHON) process/characterise.py signoff/dac10.limits.toml process/sky130_g5v0d10v5.json

signoff: all
	signoff run signoff/$(BLOCK).toml

compare: $(PACKAGES)
	$(PYTHON) -m dacsizer compare build/signoff/$(BLOCK)/report.json $(SIZING)
	$(PYTHON) -m dacsizer chain specs/tx_chain.toml
	$(PYTHON) -m blocks.$(BLOCK).datasheet build/datasheet --signoff build/signoff/$(BLOCK) --run "in this CI run"

rates: check-extracted sizing-rates
	$(PYTHON) budget/run_rates.py

sizing-rates: $(PACKAGES)
	$(PYTHON) budget/sizing_rates.py

chain: $(PACKAGES)
	$(PYTHON) -m dacsizer chain specs/tx_chain.toml

# The committed datasheet, from the last sign-off run; RUN names that run
datasheet: $(PACKAGES)
	$(PYTHON) -m blocks.$(BLOCK).datasheet doc --signoff $(SIGNOFF_DIR) --run "$(RUN)"

test: $(PACKAGES)
	$(PYTHON) -m pytest -q -rxX
	$(MAKE) check-extracted
	@echo "Open items in signoff/pending:"
	@grep -v '^#' signoff/pending | grep . || echo "none"
	signoff run signoff/$(BLOCK).toml
	$(PYTHON) -m dacsizer compare build/signoff/$(BLOCK)/report.json $(SIZING)
	$(PYTHON) -m dacsizer chain specs/tx_chain.toml
	$(PYTHON) -m blocks.$(BLOCK).datasheet build/datasheet --signoff build/signoff/$(BLOCK) --run "in this CI run"
