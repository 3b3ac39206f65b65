# Chopper entered state B at the release of its reset

The first chopper clock reset its divider with NOR gates on the outputs of both latches. In the
clockgen waveform at tt, chb rose a few nanoseconds into phase 1 of the clock in which cal_done
rose (80.25 clocks after the ramp), half a clock before the first falling edge of phi2. Every
later change sat in the gap after phase 2 as intended, so the per-clock check, which then
started two clocks after cal_done, did not see it.

Cause. The reset cleared the master's output mb, and the master's feedback then stored a one at
its input. The release falls in phase 1, where the slave is open, so mb went high as soon as
the reset let go and passed straight through the slave to chq.

Fix. The master's gate is a NAND with the run signal, so the reset sets mb high and the open
slave already holds state A when the reset is released. The first change now comes at the
first fall of phi2 after the release. The reset is released only while phi1 is high, by a
latch, because cal_done rises a nanosecond or two after the clock edge, together with phi2's
fall, and a release there would race the divider. The clockgen figures now count any chopper
change between cal_done and the next rising clock edge as a missed clock.
