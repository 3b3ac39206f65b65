# OTA1 core: device groups, placement and paired routes, top cell

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout

.PHONY: layout bend
layout: $(LAYOUT)/ota1.gds

# Magic goes on after a Tcl error and exits 0, so each step removes its outputs first
# and checks that they were written.
$(LAYOUT)/ota1_groups.txt: layout/groups.tcl layout/groupkit.tcl layout/draw.tcl layout/bend.txt
	mkdir -p $(LAYOUT)
	rm -f $@ $(LAYOUT)/ota1_rails.txt
	$(MAGIC) layout/groups.tcl < /dev/null > $(LAYOUT)/groups.log 2>&1
	test -f $@ || { grep -i -A3 error $(LAYOUT)/groups.log; exit 1; }

$(LAYOUT)/ota1_place.tcl: $(LAYOUT)/ota1_groups.txt kauvet/placer.py kauvet/layoutfile.py $(VENV)/installed
	$(PYTHON) -m kauvet.placer $< $@

$(LAYOUT)/ota1.gds: layout/ota1.tcl layout/assemble.tcl layout/draw.tcl $(LAYOUT)/ota1_place.tcl $(LAYOUT)/ota1_groups.txt
	rm -f $@
	$(MAGIC) layout/ota1.tcl < /dev/null > $(LAYOUT)/ota1.log 2>&1
	test -f $@ || { grep -i -A3 error $(LAYOUT)/ota1.log; exit 1; }

# equivalent length of a met2 bend, kept in the repository
bend:
	mkdir -p $(LAYOUT)
	rm -f layout/bend.txt
	$(MAGIC) layout/bend.tcl < /dev/null > $(LAYOUT)/bend.log 2>&1
	grep -q '^bend_um' layout/bend.txt || { grep -i -A3 error $(LAYOUT)/bend.log; exit 1; }

# blocks drawn after OTA1, one fragment each
include layout/integrator1.mk layout/ota2.mk layout/comparator.mk

# the merged netlists of OTA1 and OTA2, after the blocks they come from
include layout/reduced.mk
