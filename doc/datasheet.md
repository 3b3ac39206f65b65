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
| chop | input | static mode select: low unchopped, high chopped; may change while converting |
| bitstream | output | one bit per clock while cal_done is high |
| cal_done | output | high once the trim word is held and the loop converts |

## Operation

While converting, both integrators sample in phase 1 (clk high) and integrate in phase 2. The
comparator decides at the falling clock edge, on the second integrator's output. Its strobe
lasts from the falling edge until phase 2 starts (6.6 to 28.7 ns over the corners), the
StrongARM precharges itself about a nanosecond after its decision, and the SR latch alone holds
the bit until the next decision, so the bit is valid from about 20 ns after a falling edge up
to the next falling edge. The rising clock edge, in the middle of that window,
is the place to sample it. A high bit means that the input was above the running estimate,
and the bitstream mean on a +1/-1 scale is Vin/VREF: +0.4 V gives 0.444. The loop starts from
reset when cal_done rises, and a 256-clock mean from there is within one bit (7 mV) of the
input at every corner.

At power-up the logic waits 32 clocks after rst_n rises for the bias and both common-mode
loops. It then shorts OTA1's inputs to VCMI, opens its feedback capacitor at the summing node,
routes its outputs to the comparator, and holds every input, DAC and sampling switch of both
integrators open. Six decisions of seven clocks each (two with the outputs shorted, four of
open-loop amplification, one strobe) set the 6-bit offset-binary trim word, MSB first. One
unit of the trim DAC, half an LSB, sits on foldp while the search runs and is switched off with
cal, so the held word lies half an LSB above the word the search last tested and the residual
is centred on zero, within half an LSB plus the DAC's step error. Two more
clocks reset both integrators with the loop closed, and cal_done rises 76 clocks after reset
release. The bitstream before cal_done carries the calibration's decisions and is not a
conversion.

![calibration at tt](calibration_tt.png)

The calibration transient above is drawn by `benches/plot_results.py calibration` from the tt
waveform of the modulator bench in run C21 (four blocks extracted). With no mismatch and the half-LSB
unit on, every trial above 32 reads too high, so the search clears each bit and ends on 32.

| Block | Contents |
|---|---|
| bias | cascode mirror of iref, VCMO = vdd/2 from a res_high_po divider |
| ota1 | folded cascode, PMOS input, switched-capacitor CMFB, 6-bit trim DAC and a half-LSB unit at the folding nodes, input and output choppers |
| ota2 | quarter-current copy of OTA1 without trim |
| integrator1, integrator2 | Cs1 = 4 pF, Cf1 = 16 pF; Cs2 = 0.5 pF, Cd2 = 0.25 pF, Cf2 = 1 pF (per side, cap_mim_m3_1) |
| comparator | StrongARM with SR latch, strobed at the falling clock edge, self-timed precharge |
| clockgen | non-overlapping and delayed phases, DAC gating, strobe, chopper clock |
| calmux | routes OTA1 (calibration) or OTA2 (conversion) to the comparator |
| cal_sar | start-up sequence and SAR search (SystemVerilog, 93 cells on sky130hd) |

## Drawn core

OTA1 with its trim DAC, CMFB and chopper switches is drawn by `layout/groups.tcl` and
`layout/ota1.tcl` from the kit's device generators, in eight groups centred on one vertical axis.
From the top they are the input chopper, the input pair as an ABBABAAB common-centroid row between
two dummies, the trim DAC's unit array (half-LSB unit included) between the folding nodes, the
output chopper, the NMOS folding sources and cascodes, the PMOS output sources and cascodes, the
CMFB with the load capacitors, and the tail. Each chopper is one row of four switches mirrored
about the pair's axis, so the two switches of one state face each other across it. In the input
chopper the pair's gate nets (g1, g2) cross from one half to the other and the inputs stay on
their own halves. In the output chopper the folding nodes cross and the cascode sources (srcp,
srcn) stay. We let the heavier nets cross because a few tenths of a femtofarad matter less on
them, and every crossing net runs on its own track between vss shields. XM10 and XM11 are drawn
as four units each (w=62.5 l=10 nf=5), cross-coupled over four rows. The chopper drives cha and
chb leave on met3 rails to met4 trunks at the sides, like the other plain nets.

