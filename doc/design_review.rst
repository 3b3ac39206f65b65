Design review
=============

The plan was reviewed before any circuit was designed. Each finding below is a case that
fails under the plan as first written, worked through by hand at the corner where it
bites. The plan was changed for each, and no limit was eased. The last column names the
bench or run that covers it in this repository.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a1 = b1 = a2 = b2 = 0.5, OTA1 must swing 0.53 to 0.65 V per side. At ss_cold
       (VCMO 0.81 V) that is beyond a folded cascode, and the clipped loop misses the
       conversion limit and loses 25 dB of SNDR.
     - serious
     - a1 = b1 = 0.25 (Cf1 = 16 pF), a2 = 0.5, b2 = 0.25 with its own Cd2. OTA1 then swings
       0.26 to 0.38 V per side.
     - ``modulator`` bench at every corner (``convert``, ``out1_peak_mv``); ``sndr``, whose
       model takes each OTA's gain against its output level from a DC staircase.
   * - R2
     - During calibration, integrator 2 and Cs1's DAC switches pump charge into OTA1's
       open-loop outputs, worth 0.3 to 0.65 mV at the input, so the held word ends off.
     - serious
     - ``cal`` holds every input, DAC and sampling switch of both integrators open (the
       clock generator holds ``s1``, ``s2``, ``s1d``, ``s2d`` and the DAC phases), and the
       offset bench calibrates with integrator 2 attached.
     - ``offset`` bench, rows ``offset_trimmed`` and ``offset_trimmed_mc``.
   * - R3
     - A unity-gain offset measurement moves OTA1's input common mode to VCMO, where the
       PMOS pair has no headroom at ss_cold, and a switched-capacitor CMFB has no DC
       operating point for .op, .ac or .noise.
     - serious
     - The offset is nulled by a bench servo in a clocked transient with the inputs at
       VCMI and the outputs at VCMO. AC and noise benches hold floating nodes at their
       settled levels through bench-only elements.
     - ``offset``, ``ota1_loop``, ``ota2_loop`` and ``noise`` benches.
   * - R4
     - A swapped bit order or an inverted keep/clear decision in the logic leaves the word
       at code 0 or 63 while an offset bench that searches on its own still passes.
     - serious
     - The offset and modulator benches run ``cal_sar`` itself through d_cosim and print
       the held code.
     - ``offset`` bench (``held_code``), ``modulator`` bench, and the planted fault on the
       trim path.
   * - R5
     - Nothing ran DRC, LVS or extraction on the drawn core, because a configuration of
       kind models runs none of them.
     - serious
     - Once OTA1 is drawn, it gets its layout key in ``signoff/kauvet.toml`` and a
       configuration of kind analog of its own.
     - ``signoff/ota1.toml`` (DRC, LVS, extraction and ``pm_ota1`` on the extracted core)
       in CI, and every row of ``signoff/kauvet.toml`` that holds OTA1.
   * - R6
     - 400 uS from 10 uA per input device needs gm/Id = 40, above the weak-inversion
       ceiling of about 26 to 30.
     - serious
     - 24 uA tail, 12 uA per input device, about 310 uS at 70 C. Each folding source
       carries the whole tail. Budgets were derived again from there.
     - ``noise`` bench, whose thermal part follows from the gm reached; ``ota1_loop``
       (gain and unity-gain frequency).
   * - R7
     - Three whole-circuit transients in series per corner exceed the run time-out and the
       CI budget.
     - serious
     - The model-agreement row runs one input level per run, with the trim word forced.
       Each bench sets ``minutes`` from its measured time.
     - The bench times and seconds per clock in ``doc/runs.md`` and the CI wall time;
       ``model_agreement`` runs nine runs of about 17 minutes each.
   * - R8
     - Stability shown only in phase 2 hides phase 1, where the feedback factor is near
       one and the load is light, so the margin falls by 20 to 30 degrees.
     - moderate
     - ``pm_deg`` is the worse of both phases, and ``cm_pm_deg`` includes calibration.
     - ``ota1_loop`` and ``ota2_loop``.
   * - R9
     - The search began 8 clocks after reset, before the common-mode loops settle, and a
       wrong MSB is never recovered.
     - moderate
     - Wait 32 clocks, amplify 4 clocks per decision, 76 clocks in all. The modulator
       bench releases reset 4 clocks after the supply ramp.
     - ``modulator`` (``cal_clocks``, ``startup``), ``offset``.
   * - R10
     - A 6 mV trim range against a 1.5 mV sigma leaves no margin over four sigma, and the
       range shrinks when cold.
     - moderate
     - Sigma at most 1.2 mV and a half range of at least 7.5 mV at 0 C.
     - ``trim_half_range`` and ``offset_untrimmed_sigma`` with the goal
       ``trim_cover_sigma``; ``make crossings`` (``runs/crossings.md``).
   * - R11
     - One failed measure in the modulator deck would void five rows.
     - moderate
     - Every figure of the modulator bench is computed on its own, and start-up is the
       last exit from the band.
     - ``modulator`` bench and ``tests/test_modulator.py``.
   * - R12
     - Integrator 2's summing node drifted to 0.36 to 0.54 V with the corner, because its
       capacitors carried common-mode charge.
     - minor
     - Cs2's input plate goes to VCMO in phase 2, and Cd2's plates are shorted in phase 1.
     - ``ota2_loop`` operating point at ss_cold, ``modulator`` at ss_cold.
   * - R13
     - A Cf1 disconnect switch on the output side has 12 to 25 kohm at ss_cold and puts a
       pole near the loop's unity-gain frequency.
     - minor
     - The switch sits at the summing node, at 0.45 V.
     - ``ota1_loop``.
   * - R14
     - Folding sources carrying less than the tail cut off a cascode on full steering.
     - minor
     - Each folding source carries the whole tail.
     - ``modulator`` settling, OTA1 slew in the model's block simulations.
   * - R15
     - A noise source on Cs1's plate refers OTA noise with a gain of about 3, and a
       10 Gohm DC path adds about 25 uV.
     - minor
     - The noise source sits in series with OTA1's gate, and bench DC paths are noiseless.
     - ``noise`` bench and ``tests/test_noise.py``.

