# Loop benches stalled under gear integration

Once every bench ran with `method=gear`, `ota1_loop` and `ota2_loop` stopped at tt and ss_cold
with "timestep too small" in their settling transient, at the end of a 5 ns clock edge. The
trouble node moved between runs (an OTA input, the bias block's vbn, vbnc or ns), and
reltol=1e-4 with the trapezoidal rule stalled at ss_cold too. Only the loop benches do this.
Each holds OTA1's summing nodes and CMFB node through 10 MH inductors driven by controlled
sources, so the settling transient has very slow LC modes sitting on fast switching edges.

Fix. The bench clocks of the settling transient have 20 ns edges, each hold inductor has
1 kohm in series, and each bench reference current source has 1 pF across it, as a pin would.
The last was needed once OTA1 was extracted, when ss_cold stalled again in the bias block's
res_high_po. An abstol of 1e-10 also let the loop benches run, but the modulator bench then
showed one late bit change at ff_hot on the extracted core, so it was not kept. The transient only finds the settled common-mode levels for the AC runs, so
neither change moves a margin by more than 0.01 degrees at tt (76.556 and 74.779 degrees with
the trapezoidal rule before, the same with gear after). Both loop benches then run at every
corner under gear.
