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

RESULTS

## Commands

The main job simulates the whole modulator at the typical corner, prints its figures and
writes `doc/modulator_tt.png` (bitstream and both integrator outputs):

    make modulator

The tests (pytest, then sign-off of every configuration, then the open items):

    make test

`.ci/run` makes a virtual environment in `.venv`, installs the Python packages, builds the
d_cosim libraries from source and runs `make test`.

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