The mixed-integer program in `kauvet/placer.py` places the groups and routes the five paired nets
on met2, each pair at one equivalent length, then closes the groups into one stack 420.1 um high,
each group 2 um from the next. The stack leaves the lowest 58 um of the 220.9 by 478.1 um outline
empty, so the cell, supply trunks included, is 271.0 by 420.35 um (113,915 um2). The second pass
stops at its node limit, and the folding nodes take a long detour (827 um each, against 280 um in
an earlier placement of the same groups with 2 um gate switches).

| Paired nets | Equivalent length (um) |
|---|---|
| inp, inn | 16.484 |
| g1, g2 | 48.618 |
| foldp, foldn | 826.954 |
| srcp, srcn | 97.518 |
| outp, outn | 186.036 |

![drawn core of OTA1](ota1_layout.png)

The picture is drawn by `layout/picture.py` from `build/layout/ota1.gds`.

## Other drawn blocks

OTA2, integrator 1 and the comparator are drawn too, each by its own script from the kit's
generators and the same group procedures (`layout/groupkit.tcl`), and each has a configuration
of its own in `signoff/` with DRC in both decks, LVS, extraction and its rows on the extracted
block alone. The whole modulator simulates all four drawn blocks extracted; the bias, clockgen,
calmux, integrator 2 and the logic buffers stay schematic. OTA1 and OTA2 are drawn in unit
transistors, and their extraction lists one instance a unit (237 in OTA1 for 86 distinct
devices, 58 in OTA2 for 36). The whole modulator's benches take Magic's extraction of each with
the units that share model, size and the net of every terminal merged into one instance, m and
mult (the kit's mismatch scale) equal to their count, and the shorted dummies dropped
(`kauvet/parallel.py`); the same deck then gives the same waveforms in 34% less CPU time (runs
Y1 and Y2). The blocks' own configurations sign off Magic's extraction as it is.

| Block | Script | Size | Matching | Row on the extracted block | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| OTA2 | `layout/ota2_groups.tcl`, `layout/ota2.tcl` | 161.3 by 187.9 um | input pair ABBABAAB between dummies, other pairs mirrored, inp/inn, foldp/foldn and outp/outn routed by the MILP at one equivalent length each (16.0, 30.4 and 115.7 um) | pm_ota2, at least 60 deg | 80.8 | 80.9 | 80.7 |
| integrator 1 | `layout/integrator1.tcl` | 275.1 by 258.2 um | the 40 units of Cs1 and Cf1 in one common-centroid array of 5 by 8 inside a ring of 30 dummies, top plates on the summing side, switches of the two sides mirrored | a1 from a clocked step against the schematic's 0.25, within 1% | +0.049% | +0.042% | +0.055% |
| comparator | `layout/comparator.tcl` | 53.3 by 70.8 um | input pair D A B T T B A D with the tail in two halves, latch, precharge, output inverters and SR latch mirrored about the pair's axis | offset at most 15 mV; decision time at 1 mV at most 4 ns | under 0.025 mV, 2.52 ns | under 0.025 mV, 3.75 ns | 0.050 mV, 2.02 ns |

The figures are those of runs F1 to F3 in the run record. In OTA2 the extracted capacitance of the
paired nets differs by 0.18% (inp, inn), 0.01% (foldp, foldn) and 0.06% (outp, outn). In
integrator 1 each unit carries about 47 fF of coupling between its plates beyond the MIM device,
the same for Cs1 and Cf1, so a1 keeps its value while Cs1 reads 4.19 pF. The model takes Cs1,
Cf1 and the summing node's remaining capacitance (0.22 pF a side) from the extracted block
(`benches/blocks/caps.sp`). The comparator's decision time is 2.5 times the schematic's, from
the wiring of its latch nodes, and its offset moves by about 9 mV for each femtofarad of
imbalance on xp and xn, which the mirrored wiring holds to about 0.04 fF
(`doc/failures/comparator-wiring-offset.md`).

![drawn OTA2](ota2_layout.png) ![drawn integrator 1](integrator1_layout.png) ![drawn comparator](comparator_layout.png)

The pictures are drawn by `layout/picture.py` from the GDS files in `build/layout/`.

## Model

`kauvet/model.py` runs the loop's difference equations clock by clock. Each integrator step
conserves charge at the summing node with the OTA's DC gain taken at its output level, then
slews and settles through phase 2. OTA1's offset at the held word, OTA2's offset and the
comparator's threshold shift the loop, and seeded sequences add sampled kT/C, each OTA's white
noise over its loop's noise bandwidth and its flicker noise shaped to its .noise spectrum.
`kauvet/blocks.py` gives the parameters from four block simulations at the corner, on the
extracted OTA1, OTA2, integrator 1 and comparator: a clocked run of both integrators with a step in phase 2 (slew rate and time
constant), the comparator's threshold found by a search, a DC staircase of both OTAs held in
phase 2 (gain against output level and offset), and .noise and .ac with the capacitors read
from the netlist. At tt in run C21 OTA1's gain is 11,770 at zero and falls to half at
+/-0.84 V differential, its slew rate is 4.2 V/us and its settling time constant 35 ns.

The sndr bench runs the model with noise for 2^19 clocks with a -3 dBFS sine at 61 bins (59.6
Hz) and a Hann window, and counts bins 2 to 256 (0.98 to 250 Hz) with the signal's three bins
as signal. The model_agreement bench runs the modulator bench's own deck on transistors at its
input, calibration included, then the block simulations at the word that calibration held, and
the model, without noise since the transistors are silent in transient, from the same reset
over the same 256 clocks.

![output spectrum, model at the worst corner](spectrum.png)

![SNDR against input level, model](sndr_level.png)

The spectrum and the level sweep are drawn by `make spectrum` (`benches/records.py`), whose
figures are in `runs/spectrum.md`; `make linearity` writes the bitstream mean at 65 DC levels
to `runs/linearity.md`. Both records, and the two plots above, were made at earlier commits,
named in each record, before OTA2, integrator 1 and the comparator were drawn; they have not
been made again with four blocks extracted.

## Chopped mode

With chop high, OTA1's input pair, its folding sources and its trim DAC sit between two
choppers, and their offset and flicker noise are modulated to fs/2, where the decimation filter
removes them. The input chopper (NMOS 3/0.15, 0.63 kohm at ss_cold) sits between OTA1's inputs
and the pair's gates g1 and g2, and the output chopper (NMOS 4/0.15, 0.33 kohm) between the
folding nodes and the cascodes' sources srcp and srcn. With chop low the chopper stays in state
A, the state that calibration runs in, and the modulator works as in the unchopped design.

| Signal | Timing |
|---|---|
| chopper clock | divide by two in clockgen: a master latch open while phi2 is high and a slave open from the fall of phi2 until the clock falls, so the two are never open together; the state changes 0.72 ns (tt) to 1.19 ns (ss_cold) after s2 falls and at least 8.8 ns before s1 rises (run D3, schematic clockgen) |
| reset to state A | asserted at once while chop or cal_done is low, released only while phi1 is high |
| first change | at the end of the first phase 2 after cal_done, or after chop rises |

Because the trim acts inside the choppers, it cancels the chopped part's offset, and the DC
offset left in the chopped mode is that of the cascodes and the output sources XM10 and XM11,
referred to the input by their transconductance over the pair's. XM10 and XM11 are 250/10 in
four units each for that reason. The chopped part's residual appears as a square wave at fs/2
of the same size on integrator 1, a1 times a fraction of a millivolt, which is far below
integrator 1's own swing in a whole-modulator run and is not resolved there. chop may change
while converting. A rise starts the chopper at the next end of phase 2 after phase 1, and a fall
returns it to state A at once, so one integration may see the change.

![integrator 1 and the chopper in a chopped run at tt, and the running mean error](modulator_chopped_tt.png)

The plot is drawn by `benches/plot_chopped.py` from the chopped modulator run at tt of run C21
(four blocks extracted, every other block schematic). chb (red, scaled) changes once a clock. The
upper trace shows integrator 1 over 24 clocks, with the short excursions at the phase edges that
the unchopped run shows as well (largest 0.76 V chopped and 0.76 V unchopped after calibration,
against a settled peak of 407 and 417 mV). Demodulated by the chopper state over the conversion,
integrator 1's ripple at fs/2 reads 5.8 mV with a standard error of 6.2 mV, so it is not resolved
under the signal. The
lower trace is the running mean of the decisions minus the +0.4 V input; after 256 decisions it
ends 6.25 mV below the input, inside the 14.4 mV limit (red).

## Results

The figures come from run C21 in `doc/runs.md`, the whole of CI at commit b7f3902 on a clean
clone, in both modes. OTA1, OTA2, integrator 1 and the comparator are drawn from the kit's
generators and extracted by Magic, and each bench simulates the extracted netlist of every
drawn block it holds: the Source column names them, and "four extracted" is all four. The
bias, clockgen, calmux, integrator 2 and the logic buffers are schematic transistors, and the
calibration logic runs through d_cosim. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high resistance and
capacitance) and ff_hot (ff, 1.98 V, 70 C, low resistance and capacitance). Where two figures
stand in a cell, the second is the chopped mode's.