Review of the whole circuit on transistors
------------------------------------------

The first landing, with every block as transistors and the logic through d_cosim, was
reviewed from its netlists, benches, documents and the waveforms of a clean-clone CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - At ff_hot the bitstream changed between phase 2 and the next phase 1 in 33 of 243
       conversion cycles (4 at tt). The latched comparator flipped within one time step
       of ngspice's default trapezoidal rule, with nothing moving, and every ff_hot
       symptom (3% short DAC steps, 11 mV of circuit error, 344-clock start-up) followed.
     - serious
     - Every bench runs with ``method=gear``, set once in ``[spice] options`` of each
       configuration. The figures at ff_hot agree with a second accurate setting
       (``reltol=1e-4``), see ``doc/runs.md``. The loop benches got slower clock edges
       in their settling transient, where gear stalled at ss_cold.
     - ``late_bit_changes`` printed by the ``modulator`` bench, 0 at every corner in C3.
       Run C4 still showed one flip at ff_hot after a small layout change, so a tighter
       integration is open (``doc/failures/gear-flip-with-dummies.md``).
   * - R17
     - The 256-cycle mean carries an end-state term of 3 to 6 mV, so the conversion row
       can pass or fail by its sign, and the split that shows the circuit's own part
       was a script outside the project.
     - serious
     - ``kauvet/split.py`` fits integrator 1's clock-to-clock step against the bit and
       splits the error into circuit and end-state parts. The modulator bench prints
       ``circuit_error_mv`` and ``dac_share_error_pct`` at every corner.
     - ``tests/test_split.py``, ``tests/test_modulator.py`` and the ``modulator`` bench.
   * - R18
     - The comparator subcircuit carried a ``.ic`` on its SR latch, a simulator state in
       a product netlist.
     - moderate
     - Removed. The latch falls to q low during the supply ramp at every corner, and the
       first strobe overwrites it, so no bench sets a start state.
     - ``modulator`` and ``offset`` benches.
   * - R19
     - The offset bench copied the top level to swap the logic wrapper, so the two could
       drift.
     - moderate
     - The top level is split into ``kauvet_analog`` (every analog block and the logic
       buffers) and ``kauvet`` (the logic through d_cosim). The offset bench instantiates
       ``kauvet_analog`` and nulls OTA1 with bench currents into its gate nodes.
     - ``offset`` bench.
   * - R20
     - No crossing of the corners had been run.
     - moderate
     - ``make crossings`` runs the modulator and offset benches at ss 1.62 V 70 C,
       ff 1.98 V 0 C, and tt with resistors and capacitors both high and both low.
     - ``runs/crossings.md``.
   * - R21
     - With an accurate integration, start-up at ff_hot read 50.95 clocks. When
       ``ota_reset`` shorts OTA1's saturated outputs, the collapsed folding node takes its
       charge from the outputs and the common mode drops by about 100 mV. The CMFB sensed
       it through a 3% divider into the tail's 7 pF gate, so it recovered only at the
       refresh edges.
     - moderate
     - The tail is 100/2 instead of 200/4, at the same density, so its gate is a quarter
       and the CMFB holds the common mode through the reset.
     - ``startup`` at every corner.

Review of the plan beyond the specification
-------------------------------------------

