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
