# Kauvet build, main job and tests
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all modulator test pytest signoff clean
all: cosim

include rtl/rules.mk

# main job: the whole modulator at tt, with its figures and a plot
modulator: cosim
	$(SIGNOFF) sim signoff/kauvet.toml modulator --corner tt
	$(PYTHON) benches/plot_modulator.py build/signoff/kauvet.sim.modulator/spec/modulator/tt/modulator.dat doc/modulator_tt.png

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	$(SIGNOFF) run signoff/kauvet.toml

test: pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
