# Kauvet datasheet

Kauvet converts a differential biopotential signal into a one-bit stream at 256 kHz. Its two
switched-capacitor integrators, scaled as in the Boser-Wooley loop, shape the quantization noise
as (1 - z^-1)^2, so a 0.5 to 250 Hz band, decimated elsewhere on the chip, sees 512 times
oversampling. At power-up the modulator trims the offset of its first amplifier by itself and
then converts with the trim word held.

## Pins

| Pin | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | 0.9 V common mode, +/-0.72 V differential full scale |
| vrefp, vrefn | input | 1.35 V and 0.45 V (VREF = 0.9 V); vrefn is also the summing-node level VCMI |
| iref | input | 10 uA sunk by the system from a diode-connected PMOS |
| clk | input | 256 kHz, 50% duty; phase 1 while high |
| rst_n | input | active low, asynchronous assertion |
| bitstream | output | one bit per clock, valid from the falling clock edge through phase 2 |
| cal_done | output | high once the trim word is held and the loop converts |

## Operation

After rst_n rises the logic waits 32 clocks for the bias and both common-mode loops. It then
shorts OTA1's inputs to VCMI, opens its feedback capacitor at the summing node, routes its
outputs to the comparator, and holds every input, DAC and sampling switch of both integrators
open. Six decisions of seven clocks each (two with the outputs shorted, four of open-loop
amplification, one strobe) set the 6-bit offset-binary trim word, MSB first. Two more clocks
reset both integrators with the loop closed, and cal_done rises 76 clocks after reset release.

| Block | Contents |
|---|---|
| bias | cascode mirror of iref, VCMO = vdd/2 from a res_high_po divider |
| ota1 | folded cascode, PMOS input, switched-capacitor CMFB, 6-bit trim DAC at the folding nodes |
| ota2 | quarter-current copy of OTA1 without trim |
| integrator1, integrator2 | Cs1 = 4 pF, Cf1 = 16 pF; Cs2 = 0.5 pF, Cd2 = 0.25 pF, Cf2 = 1 pF (per side, cap_mim_m3_1) |
| comparator | StrongARM with SR latch, strobed at the falling clock edge |
| clockgen | non-overlapping and delayed phases, DAC gating, strobe |
| calmux | routes OTA1 (calibration) or OTA2 (conversion) to the comparator |
| cal_sar | start-up sequence and SAR search (SystemVerilog) |

## Results

All figures are from simulations of the schematic with every block as transistors and the
calibration logic running through d_cosim; none is from a drawn or extracted layout yet. All
are from run C2 in `doc/runs.md`, the whole of CI at one commit. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high
resistance and capacitance), ff_hot (ff, 1.98 V, 70 C, low resistance and capacitance).

| Parameter | Condition | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Conversion error | +0.4 V, 256-cycle bitstream mean | 6.16 mV | 6.13 mV | 7.75 mV | 14.4 mV max |
| Calibration time | reset release to cal_done | 75.75 clocks | 75.75 | 75.75 | 96 max |
| Supply power | converting | 151 uW | 135 uW | 169 uW | 250 uW max at tt |
| Start-up | both output common modes within 50 mV | 6.95 clocks | 6.95 | 344 | 32 max |
| Trimmed offset | held word, DC bench | 0.0008 mV | 0.265 mV | 0.300 mV | 0.5 mV max |
| Trimmed offset, mismatch | 16 fixed seeds at tt | worst 0.321 mV | | | 0.5 mV max |
| Untrimmed offset sigma | code 32, 16 seeds | 0.686 mV | | | |
| Trim half range | codes 0 to 63 | 9.34 mV (mean of 16) | 8.76 mV | 9.74 mV | |
| Input-referred noise | 0.5 to 250 Hz, estimate | 6.00 uVrms | 5.57 uVrms | 6.52 uVrms | 12 uVrms max |
| OTA1 phase margin | worse of both phases | 76.6 deg | 76.9 | 76.2 | 60 min |
| OTA1 common-mode phase margin | worst of three configurations | 75.0 deg | 72.2 | 75.9 | 45 min |
| OTA2 phase margin | worse of both phases | 81.3 deg | 81.4 | 81.2 | 60 min |
| OTA2 common-mode phase margin | worse of both phases | 83.6 deg | 85.1 | 84.0 | 45 min |
| OTA1 output swing | largest excursion from VCMO, converting | 374 mV | 369 mV | 375 mV | |

The noise figure is an estimate (ngspice has no periodic noise analysis): the input-referred
spectrum of OTA1 in its integrating phase over the band, plus its white floor folded by the
ratio of the loop's dominant-pole noise bandwidth to fs/2, plus 4kT/(Cs1 OSR).

## Known limits

- At ff_hot OTA1 does not complete large phase-2 steps. Integrator 1's DAC step reads 3% short,
  about 11 mV of conversion error: the 7.75 mV above is met only because the 256-cycle window
  ends where it takes 3.3 mV back, and at an earlier commit the same error gave 15.0 mV, over
  the limit. OTA1's output common mode stands up to 130 mV high in the next phase 1, so the
  start-up figure (344 clocks) misses and stands in `signoff/pending`. See
  `doc/failures/ff-hot-incomplete-steps.md`.
- At ss_cold and ff_hot the calibration holds code 31 where the untrimmed offset (-0.014 and
  -0.010 mV) lies nearest code 32. The first decision meets a residual of about 0.01 mV,
  which four clocks of open-loop gain make only a few millivolts at the comparator, so it can
  fall either way (reasoned from the plan's gain figures, not simulated on its own), and a
  binary search does not recover a wrong first bit. The trimmed offset is then one LSB, 0.27
  to 0.30 mV, inside the 0.5 mV limit.
- Capacitance balance of OTA1's paired nets is not measured: the core is not drawn yet.
- SNDR, agreement of a model with the transistors, and the logic's place-and-route flow are not
  built yet.
- The mismatch run covers 16 fixed seeds at tt only.