| Parameter | Condition | Source | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Conversion error | +0.4 V, 256-cycle bitstream mean, unchopped / chopped | four extracted | 6.25 / 6.25 mV | 0.78 / 0.78 mV | 0.78 / 0.78 mV | 14.4 mV max |
| Circuit part of the conversion error | fit of integrator 1's steps | four extracted | +0.017 / -0.037 mV | +0.008 / -0.028 mV | +0.027 / -0.029 mV | |
| Conversion error across four mode changes | chop changes in the first 21 decisions | four extracted | 0.78 mV | | | 14.4 mV max |
| Calibration time | reset release to cal_done | four extracted | 75.75 clocks | 75.75 | 75.75 | 96 max |
| Supply power | converting | four extracted | 151.8 / 151.9 uW | | | 250 uW max at tt |
| Start-up | both output common modes within 50 mV | four extracted | 4.95 clocks | 4.95 | 4.95 | 32 max |
| Trimmed offset | held word, DC bench, unchopped / chopped | four extracted | 0.0037 / 0.0045 mV | 0.0026 / 0.0039 mV | 0.0044 / 0.0049 mV | 0.5 mV max |
| Trimmed offset after chop fell | odd clock count, no new calibration | four extracted | 0.0037 mV | 0.0026 mV | 0.0044 mV | 0.5 mV max |
| Trimmed offset, mismatch | 16 fixed seeds at tt, signed | four extracted | -0.173 to +0.142 mV, mean +0.035 / -0.113 to +0.250 mV, mean +0.043 | | | 0.5 mV max |
| Untrimmed offset sigma | code 32, 16 seeds | four extracted | 0.596 mV | | | |
| Trim half range | codes 0 to 63 | four extracted | 8.33 mV (mean of 16) | 8.09 mV | 8.72 mV | |
| Input-referred noise | 0.5 to 250 Hz, estimate from .noise | OTA1, integrator 1 extracted | 5.50 / 4.03 uVrms | 5.15 / 3.66 uVrms | 5.92 / 4.52 uVrms | 12 uVrms max |
| SNDR | -3 dBFS, 0.5 to 250 Hz | model on four extracted | 96.19 / 98.42 dB | 96.77 / 99.28 dB | 95.55 / 97.45 dB | 86 dB min |
| In-band noise of the model | same run, without harmonics | model on four extracted | 5.55 / 4.24 uVrms | 5.19 / 3.83 uVrms | 5.98 / 4.73 uVrms | |
| Model against transistors | largest of 0, +0.4 and -0.4 V, 256-cycle mean, unchopped | model and four extracted | 0.98 % FS | 0.98 % FS | 0.98 % FS | 2 % FS max |
| OTA1 phase margin | worse of both phases, chopper in state A / B | OTA1 extracted | 69.0 / 68.9 deg | 69.0 / 68.9 | 68.1 / 68.0 | 60 min |
| OTA1 common-mode phase margin | worst of four configurations, state A / B | OTA1 extracted | 55.8 / 55.8 deg | 53.9 / 53.9 | 56.4 / 56.4 | 45 min |
| OTA2 phase margin | worse of both phases | OTA2 extracted | 80.8 deg | 80.9 | 80.7 | 60 min |
| OTA2 common-mode phase margin | worse of both phases | OTA2 extracted | 82.8 deg | 84.1 | 83.1 | 45 min |
| Capacitance balance of OTA1 | inp/inn, foldp/foldn, outp/outn | OTA1 extracted | 0.338, 0.080, 0.044 % | | | 1 % max |
| OTA1 output swing | largest settled excursion from VCMO, converting | four extracted | 417 / 407 mV | 392 / 366 mV | 417 / 409 mV | |
| Comparator strobe | shortest pulse, time past the start of phase 2 | comparator extracted | 10.3 ns, +0.048 ns | 19.4 ns, +0.099 ns | 6.5 ns, +0.072 ns | |
| Chopper change | after phase 2 ends, before phase 1 starts | comparator extracted | 0.72, 13.7 ns | 1.19, 25.6 ns | 0.49, 8.8 ns | 0 min |
| Logic testbench, reset test | failed checks, unknown outputs | RTL | 0, 0 | | | 0 max |
| Logic timing | worst setup and hold slack, slow and fast Liberty with 5% derate | routed logic | 1851 ns, 0.152 ns | | | 0 min |
| Logic routing | DRC and antenna violations | routed logic | 0 | | | 0 max |

