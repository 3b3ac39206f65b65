# integrator1: capacitor array and switch row, device cells in their own folder

layout: $(LAYOUT)/integrator1.gds

$(LAYOUT)/integrator1.gds: layout/integrator1.tcl layout/groupkit.tcl layout/draw.tcl
	mkdir -p $(LAYOUT)/integrator1
	rm -f $@
	$(MAGIC) layout/integrator1.tcl < /dev/null > $(LAYOUT)/integrator1/integrator1.log 2>&1
	test -f $@ || { grep -i -A3 error $(LAYOUT)/integrator1/integrator1.log; exit 1; }
