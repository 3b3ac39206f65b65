# Kauvet

Kauvet is a second-order switched-capacitor delta-sigma modulator for a wearable ECG and EEG
acquisition chip on SKY130. It resolves 0.5 to 250 Hz with an in-band input-referred noise
target of 12 uVrms, clocked at 256 kHz (an oversampling ratio of 512), and it trims the offset
of its first amplifier at every power-up by a SAR search through a 6-bit current DAC. A static
input, chop, selects a second mode in which OTA1's input pair, folding sources and trim DAC are
chopped at fs/2, which moves their offset and flicker noise out of the band.

```
             +---------- integrator1 ----------+      +------- integrator2 -------+
 inp, inn -->| Cs1 --+--> OTA1 --+--> out1p/n  |----->| Cs2 --+--> OTA2 --+--> out2 |---+
 vrefp/n  -->|       +--- Cf1 <--+   trim DAC  |      | Cd2 --+--- Cf2 <--+        |   |
             +---------------------------------+      +----------------------------+   |
                  ^ trim[5:0], cal, ota_reset          out1 (calibration) --+         |
                  |                                                         v         v
             cal_sar (SystemVerilog, d_cosim) <-- cmp -- comparator + SR latch <-- calmux
                  |                                          |
               cal_done                                  bitstream, and the bit that gates the DAC switches
 clk  --> clockgen --> phi1, phi2 (CMFB), s1, s1d, s2, s2d, strobe, dacp, dacn (held by cal)
 chop --> clockgen --> cha, chb (OTA1's input and output choppers, state A until cal_done)
 iref --> bias     --> vbn, vbnc, vbp, vbpc, vcmo
```

## Results

OTA1 with its trim DAC and CMFB is drawn, placed and routed by a mixed-integer program, and
extracted. Every figure below comes from run C9 in [doc/runs.md](doc/runs.md), the whole of CI
at one commit, with OTA1 as the extracted core, every other block as schematic transistors, and
`cal_sar` running through d_cosim in the modulator, offset, model_agreement and sndr benches.
The sndr row comes from the Python model with its parameters from block simulations at the
corner, and the model_agreement row sets the model against the transistors. Every bench runs
with ngspice's gear integration at reltol 3e-4, and every transient with the KLU solver.
[doc/datasheet.md](doc/datasheet.md) gives the same figures with the operation of the IP and
its plots.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| convert_tt, convert: conversion error at +0.4 V, 256 cycles | at most 14.4 mV | 6.25 | 6.25 | 0.78 | extracted |
| circuit part of that error (printed) | | +0.032 | -0.005 | +0.020 | extracted |
| late_bit_changes (printed, must be 0) | | 0 | 0 | 0 | extracted |
| cal_clocks: reset release to cal_done | at most 96 clocks | 75.75 | 75.75 | 75.75 | extracted |
| power while converting | at most 250 uW (tt) | 151 | | | extracted |
| startup: both OTA output common modes within 50 mV | at most 32 clocks | 3.95 | 1.95 | 4.95 | extracted |
| held_code (modulator), out1_peak_mv | no limit | 32, 396 | 32, 329 | 32, 376 | extracted |
| offset_trimmed | at most 0.5 mV | 0.004 | 0.002 | 0.005 | extracted |
| offset_trimmed_mc, 16 samples at tt | at most 0.5 mV | worst 0.230, signed mean +0.043 | | | extracted |
| offset_untrimmed_sigma (stretch) | no limit | 0.403 mV | | | extracted |
| trim_half_range (stretch), mean of 16 at tt | no limit | 9.18 mV | 8.83 | 9.86 | extracted |
| goal trim_cover_sigma | at least 4 | 22.8 | | | extracted |
| noise, in band, estimate from .noise | at most 12 uVrms | 6.02 | 5.58 | 6.53 | extracted |
| noise_stretch (stretch) | at most 8 uVrms | 6.02 | 5.58 | 6.53 | extracted |
| sndr at -3 dBFS | at least 86 dB | 95.5 | 96.1 | 94.7 | model |
| sndr_stretch (stretch) | at least 90 dB | 95.5 | 96.1 | 94.7 | model |
| in-band noise of the model (printed) | | 6.02 | 5.62 | 6.62 | model |
| model_agreement, worst of 0 and +/-0.4 V | at most 2 % FS | 0.98 | 0.98 | 0 | model and extracted |
| pm_ota1 (both configurations) | at least 60 deg | 73.4 | 73.9 | 72.8 | extracted |
| pm_cm_ota1 | at least 45 deg | 57.3 | 54.7 | 58.4 | extracted |
| pm_ota2 | at least 60 deg | 81.3 | 81.4 | 81.2 | schematic |
| pm_cm_ota2 | at least 45 deg | 83.6 | 85.1 | 84.0 | schematic |
| cap_match_in, _fold, _out | at most 1 % | 0.073, 0.106, 0.048 | | | extracted |
| strobe_search: strobe pulses in the search | exactly 6 | 6 | 6 | 6 | schematic |
| strobe_converting, strobe_decisions: clocks without one pulse, wrong bits, of 19 | at most 0 | 0, 0 | 0, 0 | 0, 0 | schematic |
| strobe_width (shortest pulse), strobe_overlap (pulse past the start of phase 2) | at least 4 ns, at most 1 ns | 10.3, -0.006 | 19.5, +0.025 | 6.6, +0.025 | schematic |
| logic_bench: failed checks | at most 0 | 0 | | | RTL |
| logic_reset: unknown outputs | at most 0 | 0 | | | RTL |
| flow_setup_slack, flow_hold_slack (slow and fast Liberty, 5% derate) | at least 0 ns | 1851, 0.152 | | | routed logic |
| flow_violations: routing DRC and antenna | at most 0 | 0 | | | routed logic |