The noise figure is an estimate, as ngspice has no periodic noise analysis: the
input-referred spectrum of OTA1 in its integrating phase over the band, plus its white floor
folded by the ratio of the loop's dominant-pole noise bandwidth to fs/2, plus 4kT/(Cs1 OSR).
The model's in-band noise comes from the same parts, taken through the loop, and sits within
0.24 uVrms of it at every corner in both modes.

![offsets of the mismatch samples](offset_mc.png)

The offsets of the 16 mismatch samples are drawn by `benches/plot_results.py offset` from the
offset bench's runs in C21, four blocks extracted; the chopped ones are in the table above.
They are not the samples of the runs before C21: a merged instance of OTA1 or OTA2 draws one
mismatch number where its units drew one each, and run Y5 shows that it keeps their spread.

## Known limits

- The conversion error of a 256-cycle window carries an end-state term of up to about 6 mV of
  either sign, set by where integrator 1 stands when the window closes. The circuit's own part,
  from the fit of integrator 1's steps, is under 0.3 mV at every corner.
- The first decision after the integrators' reset sees almost nothing on the second
  integrator, so its sign is set by residual charge that the model does not carry. The model's
  and the transistors' bitstreams agree for 0 to 88 clocks and then differ bit by bit, and their
  256-cycle means differ by one bit (0.98% of full scale) at most.
