# Loop bench stalled with both chopper states in one deck

The first version of `ota1_loop` for the chopped mode repeated the holding and integrating
copies with the chopper in state B, six OTA1 copies in one deck. On the schematic core it
stopped 0.1 ns into the settling transient under KLU ("timestep too small" on the body node of
an off chopper switch). The previous core and deck stop there too when run on the schematic,
so this is the stall of `gear-loop-edges.md` and not the chopper's. With the sparse solver the
schematic ran (72.9 degrees in both states), but the extracted core then stopped at 11.7 us on
the bias resistor at tt and at 10 ns on foldn at ss_cold, and ff_hot ran out of time.

Fix. The deck keeps its four copies and KLU, as it ran before, and holds the chopper in one
state set by a bench parameter (`state_b`). The chopped rows run it in both states. On the
extracted core it runs at every corner in both states (68.1 to 68.8 degrees, run X4 in
`doc/runs.md`). Runs of this deck on the schematic core still stall at 0.1 ns under KLU.

## Later stall at ss_cold

With 3 um gate switches the deck ran under the sparse solver at every corner alone, but in CI run
C14 it stopped 3.9 us into the settling transient at ss_cold in state B ("timestep too small" on
`xohold.cellh`, the half-LSB trim cell's node, whose switches are both off). With abstol 1e-11
it then stopped at ss_cold in state A on foldn instead. The half-LSB node is held by off devices
alone, and why foldn stalled with the smaller abstol was not found. The deck now adds `rshunt=1e14`, a 1e14 ohm
shunt on every node (under 0.02 pA at the supply), and runs at every corner in both states
(68.0 to 69.0 degrees, 53.9 to 56.4 degrees common mode, run T7 in `doc/runs.md`). Device bypass
made the same deck run away at tt (outputs at 2.5 V) and is not used anywhere.
