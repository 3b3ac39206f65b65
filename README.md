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

OTA1 with its trim DAC and CMFB is drawn, placed and routed by a mixed-integer program, and
extracted. Every figure below comes from run C3 in [doc/runs.md](doc/runs.md), the whole of CI
at one commit, with OTA1 as the extracted core, every other block as schematic transistors, and
`cal_sar` running through d_cosim in the modulator and offset benches. The capacitance balance
rows sum the extracted netlist itself. Every bench runs with ngspice's gear integration. A row
whose part is not built stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| convert_tt, convert: conversion error at +0.4 V, 256 cycles | at most 14.4 mV | 0.78 | 6.25 | 6.25 | met |
| circuit part of that error (printed) | | -0.22 | -0.21 | -0.21 | printed |
| late_bit_changes (printed, must be 0) | | 0 | 0 | 0 | printed |
| cal_clocks: reset release to cal_done | at most 96 clocks | 75.75 | 75.75 | 75.75 | met |
| power while converting | at most 250 uW (tt) | 151 | | | met |
| startup: both OTA output common modes within 50 mV | at most 32 clocks | 3.95 | 1.95 | 4.95 | met |
| held_code (modulator), out1_peak_mv | no limit | 31, 373 | 31, 356 | 31, 383 | printed |
| offset_trimmed | at most 0.5 mV | 0.298 | 0.263 | 0.320 | met |
| offset_trimmed_mc, 16 samples at tt | at most 0.5 mV | worst 0.256 | | | met |
| offset_untrimmed_sigma (stretch) | no limit | 0.458 mV | | | printed |
| trim_half_range (stretch), mean of 16 at tt | no limit | 9.20 mV | 8.83 | 9.85 | printed |
| goal trim_cover_sigma | at least 4 | 20.1 | | | met |
| noise, in band | at most 12 uVrms | 6.02 | 5.58 | 6.53 | met |
| noise_stretch (stretch) | at most 8 uVrms | 6.02 | 5.58 | 6.53 | met |
| pm_ota1 (both configurations) | at least 60 deg | 73.5 | 74.0 | 72.9 | met |
| pm_cm_ota1 | at least 45 deg | 58.2 | 55.3 | 59.3 | met |
| pm_ota2 | at least 60 deg | 81.3 | 81.4 | 81.2 | met |
| pm_cm_ota2 | at least 45 deg | 83.6 | 85.1 | 84.0 | met |
| cap_match_in, _fold, _out | at most 1 % | 0.169, 0.093, 0.047 | | | met |
| logic_bench: failed checks | at most 0 | 0 | | | met |
| logic_reset: unknown outputs | at most 0 | 0 | | | met |
| sndr, model_agreement | | | | | not built: the model |
| flow_setup_slack, flow_hold_slack, flow_violations | | | | | not built: the logic's flow |

`signoff/ota1.toml` judges the drawn core on its own: zero DRC errors in the kit's KLayout deck
and Magic's rules, an LVS match, and pm_ota1 on the extracted core (the same figures as above),
with SIGNOFF PASS in C3.

The conversion error of a 256-cycle window carries an end-state term of about +1 or -6 mV, set
by where integrator 1 stands when the window closes. The modulator bench therefore also fits
integrator 1's clock-to-clock step against the bit and prints the circuit's own part of the
error: -0.22 mV at tt and -0.21 mV at ss_cold and ff_hot, with the DAC's share of the step
within 0.014% of its ideal value. The supply and temperature crossings and the passives
crossings of the corners are in `runs/crossings.md`.

![bitstream and both integrator outputs at tt](doc/modulator_tt.png)

The plot is drawn from run L10's waveform at tt, which gave the same figures as C3 at tt.

## Commands

The main job simulates the whole modulator at the typical corner, prints its figures and
writes `build/modulator_tt.png` (bitstream and both integrator outputs). It takes about
20 minutes on one core after the set-up:

    make modulator

The tests run pytest, then sign-off of every configuration, then print the open items. They
take about 50 minutes on 8 cores after the set-up:

    make test

Both commands first make what they need: the Python environment in `.venv` (numpy, scipy,
matplotlib and pytest from PyPI), the d_cosim libraries of `cal_sar`, and the drawn core of
OTA1 (`make layout`, a few minutes). `.ci/run` checks the machine's tools and then runs
`make all` and `make test`. The crossings of the corners are recorded by `make crossings`
(about 50 minutes on 8 cores, not part of CI) in `runs/crossings.md`.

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
