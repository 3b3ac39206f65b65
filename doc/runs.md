# Run record

The README and the datasheet take their figures from run C21 (below), the whole of CI at one
commit on a clean clone with OTA1, OTA2, integrator 1 and the comparator extracted, OTA1 and
OTA2 with their parallel unit transistors merged. Before it they took them from run C19 (the
same four blocks extracted, nothing merged), and before that from runs C17, C9 and C6, in which
OTA1 is the extracted core and every other block is schematic. The
runs below were made on this machine with 8 cores, one thread per ngspice process and the
fixed seeds that `signoff` gives. Where several ran at once, the wall time says so.


## More drawn blocks

Runs F1 to F8 and E4 were made from the working tree between commits ab5bcee and 3b7b179, with
other runs of this list beside them; C18 is the whole of CI on a clean clone of 3b7b179, and S1
was made after it on the same machine, set up afresh after F1 to F8. "Four extracted" means OTA1, OTA2,
integrator 1 and the comparator from their layouts in `build/layout/`, and every other block
schematic.

| Run | What ran | Figures |
|---|---|---|
| F1 | `signoff run signoff/ota2.toml` | SIGNOFF PASS: DRC clean in both decks, LVS matched (45 devices); pm_ota2 80.74 to 80.88 deg, pm_cm_ota2 82.81 to 84.09 deg on the extracted block (80.82, 80.88, 80.74 at tt, ss_cold, ff_hot); 30,300 um2 and 1103 fF of wiring. The paired nets differ by 0.18% (inp, inn), 0.01% (foldp, foldn) and 0.06% (outp, outn) in extracted capacitance |
| F2 | `signoff run signoff/integrator1.toml` | SIGNOFF PASS: DRC clean, LVS matched with the 30 dummy units dropped as shorted; a1 +0.049, +0.042 and +0.055% from 0.25 at tt, ss_cold and ff_hot (0.25000 on the schematic, `signoff sim ... --schematic`); 71,031 um2 |
| F3 | `signoff run signoff/comparator.toml` | SIGNOFF PASS: DRC clean, LVS matched; offset under the ramp's 25 uV step at tt and ss_cold and 0.050 mV at ff_hot; decision 2.52, 3.75 and 2.02 ns (schematic 1.02, 1.49 and 0.80 ns); no wrong decision; 3,774 um2 |
| F4 | F3 with its planted fault (`tests/faults/comparator_xp_spur.patch`), first on a copy by hand, then by the configuration's own faults check | offset 25 to 31 mV, wrong decisions 90 to 102: caught by comparator_offset. faults 1 of 1 in 141 s |
| F5 | `benches/blocks/caps.sp` at tt on integrator 1's schematic and on its extracted netlist | schematic: Cs1 3.99976 pF, Cf1 15.9990 pF, parasitic 0.019 pF; extracted: 4.19313, 16.7498 and 0.2155 pF, Cs1/Cf1 0.25034 |
| F6 | `signoff sim signoff/kauvet.toml noise --corner tt`, OTA2 and integrator 1 extracted as well | 5.498 uVrms, chopped 4.025 uVrms, Cs1 read as 4.193 pF; 26 s |
| F7 | the modulator deck at tt cut to 120 clocks, OTA1 alone extracted and four extracted, both at once beside other runs | 429.0 and 446.4 s of CPU (+4.1%): 63,150 and 64,175 accepted and 23,418 and 24,132 rejected time points, 303,846 and 305,933 iterations, 3087 and 3247 equations. With OTA1 alone extracted and nothing else running, the same deck took 332 s, 2.7 s a clock |
| F8 | F7's four-extracted deck with maxord=2, maxord=3 and itl4=30, beside each other | maxord=2 and itl4=30: the default's iterations and points exactly; maxord=3: 0.5% more iterations. Not kept |
| E4 | the clockgen deck at ss_cold at reltol 1e-3; then with 50 or 200 fF on q and qb; then with the supply's 1 ohm cut to 1 uohm | 1, 9 and 1 wrong decisions of 19 (`doc/failures/latch-hold-integration.md`) |
| C18 | `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of 3b7b179, from 09:23 to 11:51, with nothing else running | exit 0 in 147.6 min (8857 s), against 114.1 min for C17. SIGNOFF PASS for ota1 (spec 358 s), ota2 (spec 24 s), integrator1 (spec 8 s), comparator (spec 65 s, faults 1 of 1 in 75 s) and kauvet: spec 54 of 54 in 7766 s (C17: 6120 s), faults 5 of 5 caught in 930 s (C17: 565 s), goal trim_cover_sigma 20.405; pytest 267 passed; `signoff/pending` empty. Each whole-modulator run took 35 to 42 minutes with eight runs at once (C17: 26 to 30), each offset run 19 to 20 minutes at the corners and 13 to 16 for the mismatch samples, each model_agreement run 33 to 42, sndr 6, ota1_loop 2.5 to 3.9, clockgen 2, noise and ota2_loop under a minute; the planted calmux fault 15.4 minutes. Its figures were not yet copied into the README and the datasheet, which keep C17's |
| S1 | F7's 120-clock deck at tt, four extracted and OTA1 alone extracted (the other three blocks from `circuits/`), both at once on an otherwise idle machine, `set num_threads=1` | 496 and 471 s of user time (+5%). Without num_threads=1 ngspice ran two threads (546 and 572 s of user time). The same deck took 332 s alone in F7 on an earlier machine, so part of C18's longer runs may be the machine; a whole-length comparison of C17's and C18's modulator decks side by side was started and stopped after 25 minutes, unfinished, when the session's time ran out |

### Solver pivoting

Runs K1 to K6 were made from the working tree at cc83a76 (K1 also from a checkout of b405827,
the commit of C17) on an 8-core machine of the same kind, set up afresh after S1 and shut down
before C19, with nothing else running but the runs named. User seconds moved by up to 30% with the number of runs sharing the machine, so
the table compares Newton iterations where it can.

| Run | What ran | Figures |
|---|---|---|
| K1 | `signoff sim signoff/kauvet.toml offset --corner tt --samples 0` at cc83a76 (four extracted) and at b405827 (OTA1 alone extracted), both at once | 826 and 502 s of user time (+65%), with 76,762 and 74,343 data rows; held code 32 and trimmed 0.0037205 and 0.0037377 mV in both |
| K2 | the offset deck of K1 cut to 50 clocks (205.3 us), four extracted and with one or all of the three new blocks from `circuits/`, five at once | iterations / time points: four extracted 133,859 / 28,433; comparator schematic 133,676 / 28,409; integrator 1 schematic 99,232 / 28,435; OTA2 schematic 125,833 / 27,344; all three schematic 93,941 / 27,110. The extracted integrator 1 brings 35% more iterations for the same time points |
| K3 | K2's four-extracted deck with integrator 1's extracted capacitors thinned: couplings under 10 fF dropped; none; only those to vss; without the two 0.75 pF fp-outp and fn-outn capacitors; without couplings to vdd, to the control lines, to the clock lines, or to vrefp, vrefn and vcmi | 99,210; 99,353; 98,981; 134,356; 133,685; 99,710; 99,103; 99,029 iterations. No single group of capacitors is the cause |
| K4 | K2's decks on Sparse 1.3 instead of KLU, and K2's four-extracted deck with integrator 1 moved to the end of the netlist | Sparse: 98,840 iterations four extracted, 99,185 with integrator 1 schematic. KLU with integrator 1 last: 133,859, unchanged |
| K5 | K2's four-extracted deck on KLU with `pivrel=0.1`, and with `pivtol=1e-10 pivrel=0.5`; the modulator deck cut to 54 clocks at tt, four extracted, at the default, with `pivrel=0.1`, and with integrator 1 schematic | offset deck: 98,744 and 98,833 iterations. Modulator deck: 106,572, 106,590 and 107,100: it shows no such loss, and is left at the default |
| K6 | `signoff sim signoff/kauvet.toml offset --corner tt` and `--corner ss_cold`, four extracted, `pivrel=0.1` in the deck, both at once | 675 s of user time at tt (K1: 826) and 678 s at ss_cold. tt: trimmed 0.0037206, chopped 0.0044787, after chop 0.0037257 mV, half range 8.4584 mV, held 32, 9 state B pulses, equal to K1 in 4 to 5 digits; ss_cold: 0.0026188, 0.003874, 0.0026263 mV, 8.0948 mV, held 32. Still about 35% over C17's offset run. Kept in `benches/offset.sp` |

Four whole-length (180-clock) offset decks, four extracted with `pivrel=0.1`, on Sparse, with
integrator 1 schematic, and that with `pivrel=0.1`, were running when the machine was shut
down; their figures were lost and are not in this table.

The bench time-outs in `signoff/kauvet.toml` were raised after C18, whose slowest runs came
within 7% of the old ones: to at least 1.8 times the longest run of each bench in C18 (modulator
75 minutes, model_agreement 90, offset 60, sndr 30, ota1_loop 15, clockgen 8).

### CI with four blocks extracted

C19 is the whole of CI on a clean clone of 2ad03f8; its figures were the README's and the
datasheet's until C21. Runs W1 to W7 were made on the same machine from copies of C19's tt modulator
deck (344 clocks, `build/signoff/kauvet/spec/modulator/tt/run.sp` with its `cells.spice`), run
by `ngspice -b` under `/usr/bin/time`, one thread each; "OTA1 alone" means OTA2, integrator 1
and the comparator from `circuits/` in that `cells.spice`. The commits after 2ad03f8 change
only the documents, the plots, two plot titles and the Makefile's messages and comments; no
whole CI run was made on them, and pytest passed on them (267).

| Run | What ran | Figures |
|---|---|---|
| C19 | `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of 2ad03f8, from 18:00 to 20:30, with W1 to W3 beside it from 19:40 (when six of its runs were left, on five to six cores) and W4 and W5 from 20:22 (during the planted faults) | exit 0 in 150.1 min (9004 s). SIGNOFF PASS for ota1 (spec 356 s), ota2 (spec 17 s), integrator1 (spec 5 s), comparator (spec 46 s, faults 1 of 1 in 49 s) and kauvet: spec 54 of 54 in 8370 s (C18: 7766 s), faults 5 of 5 caught in 517 s (C18: 930 s), goal trim_cover_sigma 20.405; pytest 267 passed; `signoff/pending` empty. ngspice time of each run, eight at once: unchopped modulator 35 to 37 minutes (6.1 to 6.4 s a clock), chopped modulator and mode change 42 to 47 (with W1 to W3 beside them), model_agreement 38 to 48 with its block simulations, offset 10 to 15 (C18: 13 to 20), sndr 8 to 9, ota1_loop 3.6 to 5.7, clockgen 2 to 3, logic_flow 1.4, noise, ota2_loop and capmatch under a minute |
| W1 | the deck, four extracted, beside C19's last runs (seven to eight processes on the 8 cores) | 2242 s of user time, 6.5 s a clock |
| W2 | W1 with `.options pivrel=0.1`, beside W1 | 2247 s: no gain on this deck, as in K5; not kept |
| W3 | W1 with OTA1 alone extracted, beside W1 | 2008 s, 5.8 s a clock: the four extracted blocks cost 11.6% more |
| W4 | W1 with `rusage all`, beside W5 only | 1483 s of user time (4.3 s a clock), 24.8 minutes; 1,109,269 transient iterations, 230,546 accepted and 90,338 rejected time points, 3247 equations; 1043 s of the 1486 s analysis in matrix load. The same deck took 51% more CPU in W1, with seven runs beside it, than here with one |
| W5 | W4 on Sparse 1.3 (no `klu`), beside W4 | 1,109,504 iterations and 230,568 accepted points, 2018 s (+36%): KLU stays |
| W6 | W4 cut to 120 clocks, four extracted, alone on the idle machine | 471.6 s of user time, 3.93 s a clock; 305,679 iterations, 64,161 accepted and 24,100 rejected points |
| W7 | W6 with OTA1 alone extracted, alone on the idle machine | 436.3 s of user time, 3.64 s a clock; 303,857 iterations, 62,919 accepted and 23,544 rejected points |

