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

OTA1 with its trim DAC, CMFB and choppers is drawn, placed and routed by a mixed-integer
program, and extracted. Every figure below comes from run C17 in [doc/runs.md](doc/runs.md),
the whole of CI at commit b405827 on a clean clone, with OTA1 as the extracted core, every other
block as schematic transistors, and `cal_sar` running through d_cosim in the modulator, offset,
model_agreement and sndr benches. The sndr rows come from the Python model with its parameters
from block simulations at the corner, and the model_agreement row sets the model against the
transistors. Every bench runs with ngspice's gear integration at reltol 3e-4, and every
transient with the KLU solver. [doc/datasheet.md](doc/datasheet.md) gives the same figures with
the operation of the IP and its plots.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| convert_tt, convert: conversion error at +0.4 V, 256 cycles | at most 14.4 mV | 0.78 | 0.78 | 6.25 | extracted |
| circuit part of that error (printed) | | +0.057 | -0.008 | +0.003 | extracted |
| late_bit_changes (printed, must be 0) | | 0 | 0 | 0 | extracted |
| chopper_idle: clocks in which the chopper moves | at most 0 | 0 | 0 | 0 | extracted |
| cal_clocks: reset release to cal_done | at most 96 clocks | 75.75 | 75.75 | 75.75 | extracted |
| power while converting | at most 250 uW (tt) | 151.4 | | | extracted |
| startup: both OTA output common modes within 50 mV | at most 32 clocks | 4.95 | 4.95 | 4.95 | extracted |
| held_code (modulator), out1_peak_mv | no limit | 32, 393 | 32, 370 | 32, 393 | extracted |
| offset_trimmed | at most 0.5 mV | 0.0037 | 0.0026 | 0.0045 | extracted |
| offset_trimmed_mc, 16 samples at tt | at most 0.5 mV | worst 0.160, signed -0.067 to +0.160, mean +0.055 | | | extracted |
| offset_untrimmed_sigma (stretch) | no limit | 0.403 mV | | | extracted |
| trim_half_range (stretch), mean of 16 at tt | no limit | 8.42 mV | 8.09 | 8.72 | extracted |
| goal trim_cover_sigma | at least 4 | 20.9 | | | extracted |
| noise, in band, estimate from .noise | at most 12 uVrms | 5.59 | 5.22 | 6.04 | extracted |
| noise_stretch (stretch) | at most 8 uVrms | 5.59 | 5.22 | 6.04 | extracted |
| sndr at -3 dBFS | at least 86 dB | 96.05 | 96.68 | 95.31 | model |
| sndr_stretch (stretch) | at least 90 dB | 96.05 | 96.68 | 95.31 | model |
| in-band noise of the model (printed) | | 5.65 | 5.24 | 6.15 | model |
| model_agreement, worst of 0 and +/-0.4 V | at most 2 % FS | 0.98 | 0.98 | 0.98 | model and extracted |
| pm_ota1 (both configurations), chopper in state A | at least 60 deg | 69.0 | 69.0 | 68.1 | extracted |
| pm_cm_ota1 | at least 45 deg | 55.8 | 53.9 | 56.4 | extracted |
| pm_ota2 | at least 60 deg | 81.3 | 81.4 | 81.2 | schematic |
| pm_cm_ota2 | at least 45 deg | 83.6 | 85.1 | 84.0 | schematic |
| cap_match_in, _fold, _out | at most 1 % | 0.338, 0.080, 0.044 | | | extracted |
| strobe_search: strobe pulses in the search | exactly 6 | 6 | 6 | 6 | schematic |
| strobe_converting, strobe_decisions: clocks without one pulse, wrong bits, of 19 | at most 0 | 0, 0 | 0, 0 | 0, 0 | schematic |
| strobe_width (shortest pulse), strobe_overlap (pulse past the start of phase 2) | at least 4 ns, at most 1 ns | 10.4, +0.020 | 19.5, +0.064 | 6.6, +0.049 | schematic |
| logic_bench: failed checks | at most 0 | 0 | | | RTL |
| logic_reset: unknown outputs | at most 0 | 0 | | | RTL |
| flow_setup_slack, flow_hold_slack (slow and fast Liberty, 5% derate) | at least 0 ns | 1851, 0.152 | | | routed logic |
| flow_violations: routing DRC and antenna | at most 0 | 0 | | | routed logic |

### Chopped mode

