# Kauvet build, main job and tests
SIGNOFF ?= signoff
VENV := .venv
PYTHON := $(VENV)/bin/python

# benches call python3, which must be the environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all env modulator test pytest signoff crossings clean
all: env cosim layout

include rtl/rules.mk
include layout/rules.mk

env: $(VENV)/installed
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e ".[test]"
	touch $@

# main job: the whole modulator at tt, with its figures and a plot
modulator: env cosim layout
	@echo "modulator: one whole-circuit transient at tt, about 20 minutes on one core"
	$(SIGNOFF) sim signoff/kauvet.toml modulator --corner tt
	$(PYTHON) benches/plot_modulator.py build/signoff/kauvet.sim.modulator/spec/modulator/tt/modulator.dat build/modulator_tt.png

pytest: env
	$(PYTHON) -m pytest -q tests

CONFIGS := signoff/ota1.toml signoff/kauvet.toml

signoff: env cosim layout
	@echo "signoff: every configuration at every corner with the planted faults, about 50 minutes on 8 cores"
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test: pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# supply, temperature and passives crossings of the corners, outside CI
crossings: env cosim layout
	@echo "crossings: ten runs of the modulator and offset benches, about 50 minutes on 8 cores"
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build