On this machine the four extracted blocks cost 8.1% a clock more than OTA1 alone with
nothing else running (W6 against W7: 3.93 against 3.64 s a clock) and 11.6% in a full run
with seven others beside it (W1 against W3). Most of C19's growth over C17 (114 minutes) is
elsewhere: the same run takes half as long again with seven others beside it as with one (W1
against W4), and F7, on an earlier machine, took 332 s for the OTA1-alone 120-clock deck where
W7 takes 436 s here. C19 took 150 minutes against the landing check's limit of 7200 s; at
C17's ratio of the landing machine to this one (6583 to 6843 s) it would need about 8700 s
there.

### Merged unit transistors

OTA1 and OTA2 are drawn in unit transistors, and Magic lists one instance a unit: 237 in OTA1
for 86 distinct devices, 58 in OTA2 for 36. From b7f3902 on, the whole modulator's
configuration simulates both blocks from Magic's extraction (through `signoff extract` on each
block's own configuration) with the units that share model, size and the net of every terminal
merged into one instance with m and mult equal to their count, and the 12 shorted dummies
dropped (`kauvet/parallel.py`, `layout/reduced.mk`). Run Y1 is W6's 120-clock deck, Y2 the same
deck with OTA1 and OTA2 as `make layout` now writes them, both at once on an otherwise idle
machine after C21, each with `set num_threads=1` in its folder, by `ngspice -b` under
`/usr/bin/time`; Y0 is an earlier pair of the same kind.