With chop high the same rows hold in the chopped mode; they stand in `signoff/kauvet.toml` with
the specification's limits. The figures below are also run C17's.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| convert_chopped: conversion error at +0.4 V, 256 cycles | at most 14.4 mV | 6.25 | 6.25 | 6.25 | extracted |
| circuit part of that error (printed) | | -0.054 | -0.075 | -0.108 | extracted |
| late_bit_changes_chopped | at most 0 | 0 | 0 | 0 | extracted |
| chopper_chopped: clocks without exactly one chopper change | at most 0 | 0 | 0 | 0 | extracted |
| cal_clocks_chopped, startup_chopped | at most 96, 32 clocks | 75.75, 4.95 | 75.75, 4.95 | 75.75, 4.95 | extracted |
| power_chopped | at most 250 uW (tt) | 151.6 | | | extracted |
| mode_change: four mode changes in the first 21 decisions, error, late bits, chopper misses | at most 14.4 mV, 0, 0 | 6.25, 0, 0 | | | extracted |
| offset_trimmed_chopped, offset_after_chop (no mismatch) | at most 0.5 mV | 0.0045, 0.0037 | 0.0039, 0.0026 | 0.0050, 0.0045 | extracted |
| offset_trimmed_chopped_mc, 16 samples at tt | at most 0.5 mV | worst 0.219, signed -0.219 to +0.168, mean -0.009 | | | extracted |
| offset_after_chop_mc, 16 samples at tt | at most 0.5 mV | worst 0.160 | | | extracted |
| noise_chopped, estimate | at most 12 uVrms | 4.13 | 3.75 | 4.66 | extracted |
| sndr_chopped | at least 86 dB | 98.28 | 99.16 | 97.21 | model |
| in-band noise of the model, chopped (printed) | | 4.31 | 3.88 | 4.86 | model |
| pm_ota1_chopped, pm_cm_ota1_chopped, chopper in state B | at least 60, 45 deg | 68.9, 55.8 | 68.9, 53.9 | 68.0, 56.4 | extracted |
| chopper_after_phase2, chopper_before_phase1 | at least 0 ns | 0.72, 13.7 | 1.19, 25.6 | 0.49, 8.8 | schematic |
| chopper_in_calibration, chopper_running, chopper_reset | at most 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | schematic |

The chopped noise estimate is 1.46, 1.47 and 1.38 uVrms below the unchopped one (26, 28 and 23%),
because the input pair's and the folding sources' flicker leaves the band. What stays is the
white noise folded from the loop's bandwidth and kT/C, which chopping does not touch. In the
chopped mode the trim cancels the chopped devices' offset, and the offset of the mismatch
samples is that of the cascodes and output sources outside the choppers.

The strobe rows are the project's own, on the comparator's decisions; the other rows are the
specification's, or the specification's limits applied to the chopped mode. The model's in-band
noise stands beside the noise bench's estimate: 5.65 against 5.59 uVrms at tt, 5.24 against 5.22
at ss_cold and 6.15 against 6.04 at ff_hot (chopped: 4.31 against 4.13, 3.88 against 3.75, 4.86
against 4.66). Both
rest on the same .noise spectra and kT/C, but the model takes them through the loop as seeded
sequences.

`signoff/ota1.toml` judges the drawn core on its own: zero DRC errors in the kit's KLayout deck
and Magic's rules, an LVS match, and pm_ota1 on the extracted core (the same figures as above).

The conversion error of a 256-cycle window carries an end-state term of about +1 or -6 mV, set
by where integrator 1 stands when the window closes. The modulator bench therefore also fits
integrator 1's clock-to-clock step against the bit and prints the circuit's own part of the
error, under 0.06 mV at every corner unchopped and 0.11 mV chopped, with the DAC's share of
the step within 0.012% of its ideal value. The trim is centred: calibration holds code 32 at
every corner, and the trimmed offset of the 16 mismatch samples ranges from -0.067 to +0.160 mV
(chopped: -0.219 to +0.168 mV). The supply, temperature
and passives crossings of the corners are in `runs/crossings-modulator.md` and
`runs/crossings-offset-sndr.md`, and the model's linearity and long spectra in
`runs/linearity.md` and `runs/spectrum.md`.

![bitstream and both integrator outputs at tt](doc/modulator_tt.png)

The plot is drawn from run C17's waveform at tt, unchopped. The datasheet has one of the chopped
mode.

## Commands

The main job simulates the whole modulator at the typical corner, prints its figures and
writes `build/modulator_tt.png` (bitstream and both integrator outputs). It takes about
15 minutes on one core after the set-up:

    make modulator

The tests run pytest, then sign-off of every configuration, then print the open items. They
took 114 minutes on 8 cores in run C17, after the set-up:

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