### Chopped mode

With chop high the same rows hold in the chopped mode. The figures below come from the runs X3
to X8 in [doc/runs.md](doc/runs.md) on the extracted core (X5 to X7 with the first 2 um gate
switches, before they were widened to 3 um for R24). Run C14, the whole of CI at commit
5dbcfc1, met every chopped and unchopped row but four at ss_cold, which did not run: sndr,
sndr_chopped and model_agreement stopped in their block simulation on an overshooting step
(`doc/failures/overshoot-step-tail.md`, reader fixed after the run), and ota1_loop stalled in
chopper state B. The unchopped table above is run C9's, before the choppers. C14's figures for
both modes are in its row in [doc/runs.md](doc/runs.md).

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| convert_chopped, late_bit_changes_chopped | at most 14.4 mV, 0 | 6.25, 0 (X1, schematic) | | | schematic |
| mode_change: four mode changes in the first 21 decisions | at most 14.4 mV | 6.25, late bits 0 | | | extracted (X7) |
| offset_trimmed_chopped, offset_after_chop (no mismatch) | at most 0.5 mV | 0.0042, 0.0036 | | | extracted (X6) |
| noise_chopped, estimate | at most 12 uVrms | 4.17 | 3.79 | 4.68 | extracted (X5) |
| unchopped noise in the same run | at most 12 uVrms | 5.61 | 5.25 | 6.06 | extracted (X5) |
| sndr_chopped | at least 86 dB | 98.28 | 99.14 | 97.16 | model (X8) |
| pm_ota1_chopped, both chopper states | at least 60 deg | 68.8 | 68.4 | 68.1 | extracted (X4) |
| chopper_after_phase2, chopper_before_phase1 | at least 0 ns | 0.66, 13.8 | 25.7 (before) | 8.8 (before) | schematic (X3) |

The chopped noise estimate is 1.44, 1.46 and 1.38 uVrms below the unchopped one (26, 28 and 23%),
because the input pair's and the folding sources' flicker leaves the band. What stays is the
white noise folded from the loop's bandwidth and kT/C, which chopping does not touch.