| Run | What ran | Figures |
|---|---|---|
| Y0 | a first cut of the merge, Y1's deck with its whole `cells.spice` reduced by a script that also merged units listed with drain and source the other way round and took the comparator's two shorted dummies out (357 transistors), beside a copy of Y1 | 219.3 against 376.9 s of user time (-41.8%), the same iterations and time points, every waveform within 4.2 mV. Not kept: swapped units lean on the model being symmetric, so `kauvet/parallel.py` leaves them apart |
| Y1 | W6's deck, four extracted as `signoff` extracts them | 355.2 s of user time, 2.96 s a clock; 305,805 iterations, 64,175 accepted and 24,132 rejected points, 3247 equations; power 151.789 uW |
| Y2 | Y1 with its OTA1 and OTA2 taken from `build/reduced/` (549 transistors as 376) | 235.9 s of user time (-33.6%), 1.97 s a clock; 305,826 iterations, 64,170 accepted and 24,127 rejected points, 2382 equations; power 151.789 uW. Against Y1 on a common grid of 20,000 instants: out2p and out2n within 0.46 mV at the switching edges (rms 14 uV), out1p and out1n within 0.21 mV (rms 4.5 uV), every other saved waveform within 0.2 mV; the same bits and trim word |
| Y3 | `signoff sim signoff/kauvet.toml ota1_loop --corner tt` on the merged OTA1 | pm_ota1 68.983 deg, pm_cm_ota1 55.772, state B 68.902 and 55.772 (C19 at tt: 69.0, 55.8, 68.9, 55.8) |
| Y4 | `signoff sim signoff/kauvet.toml ota2_loop --corner tt` on the merged OTA2 | pm_ota2 80.816 deg, pm_cm_ota2 82.813 (C19 at tt: 80.8, 82.8) |
| C21 | `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of b7f3902, from 01:06 to 02:30, with nothing else running | exit 0 in 84.2 min (5050 s; C19: 9004 s). SIGNOFF PASS for ota1 (spec 377 s), ota2 (spec 18 s), integrator1 (spec 6 s), comparator (spec 55 s, faults 1 of 1 in 62 s) and kauvet: spec 54 of 54 in 4613 s (C19: 8370 s), faults 5 of 5 caught in 304 s, goal trim_cover_sigma 13.966; pytest 277 passed; `signoff/pending` empty. Minutes of each run, from its folder's file times, eight at once (eleven in the first ten minutes, while the block configurations ran beside kauvet): unchopped modulator 25 to 28 (4.5 s a clock at tt), chopped modulator and mode change 19 to 22 (five runs on the 8 cores, at the end), model_agreement 20 to 27 with its block simulations, offset 6.7 to 11.8, sndr 4.2 to 4.3, clockgen 1.7 to 1.8, logic_flow 1.6, ota1_loop 0.7 to 0.9, noise, ota2_loop and capmatch under 0.2. Figures equal to C19's where no mismatch enters, to the digits that the README gives, but for sndr (96.19, 96.77, 95.55 against 96.20, 96.78, 95.56 dB; chopped 98.42, 99.28, 97.45 against 98.43, 99.38, 97.40) and the model's in-band noise (5.98 against 5.97 uVrms at ff_hot; chopped 4.24, 3.83, 4.73 against 4.22, 3.79, 4.75); pm_ota1 on the merged OTA1 equals the ota1 configuration's on Magic's own extraction in all six digits at every corner. The mismatch samples are new draws: trimmed -0.173 to +0.142 mV (chopped -0.113 to +0.250), untrimmed sigma 0.596 mV (C19: 0.414), trim half range 8.33 mV |
| Y5 | 400 ngspice runs of one deck, `.option seed=1` to `400` with the kit's mismatch on (MC_MM_SWITCH=1), each holding 8 units of OTA1's input-pair pfet (w 25, l 1) and 32 of its DAC's nfet (w 1, l 8) beside one instance of each with m and mult 8 and 32, in weak inversion; `op`, drain currents | spread (standard deviation over mean) of the 8 units together 0.744%, of their merged instance 0.714%; of the 32 units 0.437%, of theirs 0.455%; each within the 3.5% sampling error of a spread from 400 runs, where a merged instance without mult would show 2.8 and 5.7 times the units' spread |
| Y6 | `signoff sim signoff/kauvet.toml modulator --corner tt` (what `make modulator` runs: the unchopped, chopped and mode-change transients at tt, three at once), alone on the machine after C21 and Y5 | 16.9 minutes, 2981 s of user time for the three (2.9 s a clock each); convert 6.25, 6.25 and 0.78 mV, 0 late bits, cal_clocks 75.75, power 151.9 uW chopped, as in C21 |
| C22 | `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of 9782656 (C21's circuits and benches, with the documents of C21), from 03:05 to 04:22, with nothing else running | exit 0 in 76.7 min (4605 s). SIGNOFF PASS for ota1 (spec 377 s), ota2 (18 s), integrator1 (7 s), comparator (spec 48 s, faults 1 of 1 in 55 s) and kauvet: spec 54 of 54 in 4146 s, faults 5 of 5 in 326 s, trim_cover_sigma 13.966; pytest 277 passed; `signoff/pending` empty. Every figure of `values.csv` that was compared (convert, power, offset with and without mismatch, noise, sndr, model_agreement, pm_ota1, strobe width) equals C21's |

With the merge, C21 took 84 minutes where C19 took 150, and the whole modulator's 120-clock
deck costs 1.97 s a clock against 2.96 s before it (Y2 against Y1). The run order is `signoff`'s: the chopped
modulator runs start after the nine model_agreement runs, so for the last 20 minutes of the
spec three of the eight cores are idle.

## The chopper's divider

Runs D1 to D5 and E1 to E3 were made from the working tree after commit 476372a on this machine. "Extracted"
means OTA1 from `build/layout/ota1.gds` and every other block schematic.

| Run | What ran | Figures |
|---|---|---|
| C15 | `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone made between 05196b3 and 476372a, with runs of this list beside it | offset at tt: trimmed 0.0037, chopped 0.0045, after chop 0.0037 mV, trim half range 8.458 mV; ff_hot 0.0045, 0.0050, 0.0045 mV, 8.72 mV; ss_cold 0.0026, 0.0040, 0.0026 mV, 8.095 mV, but 15 chopper pulses in a 16-clock segment (`doc/failures/chopper-divider-second-toggle.md`); mismatch samples 1 to 12 trimmed at most 0.18 mV, chopped at most 0.11 mV. Stopped by hand before the end |
| C15b | the same on a clean clone of 476372a | `signoff run signoff/ota1.toml` SIGNOFF PASS; pytest 250 passed. Stopped by hand at 37 minutes, with 14 to 22 processes on the 8 cores, to free the machine |
| D1 | a copy of the clockgen bench's deck at ss_cold with cal held high and cal_done raised by a source, as in the offset bench, old divider | the divider changed state twice in 3 of the 29 clocks after cal_done |
| D2 | D1 with the slave of the divider on its own clock, at tt, ss_cold and ff_hot | one change in each of the 49 clocks after cal_done at every corner |
| D3 | the clockgen deck of `signoff sim signoff/kauvet.toml clockgen --corner C`, C = tt, ss_cold, ff_hot, new divider, run by hand and read by `benches/clockgen_post.py` | chop_after_phase2 0.719, 1.188 and 0.496 ns; chop_before_phase1 13.75, 25.59 and 8.80 ns; strobe rows as before (6 calibration pulses, none missed or wrong) |
| D4 | D3 at tt with `tests/faults/chopper_reset_missing.patch` on a copy | chop_left_in_b 1: the fault is caught |
| D5 | `signoff sim signoff/kauvet.toml offset --corner C --samples 0`, C = tt, ss_cold, ff_hot, three at once, extracted, new divider | held code 32 at each; trimmed 0.0037, 0.0026 and 0.0045 mV; chopped 0.0045, 0.0039 and 0.0050 mV; after chop 0.0037, 0.0026 and 0.0045 mV; 9 state B pulses each, the first eight 0.998 of a clock long and the last cut by chop's fall at 0.486; 7.3 minutes wall at ss_cold |
| C16 | `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of e9cd0a9, from 00:41 to 02:51, with E1 to E3 beside it for about 50 minutes | SIGNOFF PASS for ota1 (spec 251 s); pytest 257 passed; kauvet SIGNOFF FAIL: spec 51 of 54 items in 7193 s, the three flow rows gave no value (`doc/failures/flow-under-parallel-make.md`); faults 5 of 5 caught in 466 s. Every other row met; chop_missed 0 in all seven modulator runs, convert 6.25 mV in the four chopped runs. Its wall time is not that of CI alone |
| E1 | the tt, ss_cold and ff_hot modulator decks of C16 cut to 160 clocks with `bypass=1`, and the tt deck as it was, four at once beside C16 | the unchanged deck gave C16's bits to the last of 75 decisions compared: 92,761 accepted and 35,389 rejected time points, 451,553 iterations, 80% of 1850 s of CPU in device evaluation. With bypass the bits differ from the first decision on at every corner, for 10% less CPU. Not kept |
| E2 | the decks of E1 with `reltol=1e-3`, three at once beside C16 | 62,463 accepted time points at tt (33% fewer), 927 s of CPU; late bit changes 0 and held code 32 at every corner in 75 decisions; tt's bits equal C16's for 67 decisions. Not kept: the SR latch in hold needs reltol 3e-4 (`doc/failures/latch-hold-integration.md`) |
| E3 | `MAKEFLAGS="-j2 --output-sync=line" bash flow/run.sh`, on a copy with the old script and then with the fix | the old script failed as in C16; the fixed one ran the flow to its end |
| C17 | `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of b405827, from 02:56 to 04:50, with nothing else running but the reading of its logs and two plots | exit 0 in 114.1 min (6843 s). SIGNOFF PASS for ota1 (spec 335 s) and kauvet: spec 54 of 54 in 6120 s, faults 5 of 5 caught in 565 s; pytest 257 passed; `signoff/pending` empty. Its figures are the README's and the datasheet's. The whole-modulator runs took 26 to 30 minutes each with eight runs at once, and the last four (the chopped runs, which start after the nine model_agreement runs) ran from 04:09 to about 04:33 with three cores idle |

## CI time after the chopped mode

The landing check of 05196b3 stopped at its limit of 7200 s just after the specification part
of `signoff/kauvet.toml` had finished, before the planted faults. Runs T1 to T11 looked for the
time. Each ran from the working tree after 05196b3 on this machine, with other runs of this
list beside it where the table says so. "Extracted" means OTA1 from `build/layout/ota1.gds`.

| Run | What ran | Figures |
|---|---|---|
| T1 | the modulator deck of `signoff sim signoff/kauvet.toml modulator --corner tt` cut to 120 clocks, extracted, beside three whole modulator runs | 450 s of CPU; 62,639 accepted and 23,352 rejected time points, 3.5 iterations each, 70% of the time in device evaluation. 380 points a clock in calibration and 740 while converting, most of them within 4 ns of the phase edges |
| T2 | T1 with `set xtrtol=7` | 263 s; bits differ from the first conversion clocks on |
| T3 | `signoff sim signoff/kauvet.toml clockgen --corner tt,ss_cold,ff_hot` with `set xtrtol=7` | wrong decisions 1, 4 and 0 of 19; the chopper missed 4 and 13 of its changes at tt and ss_cold. Not kept |
| T4 | T1 with `bypass=1`, beside T1 again | 484 s against 607 s; the same bits but for one tie at the first decision after the integrators' reset |
| T5 | `signoff sim signoff/kauvet.toml clockgen --corner tt,ss_cold,ff_hot` with `bypass=1` | every figure as without it |
| T6 | `signoff sim signoff/kauvet.toml sndr --corner tt` with `bypass=1` | the block simulation failed: the staircase transfer of an OTA did not rise throughout. Bypass is not kept |
| T7 | `signoff sim signoff/kauvet.toml ota1_loop --corner tt,ss_cold,ff_hot --at state_b=0,1`, extracted, with `rshunt=1e14` on the sparse solver; before it the same with abstol 1e-11, and single decks with gmin 1e-11, KLU and bypass | pm_ota1 68.04 to 68.98 deg and pm_cm_ota1 53.88 to 56.44 deg in all six; abstol 1e-11 stalled at ss_cold in state A, gmin 1e-11 at 68 us, and bypass ran away at tt |
| T8 | T1 with `itl4=30` | the same time points, no gain |
| T9 | the modulator deck cut to 100 clocks, extracted, alone on the machine, at 05196b3 and at d5abdec (before the chopper) | 349 s and 308 s of CPU, 47,805 and 47,451 accepted points: the chopper's switches and the larger XM10 and XM11 cost 13% a clock |
| T10 | the offset deck at tt with a proportional term added to the servo's integrator (0.5, 1 and 2 thousandths of the output), and with 12-clock segments proportional terms of 0.02 and 0.08 with a faster integrator, and 0.08 alone | every proportional term made the servo ring or stick; the integrator alone stays |
| T11 | `signoff sim signoff/kauvet.toml sndr --corner tt`, both modes printed by one run | held code 32, sndr 96.06 dB, chopped 98.28 dB (X8: 98.28), noise 5.638 and 4.29 uVrms |

## Chopped mode

Runs X1 to X9 were made from the working tree between commits 5ed9463 and 5dbcfc1, each in its
own run folder, with two helpers' runs on the same machine. "Extracted" means OTA1 from
`build/layout/ota1.gds` and every other block schematic.

| Run | What ran | Figures |
|---|---|---|
| X1 | `signoff sim signoff/kauvet.toml modulator --corner tt --schematic --at chop=1`, first chopper clock (NOR reset, 2 um gate switches) | convert 6.25 mV, cal_clocks 75.75, power 151.2 uW, startup 4.95, late bit changes 0, held code 32 |
| X2 | `signoff sim signoff/kauvet.toml clockgen --corner tt --schematic`, first chopper clock | no change in calibration, one a clock while running, state A after chop fell, but chb rose in phase 1 of the clock of cal_done (`doc/failures/chopper-reset-release.md`) |
| X3 | X2 after the fix, then at ss_cold and ff_hot | chop_after_phase2 0.66 ns (tt), chop_before_phase1 13.8, 25.7 and 8.8 ns, no missed clock, state A after chop fell; with `tests/faults/chopper_reset_missing.patch` on a copy, chopper_reset 1 |
| X4 | `signoff sim signoff/kauvet.toml ota1_loop --corner tt,ss_cold,ff_hot --at state_b=0,1`, extracted, 2 um gate switches, KLU | pm_ota1 68.1 to 68.8 deg in both states, pm_cm_ota1 53.8 to 56.5 deg |
| X5 | `signoff sim signoff/kauvet.toml noise --corner tt,ss_cold,ff_hot`, extracted, 2 um gate switches | unchopped 5.61, 5.25 and 6.06 uVrms; chopped estimate 4.17, 3.79 and 4.68 uVrms |
| X6 | `signoff sim signoff/kauvet.toml offset --corner tt --samples 0`, extracted, 2 um gate switches | held code 32; held 0.0037, chopped 0.0042, after chop 0.0036 mV; 16 chopper pulses in the chopped segment; trim half range 8.38 mV |
| X7 | `signoff sim signoff/kauvet.toml modulator --corner tt --at chop=2`, extracted, 2 um gate switches | mode change: convert 6.25 mV, late bit changes 0, power 151.6 uW |
| X8 | `signoff sim signoff/kauvet.toml sndr --corner tt,ss_cold,ff_hot --at chop=0,1`, extracted, 2 um gate switches at ss_cold and ff_hot, 3 um at tt (rerun alone) | unchopped 96.10 (tt), 96.67 and 95.33 dB; chopped 98.28, 99.14 and 97.16 dB; model in-band noise 5.25 to 6.13 and 3.89 to 4.90 uVrms |
| X9 | a DC operating point of one switch at ss, 0 C, 1.62 V | 2/0.15 at 0.45 V: 0.98 kohm; 3/0.15: 0.63 kohm; 4/0.15 at 0.32 V: 0.33 kohm |
| C14 | `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of 5dbcfc1 beside this checkout, alone but for the reading of its logs | SIGNOFF PASS for ota1; kauvet spec ERROR after 92 min, 43 of 48 items: sndr, sndr_chopped and model_agreement stopped at ss_cold in the block simulation (`doc/failures/overshoot-step-tail.md`), and ota1_loop stalled at ss_cold in state B (timestep too small on cellh, 3.9 us into the settling transient). Every other row met: convert 0.78 to 6.25 mV in both modes, mode change 0.78 mV, late bit changes 0, offset_trimmed_mc worst 0.186 mV, offset_trimmed_chopped_mc worst 0.192 mV (mean 0.057), offset_after_chop_mc worst 0.188 mV, untrimmed sigma 0.284 mV, noise 5.22 to 6.04 uVrms and chopped 3.75 to 4.66 uVrms, pm_ota1 68.1 to 69.0 deg, cap_match 0.338, 0.080, 0.044 %, chopper rows met |

The ota1_loop deck with 3 um gate switches stalled under KLU at ff_hot (alone, past its
5-minute limit) and ran with the sparse solver in 100 s at ff_hot and about 2 minutes at tt and
ss_cold with three runs at once (68.2, 69.0 and 68.9 degrees). That deck keeps the sparse solver.

## Decisions that hold, the centred trim and run time

Runs D1 to D13 were made from the working tree between commits 77dd7c8 and c5c00e5, each with
an `--out` folder or a run folder of its own, on this machine with 8 cores and one thread per
ngspice process. "Extracted" means OTA1 from `build/layout/ota1.gds` and every other block
schematic. Wall times are under the load of the other runs named.

| Run | What ran | Figures |
|---|---|---|
| D1 | `signoff sim signoff/kauvet.toml clockgen --corner C --schematic`, C = tt, ss_cold, ff_hot, with a strobe pulse of about 150 ns from the falling clock edge | 6 pulses in the search, one a clock while converting, widths 138, 257 and 85 ns |
| D2 | `signoff sim signoff/kauvet.toml modulator --corner tt --schematic` with that pulse, Sparse, reltol 1e-3 | late bit changes 0, but out1 peak 546 mV against 373 before, and out2 swinging to 1.2 V differential |
| D3 | the extracted modulator deck at every corner with that pulse, KLU and `set xtrtol=7` | late bit changes 2, 2 and 3; out1 peak 624, 568 and 608 mV |
| D4 | the schematic modulator deck at tt, 95 clocks, KLU and trtol 7, every comparator node saved and no resampling | the bit correct at the decision and then changed 110 to 137 ns into phase 2 in 6 of 15 clocks, with the StrongARM's latched outputs swapped within one time step (7.8 ns) as integrator 2 slewed at its inputs |
| D5 | the clockgen bench with a 20 mV input changing sign each clock and the pulse ended by phi2, then by a squared phi2, then also with the self-timed StrongARM, reltol 1e-3 | wrong bits in 19 clocks at tt and ss_cold: 6 and 11, then 0 and 1 (the StrongARM swapped while latched), then 0 and 1 (the SR latch swapped in hold, nothing else moving) |
| D6 | D5's deck with the final comparator at ss_cold under five integration settings, alone on the machine but for D7 | late changes of the bit in 19 clocks (CPU s): reltol 1e-3 2 (57), gmin 1e-10 5 (54), trtol 7 20 (39), reltol 3e-4 0 (66), reltol 1e-4 0 (85) |
| D7 | `signoff sim signoff/kauvet.toml clockgen --corner C`, C = tt, ss_cold, ff_hot, final circuit, reltol 3e-4 | see the table below |
| D8 | the extracted modulator at every corner, final comparator, KLU, reltol 3e-4 (the first stacked-core layout without the last compaction of the groups) | see the table below |
| D9 | D8's deck at ff_hot with reltol 1e-4 | see the table below |
| D10 | D8's deck at tt with reltol 1e-3 | late bit changes 0, convert 0.78 mV, circuit error +0.122 mV, DAC share +0.016%, fit residual 0.014 mV, held code 32, 2.62 s of CPU a clock with seven other runs |
| D11 | `signoff sim signoff/kauvet.toml offset --corner tt --samples 0`, extracted, final layout; the same deck again with integrator 2 and OTA2 taken out of a copy of the top level | held code 32 in both; trimmed offset 0.0042 mV with them and 0.046 mV without; 445 and 390 s of CPU |
| D12 | `signoff sim signoff/kauvet.toml model_agreement --corner tt --at vin=0.4` (its transistor run), then its block simulations and model by hand | held code 32, transistor and model means both 0.4375, error 0% FS |

The clockgen bench at every corner (D7):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| strobe pulses in the search | 6 | 6 | 6 |
| clocks while converting without exactly one pulse, of 19 | 0 | 0 | 0 |
| wrong bits with a 20 mV input, of 19 | 0 | 0 | 0 |
| pulse width, ns | 10.3 to 15.7 | 19.5 to 28.7 | 6.6 to 10.3 |
| pulse end after s2 rises, ns | -0.006 | +0.025 | +0.025 |

The whole modulator on the extracted core (D8, and D9 at reltol 1e-4):

| Figure | tt | ss_cold | ff_hot | ff_hot, reltol 1e-4 |
|---|---|---|---|---|
| late bit changes | 0 | 0 | 0 | 0 |
| held code | 32 | 32 | 32 | 32 |
| conversion error, mV | 6.25 | 0.78 | 0.78 | 6.25 |
| circuit error, mV | +0.036 | -0.0001 | +0.020 | -0.007 |
| DAC share error, % | -0.004 | -0.008 | -0.009 | -0.014 |
| fit residual, mV | 0.005 | 0.004 | 0.005 | 0.0025 |
| start-up, clocks | 3.95 | 1.95 | 4.95 | 4.95 |
| out1 peak, mV | 376 | 382 | 401 | 401 |
| power, uW | 151.4 | 135.3 | 170.1 | 170.1 |

At ff_hot the two accurate settings differ by the window's end state alone (0.78 against 6.25
mV, one bit), and the circuit errors and DAC shares agree within 0.03 mV and 0.006%, the
run-to-run spread that L5 and L6 showed before. Against C6 the circuit error fell from -0.22
mV to under 0.04 mV and the fit residual from 0.026 to 0.005 mV, because no bit changes under
the DAC switches any more.

