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

OTA1 with its trim DAC, CMFB and choppers, OTA2, integrator 1 and the comparator are drawn
from the kit's generators (OTA1's and OTA2's paired nets placed and routed by a mixed-integer
program) and extracted. Every figure below comes from run C21 in [doc/runs.md](doc/runs.md),
the whole of CI at commit b7f3902 on a clean clone. Each bench simulates the extracted netlist
of every drawn block it holds; the bias, clockgen, calmux, integrator 2 and the logic buffers
are schematic transistors, and `cal_sar` runs through d_cosim in the modulator, offset,
model_agreement and sndr benches. The Source column names the extracted blocks of each
figure: "four extracted" is OTA1, OTA2, integrator 1 and the comparator. `signoff`'s own table
marks these rows "met on the schematic", because the other blocks have no layout. OTA1 and
OTA2 are simulated from Magic's extraction with their parallel unit transistors merged into one
instance each, with m and mult equal to the count (`kauvet/parallel.py`): the same waveforms in
34% less CPU time (runs Y1 and Y2); their own configurations sign off the extraction as it is. The sndr
rows come from the Python model with its parameters from block simulations at the corner, and
the model_agreement row sets the model against the transistors. Every bench runs with
ngspice's gear integration at reltol 3e-4, and every transient with the KLU solver (the
offset bench with a relative pivot threshold of 0.1). [doc/datasheet.md](doc/datasheet.md)
gives the same figures with the operation of the IP and its plots.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| convert_tt, convert: conversion error at +0.4 V, 256 cycles | at most 14.4 mV | 6.25 | 0.78 | 0.78 | four extracted |
| circuit part of that error (printed) | | +0.017 | +0.008 | +0.027 | four extracted |
| late_bit_changes (printed, must be 0) | | 0 | 0 | 0 | four extracted |
| chopper_idle: clocks in which the chopper moves | at most 0 | 0 | 0 | 0 | four extracted |
| cal_clocks: reset release to cal_done | at most 96 clocks | 75.75 | 75.75 | 75.75 | four extracted |
| power while converting | at most 250 uW (tt) | 151.8 | | | four extracted |
| startup: both OTA output common modes within 50 mV | at most 32 clocks | 4.95 | 4.95 | 4.95 | four extracted |
| held_code (modulator), out1_peak_mv | no limit | 32, 417 | 32, 392 | 32, 417 | four extracted |
| offset_trimmed | at most 0.5 mV | 0.0037 | 0.0026 | 0.0044 | four extracted |
| offset_trimmed_mc, 16 samples at tt | at most 0.5 mV | worst 0.173, signed -0.173 to +0.142, mean +0.035 | | | four extracted |
| offset_untrimmed_sigma (stretch) | no limit | 0.596 mV | | | four extracted |
| trim_half_range (stretch), mean of 16 at tt | no limit | 8.33 mV | 8.09 | 8.72 | four extracted |
| goal trim_cover_sigma | at least 4 | 14.0 | | | four extracted |
| noise, in band, estimate from .noise | at most 12 uVrms | 5.50 | 5.15 | 5.92 | OTA1, integrator 1 extracted |
| noise_stretch (stretch) | at most 8 uVrms | 5.50 | 5.15 | 5.92 | OTA1, integrator 1 extracted |
| sndr at -3 dBFS | at least 86 dB | 96.19 | 96.77 | 95.55 | model on four extracted |
| sndr_stretch (stretch) | at least 90 dB | 96.19 | 96.77 | 95.55 | model on four extracted |
| in-band noise of the model (printed) | | 5.55 | 5.19 | 5.98 | model on four extracted |
| model_agreement, worst of 0 and +/-0.4 V | at most 2 % FS | 0.98 | 0.98 | 0.98 | model and four extracted |
| pm_ota1 (both configurations), chopper in state A | at least 60 deg | 69.0 | 69.0 | 68.1 | OTA1 extracted |
| pm_cm_ota1 | at least 45 deg | 55.8 | 53.9 | 56.4 | OTA1 extracted |
| pm_ota2 | at least 60 deg | 80.8 | 80.9 | 80.7 | OTA2 extracted |
| pm_cm_ota2 | at least 45 deg | 82.8 | 84.1 | 83.1 | OTA2 extracted |
| cap_match_in, _fold, _out | at most 1 % | 0.338, 0.080, 0.044 | | | OTA1 extracted |
| strobe_search: strobe pulses in the search | exactly 6 | 6 | 6 | 6 | comparator extracted |
| strobe_converting, strobe_decisions: clocks without one pulse, wrong bits, of 19 | at most 0 | 0, 0 | 0, 0 | 0, 0 | comparator extracted |
| strobe_width (shortest pulse), strobe_overlap (pulse past the start of phase 2) | at least 4 ns, at most 1 ns | 10.3, +0.048 | 19.4, +0.099 | 6.5, +0.072 | comparator extracted |
| logic_bench: failed checks | at most 0 | 0 | | | RTL |
| logic_reset: unknown outputs | at most 0 | 0 | | | RTL |
| flow_setup_slack, flow_hold_slack (slow and fast Liberty, 5% derate) | at least 0 ns | 1851, 0.152 | | | routed logic |
| flow_violations: routing DRC and antenna | at most 0 | 0 | | | routed logic |

### Chopped mode

