# OTA1's common mode dropped after each calibration reset at ff_hot

With gear integration the modulator bench at ff_hot (run L2, schematic) read a start-up of 50.95
clocks against 32. OTA1's output common mode stood 49 to 104 mV below vdd/2 for the first half
clock after `ota_reset` shorted its outputs at the end of the first decision, and recovered in
steps of 10 to 30 mV at each CMFB phase edge.

Cause. We cut the ff_hot deck to 53 clocks and saved OTA1's inner nodes. During the four
open-loop clocks the outputs sat at 1.76 V and 0.22 V, with foldn pulled down to 0.22 V. When
the outputs were shorted, foldn had to climb back to 0.35 V, and it drew that charge from the
outputs through the NMOS cascode, so the common mode fell by about 100 mV at once. The CMFB sensed
the common mode through 0.1 pF capacitors into the gate of the 200/4 tail, about 7 pF, so cmc
moved by 3% of the error. Only the refresh capacitors, once a phase, pulled it back.

Fix. The tail is 100/2, the same density at a quarter of the gate area, so the sense divider is
about three times stronger. In the same 53-clock cut the common mode then read -3 mV where it
had read -49 mV, and the whole bench gives start-up at 3.95, 1.95 and 4.95 clocks at tt, ss_cold
and ff_hot on the extracted core (run C3). Larger sense and refresh capacitors (10 and 14 um
squares) helped a little more in the cut but load the outputs, so they were not kept. The
common-mode phase margin in calibration fell from about 72 to 55 degrees at ss_cold, still above
the 45 degree limit, and the tail's shorter channel leaves the output common mode 7 to 10 mV
above vdd/2 at ff_hot.