D11 shows that the offset bench needs integrator 2 beside OTA1 even though cal holds its
switches open: without it the trimmed offset at the same held word moved by 0.04 mV, for 12%
less CPU, so the bench keeps the whole analog top level.

| Run | Command | Wall time | Result |
|---|---|---|---|
| C9 | `HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone of commit e761b7d, with `make crossings`' two parts running beside it for its first 85 minutes | 96.8 min (5808 s) | pytest 196 passed. `signoff/ota1.toml`: SIGNOFF PASS (DRC, LVS, extraction, spec 120 s, pm_ota1 73.4, 73.9 and 72.8 deg). `signoff/kauvet.toml`: SIGNOFF PASS, spec 27 of 27 in 81.4 min, faults 4 of 4 caught in 12.6 min, goal trim_cover_sigma 22.77. Exit 0, `signoff/pending` empty. |

In C9 every modulator corner showed no late bit change and held code 32. The 16 mismatch
samples held codes 30 to 34, with signed trimmed offsets from -0.057 to +0.230 mV, a mean of
+0.043 mV and a worst magnitude of 0.230 mV (sample 1), against an LSB of about 0.29 mV; the
untrimmed sigma was 0.403 mV and the mean half range 9.18 mV. model_agreement read 0 or 0.98%
FS (one bit) at all nine points, with held code 32 in each of its own calibrations. The
commits after e761b7d change documents, plots and records, the calibration plot's reader and
one shared helper of the placer tests; pytest on the last commit passes (196 tests).

### Lost logic outputs, after C9

| Run | What ran | Figures |
|---|---|---|
| C10 | CI on commit 23f249f, as the landing check ran it (its record, not a run made here) | exit 2 after 4921 s: `offset_trimmed_mc` 0.594 mV at sample 6, 2 of 16 samples outside 0.5 mV; every other part passed |
| D14 | `CI=true bash .ci/run` in a fresh clone of 23f249f in /work/kauvet-ci, ended with the last session after the first offset samples | samples 1 to 7 held codes 36, 36, 36, 9, 9, 36 and 36 (C9: 34, 30, 34, 31, 31, 31, 33), trimmed up to 6.4 mV; the three corners equal to C9 |
| D15 | D14's sample-4 deck run twice by hand with ngspice in two folders, then with its paths changed to C9's folder, then in D14's folder with `MALLOC_PERTURB_=165` | the first two: the same wrong path, 32, 0, 8, 12, 8, 9; the last two: waveforms byte for byte equal to C9's, path 32, 16, 24, 28, 30, 31 |
| D16 | D14's deck under valgrind for 15 us | one fault only, in d_cosim: a comparison that depends on event memory made by realloc and never initialised (19 errors from 2 contexts) |
| D17 | `signoff sim signoff/kauvet.toml offset --corner tt` through make, in a fresh clone of f239fa4 in D14's folder | all 17 results (tt and the 16 samples) equal to C9's in every printed digit; worst 0.2299 mV |
| C11 | `HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone of 57b65ec in D14's folder, alone on the machine | 86.1 min (5167 s). pytest 203 passed. `signoff/ota1.toml`: SIGNOFF PASS. `signoff/kauvet.toml`: SIGNOFF PASS, spec 27 of 27 in 68.3 min, faults 4 of 4 in 14.9 min, goal trim_cover_sigma 22.771. Exit 0, `signoff/pending` empty. Every figure that the benches printed equals C9's, and the modulator bench now also prints search_code = 32 at each corner. |
| C12 | `HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone of 99913ba in D14's folder, alone on the machine | 68.7 min (4121 s). pytest 204 passed. `signoff/ota1.toml`: SIGNOFF PASS. `signoff/kauvet.toml`: SIGNOFF PASS, spec 27 of 27 in 54.6 min, faults 4 of 4 in 12.1 min, goal trim_cover_sigma 22.771. Exit 0, `signoff/pending` empty. The figures read from its log and report (offset samples, worst 0.2299 mV at sample 1, untrimmed sigma 0.4031 mV, noise 5.578 to 6.534 uVrms, SNDR 94.69 to 96.09 dB) equal those recorded for C9 and C11; the other figures were not compared. |

The cause and the fix are in `doc/failures/cosim-lost-output.md`. C9's results stand: D17,
C11 and C12 give them again in the folder that failed.

The crossings ran as `python3 benches/crossings.py modulator` and `python3 benches/crossings.py
offset sndr` on the circuit of e761b7d, beside C9 (`runs/crossings-modulator.md`,
`runs/crossings-offset-sndr.md`). late_bit_changes is 0 and the held code 32 at all five
crossings, the circuit error is under 0.05 mV, the trimmed offset under 0.005 mV and the SNDR
95.14 to 95.75 dB. The earlier records of the crossings, made on the circuit before the
strobe and trim changes, were removed.

### Time levers

Each lever was measured on the modulator deck at tt, cut to 100 clocks from reset (about 80
of them calibration), one ngspice process alone on the machine, gear in every row, with the
final circuits and the final extracted core (runs D13). CPU time is user time from
`/usr/bin/time`.

| Setting | CPU a clock | Bits against the row above it |
|---|---|---|
| extracted OTA1, Sparse 1.3, reltol 1e-3 (the setting of C6) | 2.37 s | |
| extracted, KLU, reltol 1e-3 | 1.72 s | the same, bit for bit, held code 32 |
| extracted, KLU, reltol 3e-4 (kept) | 2.41 s | held code 32; the first decision after the integrators' reset, a tie, and the bits after it differ |
| extracted, KLU, reltol 3e-4, `set xtrtol=7` | 1.51 s | not kept: trtol 7 multiplied the latch flips tenfold in D6 |
| schematic OTA1, KLU, reltol 3e-4 | 1.88 s | another circuit |

KLU saves 27% with the same bits. The tighter reltol that the SR latch in hold needs (D6) costs
40%, so the kept setting is as slow as C6's, and the aim of 1.2 s a clock is missed. The drawn
core costs 28% over the schematic one at the same setting (its fingers are separate devices and
it carries 394 small capacitors). The nodes saved were not measured as a lever; the benches save only what they read. A
capacitance threshold in extraction was not tried, because the extraction belongs to signoff
and a netlist of the project's own would have to be shown equal to it. The d_cosim logic costs through
the trtol of 1 that its XSPICE devices force: with `xtrtol=7` the run took 37% less. The time
of the logic's own evaluations was not measured apart.

The benches were cut instead where a figure did not need a run. model_agreement now runs the
modulator bench's own deck with its calibration (344 clocks, about 76 more than before) and no
forced word, and sndr adds an 86-clock calibration on transistors for its word. The offset bench
keeps integrator 2 and OTA2 (D11).

### Placer and bend

`make bend` measured the bend beside a parallel met2 neighbour at minimum spacing (0.5 um wide
wires, 40 um centre line, 0.14 um apart): 6.491 fF for the straight pair, 6.529 fF for the L
with the neighbour outside the corner and 6.431 fF with it inside, 0.1623 fF/um. A bend
counts as -0.066 um, the mean over both sides. Alone, an L still extracts exactly as the
straight wire does.

`make layout` on the final groups file (dummies, half-LSB unit, bend -0.066 um), from an empty
`build/layout`, twice with the same result:

| Pass | Variables | Constraints | Result | Time |
|---|---|---|---|---|
| 1, blurred, 3 segments a hop | 2333 | 3238 | infeasible | 0.02 s |
| 1, blurred, 4 segments a hop | 4041 | 5471 | 22 bends, optimal, wire 1123.5 um | 0.5 s |
| 2, pass 1's topology | 986 | 2417 | infeasible | 0.02 s |
| 2, free, 4 segments a hop | 3995 | 5426 | 22 bends, optimal, wire 662 um | 2.8 s |
| 3, refined, 1 round | 1292 | 2026 | 22 bends, optimal, wire 662 um | 0.7 s |
| 4, stacked | 1324 | 2089 | groups in 172.9 by 315.7 um, optimal | 0.5 s |

Each pair's reported length now equals the metal drawn plus bends, which the placer checks
before it writes its file: inp/inn 16.002 um (3 bends each), foldp/foldn 188.936 um and
outp/outn 125.336 um (4 bends each). On the groups file of the first stacked layout, the
placer before the fix reported foldp 199.286 um against 197.036 um drawn and outp 147.586
against 145.336 um, a 2.25 um stub counted twice; L12's figures carried the same error.
The fourth pass closes the groups that carry no paired net into one stack. Without it the
solver left them where they fell and the cell grew to 94,954 um2.

## Model, agreement and logic flow

Runs M1 to M8 were made from the working tree after commit ba6e8c4, on the circuits and layout
of C3 with OTA1 extracted, each with an `--out` folder of its own.

| Run | Command | Wall time | Figures |
|---|---|---|---|
| M1 | `signoff sim signoff/kauvet.toml sndr --corner C`, C = tt, ss_cold, ff_hot | about 1.5 min, 3 at once | sndr 95.43, 96.15 and 94.72 dB; model in-band noise 6.06, 5.59 and 6.58 uVrms; OTA1 gain at zero 81.25, 81.31 and 80.99 dB |
| M2 | the transistor run of `model_agreement` alone (its deck, through a temporary command line that skipped the block simulations and the model) at tt, ss_cold and ff_hot and vin = 0, +0.4 and -0.4 V | 14 to 17 min each, 4 at once | transistor means: tt 0.4375, 0 and -0.4375; ss_cold 0.4453, 0 and -0.4453; ff_hot 0.4375, 0 and -0.4453 |
| M3 | the model over 256 clocks from reset with M1's block figures, against M2's bitstreams | seconds | difference 0 or 0.98% FS (one bit) at every point; the bitstreams agree for 0 to 88 clocks before they part |
| M4 | `signoff sim signoff/kauvet.toml model_agreement --corner tt --at vin=0.4`, the whole bench | 24 min, 14 of them the transistor run, beside M2 and M7 | error 0% FS, transistor and model means 0.4375, first 88 bits equal (as in M3) |
| M5 | M1 on a copy of the working tree with `tests/faults/bias_cascode_swapped.patch` applied | about 1.5 min, 3 at once | sndr 74.59, 75.06 and 74.23 dB; OTA1 gain at zero 32.9, 33.0 and 32.9 dB |
| M6 | `signoff sim signoff/kauvet.toml logic_flow` | 84 s | setup slack 1851.25 ns, hold slack 0.162 ns, violations 0 |
| M7 | `python3 benches/crossings.py sndr` | about 4 min | `runs/crossings-sndr.md`: sndr 95.12 to 95.72 dB at the five crossings |
| M8 | `make linearity` and `make spectrum`, rerun at commit c0926bd and its successor with the same figures as the first runs from the working tree | 3.8 and 4.6 min, alone | `runs/linearity.md`, `runs/spectrum.md` and the datasheet's two model plots |

The block simulations take about 30 s of the bench's time, two ngspice processes at a time.

| Run | Command | Wall time | Result |
|---|---|---|---|
| C5 | `HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone of commit ba6e8c4 | not kept here; the issue tracker records 2429 s for its own CI run of that commit | passed, exit 0; the calibration and offset plots drawn from its folders are byte for byte those drawn again from C6's |
| C6 | `HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone of commit 9c9424c, with no other run of this project beside it | 57.0 min (3417 s) | `signoff/ota1.toml`: SIGNOFF PASS (DRC, LVS, extraction, spec 158 s). `signoff/kauvet.toml`: SIGNOFF PASS, spec 22 of 22 in 42.8 min, faults 4 of 4 caught in 10.3 min, goal trim_cover_sigma 20.09. sndr 95.43, 96.15 and 94.72 dB; noise 6.02, 5.58 and 6.53 uVrms; model_agreement 0 or 0.98% FS at all nine points; logic_flow setup 1851.25 ns, hold 0.162 ns, violations 0; pytest 123 passed. Exit 0. `signoff/pending` empty. |
| C7 | `HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone of commit dcb8c84 (C6's circuits, benches and code after the batch-runner change c0926bd), with no other run of this project beside it | 64.6 min (3877 s) | `signoff/ota1.toml`: SIGNOFF PASS (spec 178 s). `signoff/kauvet.toml`: SIGNOFF PASS, spec 22 of 22 in 49.2 min, faults 4 of 4 caught in 11.1 min, goal trim_cover_sigma 20.09. Every figure in `values.csv` equal to C6's to the last digit. Exit 0. |

In C6 the longest benches were model_agreement (24.5 min from its first file to its last, nine
transistor runs of 14 to 17 min), offset (21.4 min, 16 mismatch samples and three corners) and
modulator (15.5 min). The aim of 30 minutes on 8 cores is missed by these three: the nine
transistor runs of model_agreement alone need two rounds of the eight cores.

## Drawn core, gear integration

Runs L1 to L12 were made from the working tree between commits 80df31a and 56daffe, with the
commands shown and `--out` folders of their own. "Schematic" means every block as schematic,
"extracted" means OTA1 extracted from `build/layout/ota1.gds` and the rest schematic.

| Run | Command and netlist | Wall time | Figures |
|---|---|---|---|
| L1 | `signoff sim signoff/kauvet.toml modulator --corner tt`, schematic, tail 200/4, `method=gear` | 16 min, 4 runs at once | convert 6.25 mV, circuit error -0.24 mV, DAC share +0.008%, late bit changes 0, start-up 6.95 clocks |
| L2 | the same at ff_hot | 16 min, 4 at once | convert 0.78 mV, circuit error +0.10 mV, DAC share +0.013%, late bit changes 0, start-up 50.95 clocks (review R21) |
| L3 to L5 | the same at tt, ss_cold and ff_hot, tail 100/2 | under 12 min, 5 at once | start-up 4.95, 3.95 and 4.95 clocks; circuit error -0.34, -0.47 and +0.03 mV; late bit changes 0 |
| L6 | the deck of L5 (ff_hot) rerun by hand with `reltol=1e-4` and the trapezoidal rule in place of gear | 16.4 min alone | start-up 4.95 clocks, late bit changes 0, held code 32, circuit error -0.001 mV (L5 +0.025), DAC share -0.010% (L5 +0.010%), convert 6.25 mV (L5 0.78 mV) |
| L7 | `signoff sim signoff/kauvet.toml offset --corner tt --samples 0`, schematic, tail 200/4, gate-current servo | about 5 min | held code 31, trimmed 0.296 mV, untrimmed +0.0004 mV, half range 9.24 mV |
| L8 | `signoff sim signoff/kauvet.toml ota1_loop ota2_loop --corner tt,ss_cold,ff_hot`, extracted | 2 min | pm_ota1 72.9 to 74.0 deg, pm_cm_ota1 55.3 to 59.3 deg, pm_ota2 81.2 to 81.4 deg, pm_cm_ota2 83.6 to 85.1 deg |
| L9 | `signoff sim signoff/ota1.toml ota1_loop --corner tt,ss_cold,ff_hot`, extracted | 3 min | pm_ota1 72.9 to 74.0 deg |
| L10 | `signoff sim signoff/kauvet.toml modulator --corner C`, C = tt, ss_cold, ff_hot, extracted | 20.8, 23.9 and 21.2 min, 3 at once with the crossings | convert 0.78, 6.25 and 6.25 mV; circuit error -0.22, -0.21 and -0.21 mV; DAC share +0.010, +0.002 and +0.013%; late bit changes 0; start-up 3.95, 1.95 and 4.95 clocks; held code 31 |
| L11 | `signoff sim signoff/kauvet.toml capmatch`, extracted | seconds | in 0.17%, fold 0.09%, out 0.05% |
| L12 | `python -m kauvet.placer build/layout/ota1_groups.txt build/layout/ota1_place.tcl` on the real core, inside `make layout` | 18.6 s | pass 1 (blurred) 10.8 s, pass 2 (placed) 6.4 s, pass 3 (refined) 1.4 s; 22 bends; pair lengths 16.2, 199.55 and 147.85 um |

L1 and L2 were meant to start the comparator's latch with a `.ic` in the bench, but it named a
node that does not exist and was ignored, so they show the latch falling to q low by itself
during the supply ramp. The bench has no `.ic` since. L6 against L5 is the check of the
integration that review R16 asks for: the two accurate settings give the same start-up, no late
bit change, and circuit errors and DAC shares within 0.03 mV and 0.02%. Their conversion errors
differ by the window's end state alone, which is why the bench prints the split.

| Run | Command | Wall time | Result |
|---|---|---|---|
| C3 | `HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone of commit cc4c996 | 56.3 min, with the crossings' four to six runs beside it | `signoff/ota1.toml`: SIGNOFF PASS (DRC, LVS, extraction, pm_ota1 72.9 to 74.0 deg). `signoff/kauvet.toml`: SIGNOFF OPEN, spec 38.3 min, faults 12.3 min with all three caught (logic_bench 2095 failures, cap_match_fold 3.46%, offset_trimmed 8.68 to 9.68 mV), goal trim_cover_sigma 20.1. Exit 0. |

`make crossings` (R1) ran beside C3 on the circuit of cc4c996, in 52.5 minutes for its six runs
through signoff and 17.4 minutes for its four passives runs; its uncommitted changes were
documents and the crossings script. Every crossing met every row that its benches feed
(`runs/crossings.md`). After C3 the input pair got a dummy unit at each end of its row, and run C4
(`HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone of d793faa, beside one
`make modulator`) ran it. DRC and LVS passed, capmatch read 0.05, 0.02 and 0.05%, and pm_ota1
73.0 to 74.0 deg, but at ff_hot the modulator bench showed one late bit change, the latch flip of
review R16 under gear, with start-up at 116.95 clocks, so `signoff/kauvet.toml` ended SIGNOFF
FAIL and `.ci/run` exited 2 after 43.4 minutes (its three faults were all caught). The dummies were taken out again (`doc/failures/gear-flip-with-dummies.md`), and the
circuits and layout scripts of the last commit are those of C3. In a fresh clone of that
commit, `make all`, pytest, `signoff run signoff/ota1.toml` (SIGNOFF PASS) and `signoff sim
signoff/kauvet.toml capmatch noise ota2_loop` at every corner gave C3's figures to the last
digit; the whole of CI was not run again on it.

