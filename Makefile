# SHERD: `make` builds every view and signs off, `make test` runs the tests and the whole sign-off.

PYTHON_BASE ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
CELLS := sherd_bitcell
LAYOUT_sherd_bitcell := layout/bitcell.py

NETLISTS := $(CELLS:%=build/netlists/%.spice)

# Runs a recipe line and prints its wall time, for the CI log.
timed = @start=$$(date +%s); $(2); status=$$?; echo "step $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all venv views netlists layouts commit-netlists signoff test unit clean

all: commit-netlists signoff

venv: $(VENV)/stamp

$(VENV)/stamp: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

# Views only: no sizing and no sign-off, so a fault's patched sizes stay as they are.
views: netlists layouts

netlists: $(VENV)/stamp
	$(PY) -m sherd netlist --out build/netlists

layouts: $(VENV)/stamp
	@mkdir -p build/gds
	$(foreach cell,$(CELLS),$(PY) $(LAYOUT_$(cell)) --out build/gds/$(cell).gds &&) true

commit-netlists: netlists
	cp $(NETLISTS) netlists/

signoff: views
	signoff run signoff/sherd.toml

unit: $(VENV)/stamp
	$(PY) -m pytest -q tests

test:
	$(call timed,venv,$(MAKE) --no-print-directory venv)
	$(call timed,unit tests,$(MAKE) --no-print-directory unit)
	$(call timed,views,$(MAKE) --no-print-directory views)
	$(call timed,signoff,signoff run signoff/sherd.toml)

clean:
	rm -rf build