The strobe rows are the project's own, on the comparator's decisions; the other rows are the
specification's. The model's in-band noise stands beside the noise bench's estimate: 6.02
against 6.02 uVrms at tt, 5.62 against 5.58 at ss_cold and 6.62 against 6.53 at ff_hot. Both
rest on the same .noise spectra and kT/C, but the model takes them through the loop as seeded
sequences.

`signoff/ota1.toml` judges the drawn core on its own: zero DRC errors in the kit's KLayout deck
and Magic's rules, an LVS match, and pm_ota1 on the extracted core (the same figures as above).

The conversion error of a 256-cycle window carries an end-state term of about +1 or -6 mV, set
by where integrator 1 stands when the window closes. The modulator bench therefore also fits
integrator 1's clock-to-clock step against the bit and prints the circuit's own part of the
error, under 0.04 mV at every corner, with the DAC's share of the step within 0.009% of its
ideal value. The trim is centred: calibration holds code 32 at every corner, and the trimmed
offset of the 16 mismatch samples ranges from -0.057 to +0.230 mV. The supply, temperature
and passives crossings of the corners are in `runs/crossings-modulator.md` and
`runs/crossings-offset-sndr.md`, and the model's linearity and long spectra in
`runs/linearity.md` and `runs/spectrum.md`.

![bitstream and both integrator outputs at tt](doc/modulator_tt.png)

The plot is drawn from run C9's waveform at tt.

## Commands

The main job simulates the whole modulator at the typical corner, prints its figures and
writes `build/modulator_tt.png` (bitstream and both integrator outputs). It takes about
15 minutes on one core after the set-up:

    make modulator

The tests run pytest, then sign-off of every configuration, then print the open items. They
take about an hour on 8 cores after the set-up:

    make test

Both commands first make what they need: the Python environment in `.venv` (numpy, scipy,
matplotlib and pytest from PyPI), the d_cosim libraries of `cal_sar`, and the drawn core of
OTA1 (`make layout`, a few minutes). `.ci/run` checks the machine's tools and then runs
`make all` and `make test`. Outside CI, `make crossings` records the crossings of the corners
in `runs/crossings.md` (about an hour on 8 cores; `python3 benches/crossings.py BENCH ...` runs
some benches only and names its record after them), and `make linearity` and `make spectrum`
record the model's bitstream mean at 65 DC levels and its 2^20-clock spectra and SNDR against
level at every corner in `runs/` (about 5 and 10 minutes).

`make flow` takes `cal_sar` through the stock OpenROAD flow on sky130hd (`flow/run.sh`, about
2 minutes on 2 cores) and leaves its results, reports and logs in `build/flow`. The
`logic_flow` bench runs it and prints the worst setup and hold slack over the slow and fast
corners and the count of routing DRC and antenna violations.

## Tools

The project needs ngspice 45 with XSPICE d_cosim, Verilator (through `ngspice vlnggen`),
Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, the OpenROAD flow scripts under
`$FLOW_HOME` (default `/opt/orfs/flow`) with their OpenROAD and Yosys, Python 3.11 with
numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off tool that judges every
bench against the specification's limits in `signoff/kauvet.limits.toml`. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`.

ngspice 45's d_cosim can drop a change of a logic output, depending on what stale heap memory
holds (`doc/failures/cosim-lost-output.md`). The Makefile exports `MALLOC_PERTURB_=165` for
every command it runs, which makes every change go out; a bench run by hand, outside make,
needs the same variable. The benches that calibrate fail if the trim word takes a step that
no decision makes.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a file, and the top level `kauvet` |
| rtl/ | `cal_sar.sv`, its d_cosim wrappers and their make rules |
| flow/ | OpenROAD flow configuration, constraints and run script of `cal_sar` |
| benches/ | ngspice decks and the command benches |
| kauvet/ | Python package: the model and its block simulations, measurements, noise estimate, spectrum, capacitance balance, MILP placer, flow reports |
| layout/ | Magic Tcl of the drawn core |
| runs/ | records of the crossings and of the model's long runs |
| signoff/ | sign-off configuration, the locked limits, the open items |
| tests/ | pytest, own inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design notes, plots |
