# Noise bench operating point lost to leakage

The first noise runs gave a closed-loop gain of 0.006 to 0.03 where 1.25 was expected, and the
transient that settles the CMFB stopped with a time step too small.

Cause. The CMFB node and the summing nodes have no DC path, so the bench holds them. Inductors
of 1e15 H broke the transient, and the 1e14 ohm resistors that replaced them were weaker than
the gmin of the off switches, so the CMFB node drifted to 0.9 V and the OTA left its operating
point.

Fix. The settling transient runs with no holds and reports the CMFB level. A second run for
.noise and .ac holds that level, and the summing nodes through a level-shifted DC feedback,
with 1e13 H inductors. At 0.5 Hz these are 3e13 ohm, far above the 20 Gohm of Cf1.