With chop high the same rows hold in the chopped mode; they stand in `signoff/kauvet.toml` with
the specification's limits. The figures below are also run C21's.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| convert_chopped: conversion error at +0.4 V, 256 cycles | at most 14.4 mV | 6.25 | 0.78 | 0.78 | four extracted |
| circuit part of that error (printed) | | -0.037 | -0.028 | -0.029 | four extracted |
| late_bit_changes_chopped | at most 0 | 0 | 0 | 0 | four extracted |
| chopper_chopped: clocks without exactly one chopper change | at most 0 | 0 | 0 | 0 | four extracted |
| cal_clocks_chopped, startup_chopped | at most 96, 32 clocks | 75.75, 4.95 | 75.75, 4.95 | 75.75, 4.95 | four extracted |
| power_chopped | at most 250 uW (tt) | 151.9 | | | four extracted |
| mode_change: four mode changes in the first 21 decisions, error, late bits, chopper misses | at most 14.4 mV, 0, 0 | 0.78, 0, 0 | | | four extracted |
| offset_trimmed_chopped, offset_after_chop (no mismatch) | at most 0.5 mV | 0.0045, 0.0037 | 0.0039, 0.0026 | 0.0049, 0.0044 | four extracted |
| offset_trimmed_chopped_mc, 16 samples at tt | at most 0.5 mV | worst 0.250, signed -0.113 to +0.250, mean +0.043 | | | four extracted |
| offset_after_chop_mc, 16 samples at tt | at most 0.5 mV | worst 0.173 | | | four extracted |
| noise_chopped, estimate | at most 12 uVrms | 4.03 | 3.66 | 4.52 | OTA1, integrator 1 extracted |
| sndr_chopped | at least 86 dB | 98.42 | 99.28 | 97.45 | model on four extracted |
| in-band noise of the model, chopped (printed) | | 4.24 | 3.83 | 4.73 | model on four extracted |
| pm_ota1_chopped, pm_cm_ota1_chopped, chopper in state B | at least 60, 45 deg | 68.9, 55.8 | 68.9, 53.9 | 68.0, 56.4 | OTA1 extracted |
| chopper_after_phase2, chopper_before_phase1 | at least 0 ns | 0.72, 13.7 | 1.19, 25.6 | 0.49, 8.8 | comparator extracted |
| chopper_in_calibration, chopper_running, chopper_reset | at most 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | comparator extracted |

The chopped noise estimate is 1.47, 1.49 and 1.40 uVrms below the unchopped one (27, 29 and 24%),
because the input pair's and the folding sources' flicker leaves the band. What stays is the
white noise folded from the loop's bandwidth and kT/C, which chopping does not touch. In the
chopped mode the trim cancels the chopped devices' offset, and the offset of the mismatch
samples is that of the cascodes and output sources outside the choppers.

The strobe rows are the project's own, on the comparator's decisions; the other rows are the
specification's, or the specification's limits applied to the chopped mode. The model's in-band
noise stands beside the noise bench's estimate: 5.55 against 5.50 uVrms at tt, 5.19 against 5.15
at ss_cold and 5.98 against 5.92 at ff_hot (chopped: 4.24 against 4.03, 3.83 against 3.66, 4.73
against 4.52). Both
rest on the same .noise spectra and kT/C, but the model takes them through the loop as seeded
sequences.

`signoff/ota1.toml` judges the drawn core on its own: zero DRC errors in the kit's KLayout deck
and Magic's rules, an LVS match, and pm_ota1 on the extracted core (the same figures as above).
`signoff/ota2.toml`, `signoff/integrator1.toml` and `signoff/comparator.toml` do the same for
the other drawn blocks, with pm_ota2, integrator 1's charge-transfer coefficient a1 and the
comparator's offset and decision time on the extracted block; their figures are in the
datasheet's section on the other drawn blocks.

The conversion error of a 256-cycle window carries an end-state term of about +1 or -6 mV, set
by where integrator 1 stands when the window closes. The modulator bench therefore also fits
integrator 1's clock-to-clock step against the bit and prints the circuit's own part of the
error, under 0.03 mV at every corner unchopped and 0.04 mV chopped, with the DAC's share of
the step within 0.041% of its ideal value. The trim is centred: calibration holds code 32 at
every corner, and the trimmed offset of the 16 mismatch samples ranges from -0.173 to +0.142 mV
(chopped: -0.113 to +0.250 mV). These samples differ from those of runs before C21, because a
merged instance draws one mismatch number where its units drew one each; run Y5 shows that it
keeps their spread. The supply, temperature
and passives crossings of the corners are in `runs/crossings-modulator.md` and
`runs/crossings-offset-sndr.md`, and the model's linearity and long spectra in
`runs/linearity.md` and `runs/spectrum.md`. Those four records were made at earlier commits,
named in each, before OTA2, integrator 1 and the comparator were drawn, so they rest on OTA1
alone extracted and have not been made again with four blocks extracted.

![bitstream and both integrator outputs at tt](doc/modulator_tt.png)

The plot is drawn from run C21's waveform at tt, unchopped, with four blocks extracted. The datasheet has one of the chopped
mode.

## Commands

The main job simulates the whole modulator at the typical corner, unchopped, chopped and across
the mode changes (three transients at once), prints its figures and writes
`build/modulator_tt.png` (bitstream and both integrator outputs of the unchopped run). It took
17 minutes on 3 cores in run Y6, after the set-up:

    make modulator

The tests run pytest, then sign-off of every configuration, then print the open items. They
took 84 minutes on 8 cores in run C21, after the set-up:

    make test

Both commands first make what they need: the Python environment in `.venv` (numpy, scipy,
matplotlib and pytest from PyPI), the d_cosim libraries of `cal_sar`, and the drawn OTA1, OTA2,
integrator 1 and comparator (`make layout`, a few minutes). `.ci/run` checks the machine's tools and then runs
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
