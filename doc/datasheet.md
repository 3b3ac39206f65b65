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

## Drawn core

OTA1 with its trim DAC and CMFB is drawn by `layout/groups.tcl` and `layout/ota1.tcl` from the
kit's device generators, in six groups centred on one vertical axis: the input pair as an
ABBABAAB common-centroid row (its end dummies are still open), the tail, the NMOS and PMOS source and cascode
stacks, the CMFB with the load capacitors, and the trim DAC's unit array between the folding
nodes. The mixed-integer program in `kauvet/placer.py` places the groups and routes the three
paired nets on met2 at one equivalent length each (16.2, 199.55 and 147.85 um). The core is
218.5 by 363 um inside its supply trunks (81,884 um2 with them).

![drawn core of OTA1](ota1_layout.png)

The picture is drawn by `layout/picture.py` from `build/layout/ota1.gds`, as built for run C3.

## Results

All figures are from run C3 in `doc/runs.md`, the whole of CI at one commit. OTA1 is the
extracted core (drawn from the kit's generators, capacitance extracted by Magic), every other
block is schematic transistors, and the calibration logic runs through d_cosim. Corners: tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high resistance and capacitance), ff_hot (ff, 1.98 V,
70 C, low resistance and capacitance).

| Parameter | Condition | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Conversion error | +0.4 V, 256-cycle bitstream mean | 0.78 mV | 6.25 mV | 6.25 mV | 14.4 mV max |
| Circuit part of the conversion error | fit of integrator 1's steps | -0.22 mV | -0.21 mV | -0.21 mV | |
| Calibration time | reset release to cal_done | 75.75 clocks | 75.75 | 75.75 | 96 max |
| Supply power | converting | 151 uW | | | 250 uW max at tt |
| Start-up | both output common modes within 50 mV | 3.95 clocks | 1.95 | 4.95 | 32 max |
| Trimmed offset | held word, DC bench | 0.298 mV | 0.263 mV | 0.320 mV | 0.5 mV max |
| Trimmed offset, mismatch | 16 fixed seeds at tt | worst 0.256 mV | | | 0.5 mV max |
| Untrimmed offset sigma | code 32, 16 seeds | 0.458 mV | | | |
| Trim half range | codes 0 to 63 | 9.20 mV (mean of 16) | 8.83 mV | 9.85 mV | |
| Input-referred noise | 0.5 to 250 Hz, estimate | 6.02 uVrms | 5.58 uVrms | 6.53 uVrms | 12 uVrms max |
| OTA1 phase margin | worse of both phases, extracted | 73.5 deg | 74.0 | 72.9 | 60 min |
| OTA1 common-mode phase margin | worst of four configurations | 58.2 deg | 55.3 | 59.3 | 45 min |
| OTA2 phase margin | worse of both phases | 81.3 deg | 81.4 | 81.2 | 60 min |
| OTA2 common-mode phase margin | worse of both phases | 83.6 deg | 85.1 | 84.0 | 45 min |
| Capacitance balance of OTA1 | inp/inn, foldp/foldn, outp/outn, extracted | 0.17, 0.09, 0.05 % | | | 1 % max |
| OTA1 output swing | largest excursion from VCMO, converting | 373 mV | 356 mV | 383 mV | |

The noise figure is an estimate (ngspice has no periodic noise analysis): the input-referred
spectrum of OTA1 in its integrating phase over the band, plus its white floor folded by the
ratio of the loop's dominant-pole noise bandwidth to fs/2, plus 4kT/(Cs1 OSR).

## Known limits

- The conversion error of a 256-cycle window carries an end-state term of up to about 6 mV of
  either sign, set by where integrator 1 stands when the window closes. The circuit's own part,
  from the fit of integrator 1's steps, is under 0.3 mV at every corner (run C3), so the
  conversion row has margin at every corner. An earlier report of 11 mV of circuit error at
  ff_hot came from the simulator's trapezoidal rule flipping the latched comparator, not from
  the circuit (`doc/failures/ff-hot-incomplete-steps.md`).
- With no mismatch the untrimmed offset is within 0.03 mV of zero, and the first decision of
  the search meets a residual that the comparator can take either way. A binary search does
  not recover a wrong first bit, so the calibration holds code 31 where code 32 is nearest, and
  the trimmed offset is one LSB, 0.26 to 0.32 mV, inside the 0.5 mV limit.
- The noise figure is an estimate from .noise, as ngspice has no periodic noise analysis.
- SNDR, agreement of a model with the transistors, and the logic's place-and-route flow are not
  built yet.
- The mismatch run covers 16 fixed seeds at tt only.
