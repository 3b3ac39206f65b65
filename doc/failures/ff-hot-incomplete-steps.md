# Late comparator flips at ff_hot, an artifact of the integration

At ff_hot the modulator bench of runs S1 and C2 (schematic, ngspice's default trapezoidal rule
at reltol 1e-3) missed start-up at 336 and 344 clocks, and its conversion error moved between
7.75 and 15.0 mV with small changes of the circuit. A least-squares split of integrator 1's
clock-to-clock step read the DAC's share 3% short, worth about 11 mV of circuit error, and the
steps scattered by 18 mV rms. We first took this for OTA1 not completing its phase-2 steps.

Cause. The comparator's latched outputs swapped within one time step, about 1.6 ns after the
clock began to rise, with the strobe high and nothing near the latch moving. The bitstream then
changed between phase 2 and the next phase 1 in 33 of 243 conversion cycles at ff_hot and in 4
at tt, and each such cycle gave integrator 1 a wrong DAC step and OTA1's outputs a common-mode
kick. The comparator alone never flipped. The trapezoidal rule at reltol 1e-3 does this on the
whole modulator only, and a 5 ns step limit does not remove it.

Fix. Every bench runs with `method=gear`, set once in `[spice] options` of each configuration.
With gear the modulator bench gives `late_bit_changes = 0` at every corner, the DAC share within
0.02% of its ideal 0.45 V, and a circuit error under 0.3 mV (runs L1 and L2 in `doc/runs.md`).
The loop benches needed slower clock edges in their settling transient to run under gear
(`doc/failures/gear-loop-edges.md`).

The split is now product code (`kauvet/split.py`), and the modulator bench prints
`circuit_error_mv` and `dac_share_error_pct` next to the conversion error, so a corner whose
row passes only through the window's end state shows up at once.
