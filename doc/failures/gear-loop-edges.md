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

## Again on the stacked core

With the pair's end dummies, the half-LSB unit and the groups closed into one stack, `ota1_loop`
stops at ss_cold only, 17.563 us into the settling transient, on the bias block's vbn
(`vbnhold`). tt and ff_hot run, at 73.4 and 72.8 degrees. The deck and extracted netlist that
signoff wrote run through when ngspice starts without signoff's `.spiceinit` (no
`ngbehavior=hsa`): 73.9 degrees, with the bias nodes within 1 mV from clock to clock and
nothing ringing. Under signoff's start-up, a change of less than 1 aF either way in one 28 fF
coupling inside the DAC array moves the stall to 0.1 ns or to 15.6 us, now on the reference
resistor XR3 of the same bias block. The schematic runs at ss_cold (76.9 degrees).

The extracted core holds no short (LVS matches 148 devices and 20 ports) and no new coupling on
the bias nets: against the last placement that passed, vbp totals 297.6 fF instead of 297.9 fF
and vbn 130.0 instead of 129.5 fF. The largest changes are on the pair's tail node, 488 to
560 fF, from the dummies and from trunks that now run down to the tail group at the bottom of
the stack, and on the CMFB node cmc, 218 to 194 fF. So the stall is the one above, at the end of
a clock edge (phi1's fall in the fifth clock) and on the same bias nodes, and not the layout's.

Fixed by the tighter integration that every bench now runs with (gear, reltol=3e-4, KLU; see
`latch-hold-integration.md`). The same layout then runs at ss_cold, at 73.9 degrees.
