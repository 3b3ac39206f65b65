# Comparator offset from its own wiring

The first drawn comparator had 8 mV of offset and a decision time of 4.8 ns at ss_cold on its
extracted netlist, against 0 mV and 1.5 ns on the schematic (its own configuration's bench,
`benches/comparator.sp`). The decision time missed its 4 ns row.

Cause. The StrongARM's offset moves by about 9 mV for each femtofarad of imbalance on xp and xn
and by about 4 mV per femtofarad on setb and resetb, because the regeneration starts from
whatever the two sides charged to while the input pair discharged them. Where two nets of a pair
crossed on tracks of their own, the net on the lower track had the shorter drops, and the lower
track alone gave its net 0.25 fF more (2.5 mV). The long routes also loaded the latch nodes, which
slowed the regeneration.

Fix. `layout/comparator.tcl` puts the two nets of a pair on shared tracks where it can, shields
the nets that cross, draws every drop and strap of a crossing pair over both tracks so that
neither net has the longer wire, and joins the latch nets with short met4 straps. The imbalance
is now about 0.04 fF: the offset is under the ramp's 25 uV step at tt and ss_cold and 0.05 mV at
ff_hot, and the decision takes 2.5, 3.75 and 2.0 ns at tt, ss_cold and ff_hot (2.5 times the
schematic's, from the latch nodes' wiring).

The bench itself needed one change on the way. At the configurations' reltol of 3e-4, gear took
steps long enough to hold the latch at its balance point for a whole strobe with 1 mV across
it, and the decision moved by tenths of a millivolt from strobe to strobe. The deck sets
reltol 1e-5 for itself, where neither is seen (3e-6 gives 3.752 ns against 3.750 ns at ss_cold).

The planted fault `tests/faults/comparator_xp_spur.patch` lets xp's strap run on for 40 um past
the pair. Its offset row then reads 25 to 31 mV (run F4 in the run record).
