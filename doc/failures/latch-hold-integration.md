# Decisions lost early in phase 2

The comparator's strobe was changed from "s1 falling until clk rises" to a pulse from the
falling clock edge, so that the StrongARM would no longer stay latched through phase 2. The
first version was a pulse of about 150 ns. On the whole modulator at tt (run D2, schematic,
reltol 1e-3) the loop then ran wild: out2 swung to 1.2 V differential against 0.3 V before,
out1's peak rose from 373 to 546 mV, and yet `late_bit_changes` read 0.

Cause, in three layers.

1. Phase 2 starts 12 ns after the falling edge (21 ns at ss_cold), so a 150 ns pulse kept the
   StrongARM latched through the first 130 ns of integrator 2's slewing. With the comparator's
   nodes saved (run D4, trtol 7), its latched outputs swapped within one time step there, with
   the strobe flat, exactly the flip of review R16. The bit then changed under the DAC switches, about 110 to
   140 ns into phase 2. `late_bit_changes` only looked from a quarter clock after the edge on,
   so it never saw these.
2. Ending the pulse when phi2 rises keeps the latched time inside the non-overlap gap, but
   phi2's edge is slow. While the strobe fell, the StrongARM's tail was still on as its
   precharge devices opened, and the losing side pulled the winner over. The clockgen bench with
   a 20 mV input then showed 6 wrong bits in 19 clocks at tt and 11 at ss_cold (run D5).
3. With a squared stop signal and a self-timed StrongARM (precharged a nanosecond after its
   decision), the only element left holding the bit is the NOR SR latch, with both inputs low.
   At ngspice's default reltol of 1e-3 that static latch still swapped within one time step
   in 2 of 19 clocks at ss_cold, with nothing in the circuit moving (run D6). The count went to 20 with
   trtol 7 (`set xtrtol=7`), to 5 with gmin=1e-10, and to 0 with reltol=3e-4 or 1e-4.

Fix. The strobe runs from the falling edge of clkd until a squared copy of phi2 rises (6.6 to
28.7 ns over the corners), the comparator ends its own evaluation once set or reset rises,
and every bench integrates with gear at reltol=3e-4 and KLU. `late_bit_changes` now looks from
a fortieth of a clock after the edge, past the end of every strobe, and its test has a flip
early in phase 2. The clockgen bench drives the comparator with a 20 mV input that changes sign
each clock and counts the bits that do not follow it (`strobe_decisions`).

A looser trtol was one of the speed levers for the whole modulator. It is not used, because it
multiplies exactly these flips.

A later look at the flip (run E4 in the run record, the clockgen deck at ss_cold at reltol 1e-3)
found it after the time step had doubled through 1.4, 2.8 and 3.4 ns with every node of the
comparator flat and the strobe high. The next accepted point, 0.6 ns on, had q and qb swapped.
50 or 200 fF on q and qb gave 9 wrong bits in 19, because the short set pulse then no longer
turns the latch over, and a supply resistance of 1 uohm in place of 1 ohm left the count at 1.
On the whole modulator, maxord=2 and itl4=30 each gave exactly the default's iterations and
time points (maxord=3 gave 0.5% more iterations), so its rejected points (27% of those tried) are
rejections by truncation error and not Newton failures. The benches stay at reltol 3e-4.
