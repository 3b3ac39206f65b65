# Block simulation read an overshooting step as unsettled

In run C14 the sndr and model_agreement benches stopped at ss_cold in their block simulation:
"the step's tail does not fall from 0.5% to 0.03% of its swing". On the core with the choppers,
OTA1's step in its integrator at ss_cold slews past its final value by about 3% of the swing
(0.587 against 0.570 V at 400 ns into phase 2) and then returns. The reader took the first
entry into the 0.5% band, which on an overshoot is the crossing itself, and found the 0.03%
level less than 10 ns later.

Fix. The tail starts where the level enters the 0.5% band for the last time. On C14's ss_cold
waveform this gives 3.25 V/us and 36.6 ns for OTA1 and 5.25 V/us and 102.5 ns for OTA2. A
step that never overshoots reads as before. The model's settling (slewing, then one time
constant) does not carry the overshoot. The longer folding-node routes of the re-placed core
(827 um each) are the likely cause and are not yet shortened. Not yet rerun in CI.
