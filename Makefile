# Kauvet build, main job and tests
SIGNOFF ?= signoff
VENV := .venv
PYTHON := $(VENV)/bin/python

# benches call python3, which must be the environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# ngspice 45's d_cosim decides whether a logic output changed by comparing it with event memory
# that it never initialises, so where that memory happens to hold the new value the change never
# reaches the circuit, and a run's bits depend on its folder's path (the failure note on lost
# logic outputs). glibc fills every fresh and freed heap block with one fixed byte when this is
# set, so every change goes out and the same deck gives the same bits in any folder.
export MALLOC_PERTURB_ := 165

.PHONY: all env modulator flow test pytest signoff crossings linearity spectrum clean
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
	@echo "modulator: three whole-circuit transients at tt (unchopped, chopped, mode change), about 17 minutes on 3 cores"
	$(SIGNOFF) sim signoff/kauvet.toml modulator --corner tt
	$(PYTHON) benches/plot_modulator.py build/signoff/kauvet.sim.modulator/spec/modulator/tt/modulator.dat build/modulator_tt.png

# cal_sar through the stock OpenROAD flow on sky130hd, about 2 minutes on 2 cores
flow:
	bash flow/run.sh

pytest: env
	$(PYTHON) -m pytest -q tests

CONFIGS := kauvet ota1 ota2 integrator1 comparator
.PHONY: $(CONFIGS:%=signoff-%)

# The configurations run two at a time, so the short ones run beside kauvet. Their
# reports interleave by whole lines.
signoff: env cosim layout
	@echo "signoff: every configuration at every corner with the planted faults, about 85 minutes on 8 cores"
	@$(MAKE) --no-print-directory -j2 --output-sync=line $(CONFIGS:%=signoff-%)

$(CONFIGS:%=signoff-%): signoff-%:
	$(SIGNOFF) run signoff/$*.toml

test: pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# supply, temperature and passives crossings of the corners, outside CI
crossings: env cosim layout
	@echo "crossings: fifteen runs of the modulator, offset and sndr benches, about an hour on 8 cores"
	$(PYTHON) benches/crossings.py

# model records at every corner, outside CI
linearity: env cosim layout
	@echo "linearity: block simulations and 65 DC levels of the model at each corner, about 5 minutes"
	$(PYTHON) benches/records.py linearity

spectrum: env cosim layout
	@echo "spectrum: block simulations, 2^20 clocks and an SNDR sweep of the model at each corner, about 10 minutes"
	$(PYTHON) benches/records.py spectrum

clean:
	rm -rf build
