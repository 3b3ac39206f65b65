# Chopper divider toggling twice a clock at ss_cold

In CI run C15 the offset bench at ss_cold counted 15 state B pulses in its 16-clock chopped
segment where 8 are due, and its waveform showed the chopper in state B for only the first half
of each clock: the divider changed as it should after phase 2, and again about 18 ns after the
falling clock edge. tt and ff_hot changed once a clock. The clockgen bench, which releases cal
after the search, passed at ss_cold; a copy of it with cal held high and cal_done raised by a
source (as the offset bench's wrapper does) changed state twice in 3 of the 29 clocks after cal_done at ss_cold.

Cause. The divider's master was open while phi2 is high and its slave while phi2 is low, both
gated by phi2 and its local complement. With both latches open the divider is one loop with
three inversions, so any time both conduct it toggles again. phi2 rises slowly at ss_cold, and
while it passes between the thresholds of the master's input gate and the slave's input gate,
both are partly open. In the failing runs the second change shows in one accepted time step of
0.5 ns taken after a 5.8 ns step, about 4 ns before phi2 starts to rise, so the simulator's
solution jumped to the divider's other state across a step that reached into that edge. Whether
a circuit built this way would also toggle was not separated from the simulator's step; the
fix removes both, since no state of the loop is reachable once the slave is closed.

Fix. The slave now runs on its own clock, the NOR of phi2 and the inverted clock: it opens when
phi2 falls (the change still comes after phase 2 ends and before phase 1) and closes at the
falling clock edge, one non-overlap delay before phi2 rises and opens the master. The two
latches are never open together.

Check. `benches/offset.py` now also fails a run in which a state B pulse before chop's fall lasts
under three quarters of a clock ("the chopper left state B within the clock"); with the old
divider this fails the ss_cold offset run. The cal-high copy of the clockgen bench changed state
exactly once in each of the 49 clocks after cal_done at tt, ss_cold and ff_hot with the new
slave clock. In the offset bench at ss_cold with the new divider (run D5 in the run record) the chopped
segment held 9 state B pulses, the first eight each 0.998 of a clock long and the last cut short
by chop's fall, as at tt and ff_hot. The clockgen bench's rows hold at all three corners (run D3),
and its planted chopper fault is still caught at tt (run D4).
