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

RESULTS

## Known limits

OPEN
