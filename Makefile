# dac10 flow: size, netlist, layout, guard-ring check, tests and sign-off

PYTHON ?= python3
SPEC ?= specs/dac10.toml
NAME := dac10
SIZING := build/$(NAME)/sizing.json
export PYTHONPATH := $(CURDIR)

.PHONY: all size netlist layout check-layout check-extracted process signoff rates sizing-rates test

all: netlist check-layout

size:
	$(PYTHON) -m dacsizer size $(SPEC)

netlist: size
	$(PYTHON) -m dacsizer netlist --sizing $(SIZING)

layout: size
	$(PYTHON) -m layout.generate $(SIZING) build/gds

check-layout: layout
	$(PYTHON) -m layout.guard_ring build/gds/dac10_unit_array.gds

# Every unit source must stay its own device after extraction
check-extracted: all
	signoff extract signoff/$(NAME).toml dac10_unit_array
	$(PYTHON) -m dacsizer count-units build/extracted/dac10_unit_array.spice --sizing $(SIZING)

process:
	$(PYTHON) process/characterise.py signoff/dac10.limits.toml process/sky130_g5v0d10v5.json

signoff: all
	signoff run signoff/$(NAME).toml

rates: check-extracted sizing-rates
	$(PYTHON) benches/rates.py

sizing-rates:
	$(PYTHON) benches/sizing_rates.py

test:
	$(PYTHON) -m pytest -q -rxX
	$(MAKE) check-extracted
	@echo "Open items in signoff/pending:"
	@grep -v '^#' signoff/pending | grep . || echo "none"
	signoff run signoff/$(NAME).toml
