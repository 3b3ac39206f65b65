# comparator: StrongARM, SR latch and evaluation logic in one mirrored group

layout: $(LAYOUT)/comparator.gds

$(LAYOUT)/comparator.gds: layout/comparator.tcl layout/groupkit.tcl layout/draw.tcl
	mkdir -p $(LAYOUT)
	rm -rf $@ $(LAYOUT)/comparator
	$(MAGIC) layout/comparator.tcl < /dev/null > $(LAYOUT)/comparator.log 2>&1
	test -f $@ || { grep -i -A3 error $(LAYOUT)/comparator.log; exit 1; }