The README's and the datasheet's figures were those of C3 until the model and logic flow were
built; they are now C6's. C3's modulator figures at every corner equal L10's, and its offset and
capmatch figures equal those of the extracted runs above.

An earlier try of L10 with `abstol=1e-10` added to gear (to get the loop benches through)
showed one late bit change at ff_hot on the extracted core and a start-up of 151.95 clocks, so
that option was dropped (`doc/failures/gear-loop-edges.md`).

The planted faults were tried by hand on copies of the working tree: with
`tests/faults/calmux_crossed.patch` the offset bench at tt held code 63 and read 9.08 mV
trimmed; with `tests/faults/foldn_spur.patch` and `make layout`, capmatch read a fold
difference of 3.46%.

## Before the drawn core

The runs below were the record of the first landing; the notes in doc/failures name the runs
they cite. All ran on the schematic with the trapezoidal rule at reltol 1e-3,
before any block was drawn, on this machine with 8 cores: runs S1 to S3 and S5 to S10 at commit 3846ab1,
S4 at 2a7eba4, C1 at 6d31a1f and C2 at the commit it names. Between 3846ab1 and 2a7eba4 only
documents, the open items and bench time-outs changed. 2a7eba4 repeats the trim DAC's unit
devices in `ota1` where they had been one device with m=, so each unit draws its own mismatch;
without mismatch it moved the offset bench's figures only in far digits (0.00078885 to
0.00078894 mV at tt), but it changed the modulator's bitstream: conversion error 6.05, 6.32
and 15.0 mV at tt, ss_cold and ff_hot in S1 to S3 became 6.16, 6.13 and 7.75 mV in C2, and
start-up at ff_hot 336 clocks became 344. The figures of all other benches in C2 equal those
of S4 to S10, S4 as made again at 2a7eba4.
Each run used one thread per ngspice process and the fixed seeds that `signoff` gives.
Wall times are for one run alone unless the row says otherwise.