- In the comparator's block simulation, at ngspice's default reltol of 1e-3, the threshold read
  0.49 mV, 1.46 mV and beyond -8 mV in three tries of the bench, against under a microvolt at
  1e-5, which that block simulation now uses. The transient benches run at 3e-4 with gear, so
  their decisions near the threshold carry a smaller numerical offset of the same kind. The loop shapes a comparator offset like
  quantization noise.
- At ss_cold the NMOS switches that take Cs2's input plates to VCMO reach about 130 kohm, so
  integrator 2 settles with a 104 ns time constant against 49 ns at tt. That is still 18 time
  constants in phase 2.
- At ngspice's default reltol of 1e-3 the comparator's SR latch, holding its bit with both
  inputs low, can swap within one time step with nothing in the circuit moving, so every bench
  integrates with gear at reltol=3e-4 (`doc/failures/latch-hold-integration.md`).
- The model takes integrator 1's summing-node capacitance from its extracted block, but leaves
  out integrator 2's, the references' noise and the comparator's noise. The mismatch run covers 16 fixed seeds at tt only.
- The chopped mode is judged by its own rows for conversion, calibration, power, start-up,
  offset (held word chopped, and unchopped again after chop fell at an odd clock count), noise,
  SNDR and OTA1's loop margins in both chopper states. The untrimmed offset and the trim range
  are measured in state A only, the state that calibration runs in, and model agreement is
  checked in the unchopped mode only.
- The chopped part's residual appears on integrator 1 as a square wave at fs/2 of about a1
  times a fraction of a millivolt. A whole-modulator run does not resolve it under integrator
  1's own swing: demodulated by the chopper state over 256 clocks, it reads 0.3 mV with a
  standard error of 6 mV in the mode-change run X7.
- The noise figure in the chopped mode is an estimate. It takes every device's contribution
  from .noise and, for the devices inside the choppers, their density at fs/2 in place of their
  in-band density. The folded white term and kT/C are the same in both modes, so the chopped
  estimate cannot fall much below 4 uVrms.
- The placer's second pass stops at its node limit on the core with the choppers, and the
  folding nodes take an 827 um detour on met2. Their capacitance balance and OTA1's margins
  still meet their rows, but a shorter route would lower the folding nodes' load.
