PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup test signoff sizing plots cases crossings layout extracted area flow clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test: setup
	$(PY) -m pytest -q tests

# both configurations run, and either one failing fails the target
signoff: setup extracted
	status=0; \
	signoff run signoff/pumps.toml || status=1; \
	signoff run signoff/sugel.toml || status=1; \
	exit $$status

sizing: setup
	$(PY) sizing/gmid.py

# the checkout that the last make signoff ran on, unless COMMIT= names another
COMMIT ?= $(shell git describe --always --dirty --exclude="*")

plots: setup
	$(PY) -m pip install -q --disable-pip-version-check matplotlib
	$(PY) doc/plots.py build/signoff/sugel/spec $(COMMIT)

cases: setup
	$(PY) -m sugel.cases typical slow fast

CROSSINGS := slow_cold fast_hot_low slow_passives_fast fast_passives_slow
CROSSING_BENCHES := pfd charge bias divider vco
CROSSING_RUNS := $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),build/crossings/$(b).$(c).txt))

# one run a target, so that make -j runs them side by side
crossings: setup $(CROSSING_RUNS)

build/crossings/%.txt:
	mkdir -p build/crossings
	signoff sim benches/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
		--out build/crossings/$* > $@.part 2>&1 && mv $@.part $@

PYTHON_EXE ?= /opt/eda/bin/python3

layout:
	$(PYTHON_EXE) layout/pumps.py build/gds/pumps.gds

# Magic's netlist with each transistor's fingers merged, which the loop benches simulate
extracted: layout
	signoff extract signoff/pumps.toml pumps
	$(PYTHON) layout/fingers.py build/extracted/pumps.spice build/extracted/pumps_merged.spice

# device-area estimate of the schematic blocks against the drawn pumps' layout
area: layout
	$(PYTHON_EXE) doc/area.py --layout build/gds/pumps.gds doc/area.rst

# the logic through the stock flow and its timing, as the flow bench runs them, in build/flow
flow:
	$(PYTHON) flow/run.py

clean:
	rm -rf build
