# Integrator reset held through the offset search

In the first calibration run OTA1's output moved by only 2 to 5 mV during the four amplify
clocks of each decision, where tens of millivolts were expected.

Cause. `cal_sar` held `int_reset` high from reset until the end of the search. In `integrator1`
that signal also shorts OTA1's outputs together for the restart, so OTA1 amplified its residual
offset into a few kilohms instead of running open loop.

Fix. `int_reset` now falls when the search starts and returns for the two restart clocks. The
RTL testbench expects it low in every decision clock. Covered by `logic_bench` and the `offset`
bench (`held_code`, `trimmed_mv`).
