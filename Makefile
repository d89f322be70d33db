PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup test signoff sizing plots cases crossings clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test: setup
	$(PY) -m pytest -q tests

signoff: setup
	signoff run signoff/sugel.toml

sizing: setup
	$(PY) sizing/gmid.py

plots: setup
	$(PY) -m pip install -q --disable-pip-version-check matplotlib
	signoff sim signoff/sugel.toml loop --corner typical --at ndiv=32
	signoff sim signoff/sugel.toml vco --corner typical
	$(PY) doc/plots.py build/signoff/sugel.sim.loop/spec/loop/typical_ndiv_32.0 \
		build/signoff/sugel.sim.vco/spec/vco/typical

cases: setup
	$(PY) -m sugel.cases typical slow fast

CROSSINGS := slow_cold fast_hot_low slow_passives_fast fast_passives_slow
CROSSING_BENCHES := pfd charge bias divider vco

crossings: setup
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim benches/crossings.toml $$bench --corner $$corner \
			> build/crossings/$$bench.$$corner.txt 2>&1 || echo "$$bench at $$corner failed"; \
	done; done

clean:
	rm -rf build
