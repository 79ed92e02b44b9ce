# SHERD: `make` builds every view and signs off, `make test` runs the tests and the whole sign-off.

PYTHON_BASE ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
CELLS := sherd_bitcell sherd_precharge sherd_write_driver sherd_sense sherd_row_driver sherd_power
LAYOUT_sherd_bitcell := layout/bitcell.py
LAYOUT_sherd_precharge := layout/precharge.py
LAYOUT_sherd_write_driver := layout/write_driver.py
LAYOUT_sherd_sense := layout/sense.py
LAYOUT_sherd_row_driver := layout/row_driver.py
LAYOUT_sherd_power := layout/power.py

NETLISTS := $(CELLS:%=build/netlists/%.spice) build/netlists/sherd_sram8x8.spice
SWEEP_SOURCES := design/sizes.toml design/search.toml signoff/sherd.limits.toml sherd/sweep.py sherd/spice.py sherd/corners.py sherd/sizes.py sherd/periphery.py
FIT_SOURCES := sherd/ekv.py sherd/fit.py
SEQUENCER_RTL := rtl/sherd_sequencer.v
SEQUENCER_TB := tb/sherd_sequencer_tb.v
TB_OUT := build/tb

# Runs a recipe line and prints its wall time, for the CI log.
timed = @start=$$(date +%s); $(2); status=$$?; echo "step $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all venv views netlists layouts rules commit-netlists sweeps fit fit-check size extract size-periphery size-power confirm signoff tb test unit clean

# Sizing first, then the views of the new sizes, their confirmation and the sign-off. The periphery is
# sized on the loads of the drawn bitcell, so it follows the cell's views.
all:
	$(MAKE) --no-print-directory fit-check
	$(MAKE) --no-print-directory size
	$(MAKE) --no-print-directory commit-netlists layouts
	$(MAKE) --no-print-directory size-periphery
	$(MAKE) --no-print-directory commit-netlists layouts
	$(MAKE) --no-print-directory size-power
	$(MAKE) --no-print-directory commit-netlists layouts
	$(MAKE) --no-print-directory rules
	$(MAKE) --no-print-directory confirm
	$(MAKE) --no-print-directory signoff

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

# Our own LU.b and wide-metal spacing measurement, beside the kit's deck in sign-off. Every cell that
# make layouts draws must be there, because check.py fails on a missing GDS.
rules: $(VENV)/stamp
	$(PY) rules/check.py $(CELLS:%=build/gds/%.gds)

commit-netlists: netlists
	cp $(NETLISTS) netlists/

# EKV fit: device sweeps at every corner, the fit, and the gm/ID check of Eq. 2
sweeps: build/sweeps/stamp

build/sweeps/stamp: $(VENV)/stamp $(SWEEP_SOURCES)
	$(PY) -m sherd sweep
	touch $@

fit: build/fit/ekv.json

build/fit/ekv.json: build/sweeps/stamp $(FIT_SOURCES)
	$(PY) -m sherd fit

fit-check: fit
	$(PY) -m sherd fit --check

# Cell sizing into build/size, copied over the committed sizes and report where they change.
# sign-off's rebuilt check compares the two.
size: fit
	$(PY) -m sherd size cell --out build/size
	cmp -s build/size/sizes.toml design/sizes.toml || cp build/size/sizes.toml design/sizes.toml
	cmp -s build/size/sizing.md doc/sizing.md || cp build/size/sizing.md doc/sizing.md

# The extracted bitcell, on which the periphery's loads are measured
extract: views
	signoff extract signoff/sherd.toml sherd_bitcell

size-periphery: extract
	$(PY) -m sherd size periphery --out build/size
	cmp -s build/size/sizes.toml design/sizes.toml || cp build/size/sizes.toml design/sizes.toml
	cmp -s build/size/periphery.md doc/periphery.md || cp build/size/periphery.md doc/periphery.md

# Header, decap, clamp and the header's gate driver, on the load of the schematic array. Its section goes at
# the end of the sizing report.
size-power: netlists
	$(PY) -m sherd size power --out build/size
	cmp -s build/size/sizes.toml design/sizes.toml || cp build/size/sizes.toml design/sizes.toml
	cmp -s build/size/sizing.md doc/sizing.md || cp build/size/sizing.md doc/sizing.md

# Benches on the schematic of the sizes beside the model's figures
confirm: netlists
	$(PY) -m sherd confirm --model build/size/model.json --out build/confirm/confirm.md
	cmp -s build/confirm/confirm.md doc/confirm.md || cp build/confirm/confirm.md doc/confirm.md

signoff: views
	signoff run signoff/sherd.toml

# The sequencer's testbench in Icarus Verilog. It prints TB PASS, or a TB FAIL line for each failing check and
# ends in $fatal. Older vvp releases exit 0 on $fatal, so the log must also end in TB PASS.
tb:
	@mkdir -p $(TB_OUT)
	iverilog -g2012 -Wall -o $(TB_OUT)/sherd_sequencer_tb.vvp $(SEQUENCER_TB) $(SEQUENCER_RTL)
	@vvp -n $(TB_OUT)/sherd_sequencer_tb.vvp > $(TB_OUT)/sherd_sequencer_tb.out; status=$$?; \
	cat $(TB_OUT)/sherd_sequencer_tb.out; [ $$status -eq 0 ] && [ "$$(tail -n 1 $(TB_OUT)/sherd_sequencer_tb.out)" = "TB PASS" ]

unit: $(VENV)/stamp
	$(PY) -m pytest -q tests

# The committed sizes, report and confirmation stay as they are, so that sign-off compares them with fresh ones.
test:
	$(call timed,venv,$(MAKE) --no-print-directory venv)
	$(call timed,views,$(MAKE) --no-print-directory views)
	$(call timed,rules,$(MAKE) --no-print-directory rules)
	$(call timed,sequencer testbench,$(MAKE) --no-print-directory tb)
	$(call timed,unit tests,$(MAKE) --no-print-directory unit)
	$(call timed,sweeps and fit,$(MAKE) --no-print-directory fit)
	$(call timed,fit check,$(MAKE) --no-print-directory fit-check)
	$(call timed,cell sizing,$(PY) -m sherd size cell --out build/size)
	$(call timed,bitcell extraction,signoff extract signoff/sherd.toml sherd_bitcell)
	$(call timed,periphery sizing,$(PY) -m sherd size periphery --sizes build/size/sizes.toml --out build/size)
	$(call timed,power sizing,$(PY) -m sherd size power --sizes build/size/sizes.toml --out build/size)
	$(call timed,confirmation,$(PY) -m sherd confirm --model build/size/model.json --out build/confirm/confirm.md)
	$(call timed,signoff,signoff run signoff/sherd.toml)

clean:
	rm -rf build
