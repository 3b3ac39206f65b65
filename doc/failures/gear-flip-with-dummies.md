# A late latch flip under gear once the input pair had dummies

Run C4 added a dummy unit at each end of OTA1's input-pair row, a change that only moves the
extracted parasitics of the pair. DRC, LVS and the capacitance balance improved, but at ff_hot
the modulator bench counted one conversion cycle whose bit changed between phase 2 and the next
phase 1 (`late_bit_changes = 1`). That cycle's wrong DAC step gave a DAC share 0.13% short, a
fit residual of 2.9 mV, and an output common-mode excursion that put start-up at 116.95 clocks.
tt and ss_cold were clean.

Cause. This is the flip of review R16: the latched comparator swaps within one time step at a
clock edge with nothing driving it. Gear at ngspice's default reltol of 1e-3 made it rare (no
flip in runs L3 to L5, L10, C3 or any crossing) but does not rule it out, so a small change of
the netlist can bring one back.

Fix. The dummies were first taken out again. They are back now, together with a strobe that
leaves the StrongARM latched for about a nanosecond and a tighter integration for every bench
(gear with reltol=3e-4), described in `latch-hold-integration.md`.
