# OTA1 and OTA2 as the whole modulator's benches simulate them: Magic's extraction through each
# block's own configuration, with the parallel unit transistors merged (kauvet/parallel.py).
# The block configurations sign off Magic's extraction itself; kauvet.toml names these copies.

REDUCED := build/reduced

layout: $(REDUCED)/ota1.spice $(REDUCED)/ota2.spice

$(REDUCED)/%.spice: $(LAYOUT)/%.gds signoff/%.toml circuits/%.spice kauvet/parallel.py $(VENV)/installed
	mkdir -p $(REDUCED)
	rm -f $@ build/extracted/$*.spice
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) -m kauvet.parallel build/extracted/$*.spice $@
