# cal_sar shared libraries for XSPICE d_cosim

COSIM_LIBS := build/cal_sar_cosim.so build/cal_sar_force.so

.PHONY: cosim
cosim: $(COSIM_LIBS)

# vlnggen names its output after the first argument ending in .v and writes ".so"
# for a .sv file, so each wrapper is copied in as NAME.v (Verilator still reads it
# as SystemVerilog). A fresh folder per build keeps stale objects and headers out.
#
# --x-initial-edge lets a rst_n that is low from time zero reset the flops at once.
# Without it the outputs read all zeros until the first clock edge.
#
# Both libraries define the same Verilator classes (prefix Vlng), and d_cosim loads
# them with RTLD_GLOBAL, so the second one loaded would run the first one's model.
# We relink vlnggen's objects with -Bsymbolic to keep each library on its own code.
$(COSIM_LIBS): build/%.so: rtl/%.sv rtl/cal_sar.sv
	rm -rf build/cosim/$*
	mkdir -p build/cosim/$*
	cp rtl/$*.sv build/cosim/$*/$*.v
	cd build/cosim/$* && ngspice vlnggen -- --x-initial-edge $*.v $(CURDIR)/rtl/cal_sar.sv \
	  > vlnggen.log 2>&1
	test -f build/cosim/$*/$*.so || { tail -n 30 build/cosim/$*/vlnggen.log; exit 1; }
	cd build/cosim/$*/$*_obj_dir && g++ --shared -Wl,-Bsymbolic verilator_shim.o verilated.o \
	  verilated_threads.o Vlng__ALL.a -pthread -lpthread -o $(CURDIR)/$@
