# OTA2: device groups, placement and paired routes, top cell, built in its own folder

OTA2 := $(LAYOUT)/ota2

layout: $(LAYOUT)/ota2.gds

$(OTA2)/ota2_groups.txt: layout/ota2_groups.tcl layout/groupkit.tcl layout/draw.tcl layout/bend.txt
	mkdir -p $(OTA2)
	rm -f $@ $(OTA2)/ota2_rails.txt
	$(MAGIC) layout/ota2_groups.tcl < /dev/null > $(OTA2)/groups.log 2>&1
	test -f $@ && test -f $(OTA2)/ota2_rails.txt || { grep -i -A3 error $(OTA2)/groups.log; exit 1; }

$(OTA2)/ota2_place.tcl: $(OTA2)/ota2_groups.txt kauvet/placer.py kauvet/layoutfile.py $(VENV)/installed
	rm -f $@
	$(PYTHON) -m kauvet.placer $< $@

$(LAYOUT)/ota2.gds: layout/ota2.tcl layout/assemble.tcl layout/draw.tcl $(OTA2)/ota2_place.tcl $(OTA2)/ota2_groups.txt
	rm -f $@
	$(MAGIC) layout/ota2.tcl < /dev/null > $(OTA2)/ota2.log 2>&1
	test -f $@ || { grep -i -A3 error $(OTA2)/ota2.log; exit 1; }