The plan's part for decisions that hold, the centred trim, the chopped mode, more drawn blocks
and the run time was reviewed against the built circuits and the logic, by hand calculation.
The drawn core, the placer and the model were reviewed from a clean-clone CI run, with the
placer run on small cases with known optima and the model run with ideal parameters against
an independent ideal loop.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - A strobe pulse keyed to ``s1`` falling never fires in calibration, because ``cal``
       holds ``s1`` low through the whole search. No decision is taken and the word ends
       at 0 or 63, about 7.5 mV off.
     - serious
     - The strobe is a pulse from the falling edge of ``clkd``, gated by ``strobe_en``,
       that ends when a squared copy of ``phi2`` rises (6.6 to 28.7 ns over the corners,
       not the 150 ns first planned, because phase 2 starts 12 ns after the edge). The
       StrongARM ends its own evaluation a nanosecond after it decides, and the SR latch
       alone holds the bit. Every bench integrates at reltol=3e-4, because at 1e-3 the SR
       latch in hold swapped within one time step (``doc/failures/latch-hold-integration.md``).
     - ``clockgen`` bench at every corner (rows ``strobe_search``, ``strobe_converting``,
       ``strobe_decisions``, ``strobe_width``, ``strobe_overlap``); ``offset_trimmed``;
       ``late_bit_changes`` of the ``modulator`` bench, now from the end of the strobe, and
       the crossings.
   * - R23
     - In the chopped mode the trim sits inside the chopper, so it cancels the chopped
       part's offset and leaves the offset of the devices outside it (the NMOS cascodes and
       the output sources XM10 and XM11), about 0.16 to 0.24 mV in sigma with their old
       sizes. A divider stopped in state B when chop falls leaves twice that offset.
     - serious
     - XM10 and XM11 are six times larger (250/10 in four units each instead of 100/4) at
       the same density. The chopper clock in ``clockgen`` is reset to state A whenever chop
       or cal_done is low (cal_done is low whenever cal is high), and the reset is released
       only while phi1 is high, so it never races the divider's edge.
     - ``offset`` bench: the held word unchopped, chopped, and unchopped again after chop
       fell at an odd clock count, in one run, at every corner and over 16 samples (rows
       ``offset_trimmed_chopped``, ``offset_after_chop`` and their mismatch rows);
       ``clockgen`` rows ``chopper_in_calibration`` and ``chopper_reset``; the planted
       fault ``chopper_reset_missing``.
   * - R24
     - Minimum gate choppers (3 to 4 kohm at ss_cold, only the NMOS conducting at 0.45 V
       and 1.62 V) would cost 17 to 30 degrees of OTA1's phase margin.
     - serious
     - The gate switches are NMOS 3/0.15 (0.63 kohm at ss_cold, 0 C, 1.62 V, 0.45 V) and
       the folding-node switches NMOS 4/0.15 (0.33 kohm at 0.32 V), drawn in two mirrored
       groups on the pair's axis.
     - ``pm_ota1_chopped`` and ``pm_cm_ota1_chopped`` on the extracted core in both
       chopper states; ``cap_match_in`` and ``cap_match_fold`` now take the worse of the
       input and gate pairs and of the folding and cascode-source pairs.
   * - R25
     - A constant half-LSB offset of the DAC does not centre the residual, because the
       search and the held word see the same constant. The residual stays within one LSB
       on one side, and with no mismatch the first decision meets a tie.
     - moderate
     - One unit of the DAC (half an LSB) sits on ``foldp`` while the search runs and is
       switched off by ``trim_half`` when the word is held, so the held word is half an
       LSB above the word the search tested.
     - ``logic_bench`` (held residual within half an LSB for every test offset);
       ``offset_trimmed`` and the signed trimmed offsets of the 16 mismatch samples in the
       run record.
   * - R26
     - At 3.4 s of CPU a clock under CI's load, the benches need about 390 CPU-minutes,
       and the chopped runs would bring about 470, so CI cannot reach 30 minutes.
     - moderate
     - KLU for every transient, and benches that force a word calibrate in their own run.
       A looser trtol (``xtrtol``) was measured and not kept, because it multiplied the
       latch flips of R22.
     - The time lever table and the bench times in the run record; the CI wall time.
   * - R27
     - The placer's row that puts a hop's bends before its straight splits drops feasible
       routes, because only a hop's last segment is exempt from the clearance to its end
       group. A pair that needs one bend each got three, and a one-bend pair beside a wall
       was reported infeasible.
     - moderate
     - The row is replaced by a sound ordering: a spare segment may be empty and collapses
       onto its end pin (or its start pin when the hop ends at a middle pin), and only then
       come the bends.
     - Both cases as placer tests with their optimum (``placer_short_leg``,
       ``placer_wall``).
   * - R28
     - A route that doubles back over a middle pin's stub counts the stub twice, so the
       reported length is longer than the metal drawn (outp 32.05 against 27.8 um in the
       core). Mirrored partners hid it.
     - moderate
     - The length counts metal as drawn. The placer reads its written routes back and stops
       if a reported length differs from the metal drawn plus bends.
     - The case as a placer test; ``make layout`` prints both lengths of each pair.
   * - R29
     - The bend length is zero by construction: a straight and an L-shaped met2 wire of
       the same centre line have the same area and perimeter.
     - minor
     - The bend is measured as an L beside a parallel met2 neighbour at minimum spacing,
       against a straight beside a straight. It is -0.066 um, the mean of +0.24 um with the
       neighbour outside the corner and -0.37 um with it inside.
     - ``make bend`` and ``layout/bend.txt``.
   * - R30
     - The model accepts a NaN input, a NaN temperature, an all-zero noise density and a
       negative density point without an error, and ``Integrator.leak()`` is off by
       Cs2/(Cs2 + Cd2) with a DAC capacitor.
     - moderate
     - Each bad input is rejected with an error that names it, and ``leak()`` comes from
       the same charge balance as ``step()``.
     - ``tests/test_model.py``.
