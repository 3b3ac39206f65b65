# Kauvet

Kauvet is a second-order switched-capacitor delta-sigma modulator for a wearable ECG and EEG
acquisition chip on SKY130. It resolves 0.5 to 250 Hz with an in-band input-referred noise
target of 12 uVrms, clocked at 256 kHz (an oversampling ratio of 512), and it trims the offset
of its first amplifier at every power-up by a SAR search through a 6-bit current DAC.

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
 iref --> bias     --> vbn, vbnc, vbp, vbpc, vcmo
```

## Results

All figures come from the schematic (no block is drawn yet), with every block as transistors and
`cal_sar` running through d_cosim in the modulator and offset benches. They are those of run C2
in [doc/runs.md](doc/runs.md), the whole of CI at one commit. A row missed at any corner, and
every row whose part is not built, stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| convert_tt, convert: conversion error at +0.4 V, 256 cycles | at most 14.4 mV | 6.16 | 6.13 | 7.75 | met; ff_hot carries 11 mV of circuit error (below) |
| cal_clocks: reset release to cal_done | at most 96 clocks | 75.75 | 75.75 | 75.75 | met |
| power while converting | at most 250 uW (tt) | 151 | 135 | 169 | met |
| startup: both OTA output common modes within 50 mV | at most 32 clocks | 6.95 | 6.95 | 344 | missed at ff_hot |
| held_code (modulator), out1_peak_mv | no limit | 32, 374 | 31, 369 | 31, 375 | printed |
| offset_trimmed | at most 0.5 mV | 0.0008 | 0.265 | 0.300 | met |
| offset_trimmed_mc, 16 samples at tt | at most 0.5 mV | worst 0.321 | | | met |
| offset_untrimmed_sigma (stretch) | no limit | 0.686 mV | | | printed |
| trim_half_range (stretch), mean of 16 at tt | no limit | 9.34 mV | 8.76 | 9.74 | printed |
| goal trim_cover_sigma | at least 4 | 13.6 | | | met |
| noise, in band | at most 12 uVrms | 6.00 | 5.57 | 6.52 | met |
| noise_stretch (stretch) | at most 8 uVrms | 6.00 | 5.57 | 6.52 | met |
| pm_ota1 | at least 60 deg | 76.6 | 76.9 | 76.2 | met |
| pm_cm_ota1 | at least 45 deg | 75.0 | 72.2 | 75.9 | met |
| pm_ota2 | at least 60 deg | 81.3 | 81.4 | 81.2 | met |
| pm_cm_ota2 | at least 45 deg | 83.6 | 85.1 | 84.0 | met |
| logic_bench: failed checks | at most 0 | 0 | | | met |
| logic_reset: unknown outputs | at most 0 | 0 | | | met |
| cap_match_in, _fold, _out | at most 1 % | | | | not measured: the core is not drawn |
| sndr, model_agreement | | | | | not built: the model |
| flow_setup_slack, flow_hold_slack, flow_violations | | | | | not built: the logic's flow |

![bitstream and both integrator outputs at tt](doc/modulator_tt.png)

The plot is drawn from run C2's waveform at tt. At ff_hot OTA1 does not complete large steps:
integrator 1's DAC step reads 3% short, worth about 11 mV of conversion error, and the start-up
figure misses. The conversion row is met there only because the 256-cycle window happened to
end where it takes 3.3 mV back; at an earlier commit the same circuit error gave 15.0 mV. See
doc/failures/ff-hot-incomplete-steps.md.

## Commands

The main job simulates the whole modulator at the typical corner, prints its figures and
writes `build/modulator_tt.png` (bitstream and both integrator outputs). It takes about
11 minutes on one core after the set-up:

    make modulator

The tests run pytest, then sign-off of every configuration, then print the open items. They
take about 25 minutes on 8 cores after the set-up:

    make test

Both commands first make what they need: the Python environment in `.venv` (numpy, scipy,
matplotlib and pytest from PyPI), the d_cosim libraries of `cal_sar`, and the drawn core of
OTA1 (`make layout`, a few minutes). `.ci/run` checks the machine's tools and then runs
`make all` and `make test`. The crossings of the corners are recorded by `make crossings`
(about 25 minutes on 8 cores, not part of CI) in `runs/crossings.md`.

## Tools

The project needs ngspice 45 with XSPICE d_cosim, Verilator (through `ngspice vlnggen`),
Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, Python 3.11 with numpy, scipy, matplotlib
and pytest, and `signoff`, the sign-off tool that judges every bench against the
specification's limits in `signoff/kauvet.limits.toml`. The last line of `signoff run` is
its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a file, and the top level `kauvet` |
| rtl/ | `cal_sar.sv`, its d_cosim wrappers and their make rules |
| benches/ | ngspice decks and the command benches |
| kauvet/ | Python package: measurements, noise estimate, capacitance balance |
| signoff/ | sign-off configuration, the locked limits, the open items |
| tests/ | pytest, own inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design notes, plots |