| Run | Command (from the project root) | Wall time | Note |
|---|---|---|---|
| S1 | `signoff sim signoff/kauvet.toml modulator --corner ff_hot --samples 0` | 8.2 min | 344 clocks, 1.43 s per clock |
| S2 | `signoff sim signoff/kauvet.toml modulator --corner ss_cold --samples 0` | 7.5 min | 1.30 s per clock |
| S3 | `signoff sim signoff/kauvet.toml modulator --corner tt --samples 0` | 6.6 min | 1.15 s per clock |
| S4 | `signoff sim signoff/kauvet.toml offset --corner tt --samples 16`, at commit 2a7eba4 | 8.2 min | 17 runs, 8 at a time |
| S5 | `signoff sim signoff/kauvet.toml offset --corner ss_cold --samples 0` | 2.8 min | |
| S6 | `signoff sim signoff/kauvet.toml offset --corner ff_hot --samples 0` | 2.5 min | |
| S7 | `signoff sim signoff/kauvet.toml noise --corner C`, C = tt, ss_cold, ff_hot | 4.4 s each | |
| S8 | `signoff sim signoff/kauvet.toml ota1_loop --corner C`, C = tt, ss_cold, ff_hot | 26 s (tt) | |
| S9 | `signoff sim signoff/kauvet.toml ota2_loop --corner C`, C = tt, ss_cold, ff_hot | 7 s (tt) | |
| S10 | `signoff sim signoff/kauvet.toml logic_bench`, then `logic_reset` and `capmatch` | seconds | capmatch fails on the schematic, as it must |
| C2 | `CI=true bash .ci/run` in a fresh clone of commit 3eb92d5 | 14.3 min | SIGNOFF OPEN, exit 0; spec 10.9 min, faults 2.9 min; `doc/modulator_tt.png` is drawn from its tt waveform |
| C1 | `HOME= CI=true bash .ci/run` in a fresh clone of commit 6d31a1f | 12.7 min | SIGNOFF OPEN, exit 0; the least and worst figure of each row in its table match S1 to S10, with S4 as first made at 3846ab1; spec 9.4 min, faults 2.7 min |

## Against the plan's CPU budget

With gear and the extracted core the modulator bench takes 21 to 24 minutes for 344 clocks
when three run at once with other benches (L10), about 3.6 to 4.2 s per clock, three times
the schematic runs with the trapezoidal rule (S1 to S3) and past the plan's 10 to 11 minutes.
Its time-out is 45 minutes. The offset bench took under 10 minutes a corner on the extracted
core with six runs at once; its time-out is 16. The whole of CI with both configurations is in
run C3.
