# Size, netlist, layout, guard-ring check, tests and sign-off of one block

PYTHON ?= python3
BLOCK ?= dac10
SPEC := specs/$(BLOCK).toml
SIZING := build/$(BLOCK)/sizing.json
ARRAY := $(BLOCK)_unit_array
export PYTHONPATH := $(CURDIR)

.PHONY: all size netlist layout check-layout check-extracted process signoff compare rates sizing-rates test

all: netlist check-layout

size:
	$(PYTHON) -m dacsizer size $(SPEC)

netlist: size
	$(PYTHON) -m dacsizer netlist $(SIZING)

layout: size
	$(PYTHON) -m layout.generate $(SIZING) build/gds

check-layout: layout
	$(PYTHON) -m checks.guard_ring build/gds/$(ARRAY).gds $(ARRAY)

# Every unit source must stay its own device after extraction
check-extracted: all
	signoff extract signoff/$(BLOCK).toml $(ARRAY)
	$(PYTHON) -m dacsizer count-units build/extracted/$(ARRAY).spice $(SIZING)

process:
	$(PYTHON) process/characterise.py signoff/dac10.limits.toml process/sky130_g5v0d10v5.json

signoff: all
	signoff run signoff/$(BLOCK).toml

compare:
	$(PYTHON) -m dacsizer compare build/signoff/$(BLOCK)/report.json $(SIZING)

rates: check-extracted sizing-rates
	$(PYTHON) budget/run_rates.py

sizing-rates:
	$(PYTHON) budget/sizing_rates.py

test:
	$(PYTHON) -m pytest -q -rxX
	$(MAKE) check-extracted
	@echo "Open items in signoff/pending:"
	@grep -v '^#' signoff/pending | grep . || echo "none"
	signoff run signoff/$(BLOCK).toml
	$(PYTHON) -m dacsizer compare build/signoff/$(BLOCK)/report.json $(SIZING)
