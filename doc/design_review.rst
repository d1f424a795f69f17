Design review
=============

The plan was reviewed twice before design work, by reviewers who saw only the
requirements and the plan. Each finding below was shown with a failing case
worked by hand. The first review's fixes are part of the architecture. The
second review's cases were then checked against the design as built.
"Covered by" names the bench, row or run that shows the case, and "open" means
that the part which would show it is not built yet and is listed in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At r = 1.25 one stage-2 count is 3.1 mV, so only 12.5 mV is left for
       offsets. A 3-sigma comparator offset clips D+, the delta reads 2 or 3
       counts low and the residual reaches +2.7% to +4.9% with no flag.
     - serious
     - Offsets budgeted at r = 1.25 (comparator sigma 2.5 mV). CAL_RANGE is
       also raised when D+ or D- is an end code.
     - gain_residual and gain_residual_mismatch, met at every corner and in
       20 draws. logic_bench raises D+ and D- to the end codes 0 and 95 and
       checks CAL_RANGE against the reference model
   * - R2
     - The delta is the difference of two rounded codes, so its error nears
       one count. At r = 1.094 opposite roundings choose code 6 and leave
       -2.34% without noise.
     - serious
     - Steps of 1.7% to 2.3%, five repeated half-LSB comparisons under a
       majority vote, a table from extracted values. Fallback: an eighth
       comparison at 0.25 q.
     - gain_residual_mismatch (-0.49% worst in 20 draws at tt), dnl (model,
       -0.38 to +0.44 LSB in 20 draws at ss) and the recorded model sweep of
       r from 1.05 to 1.25 (make sweep, doc/design_notes.rst): -1.36% to
       +1.60% without noise, up to 17% of noisy calibrations past 2.5% at
       r = 1.22
   * - R3
     - Stage-1 steps are attenuated by a1, so codes reach 1023 before 0.5 V
       and a full-scale sine clips.
     - serious
     - Full scale defined by the DAC span. Codes scored against a line.
     - function_typical and function_corners, met at every corner
   * - R4
     - Offset storage in unity gain puts the PMOS inputs at 0.5 V, where a
       long pair pushes the tail into triode at ss, 1.62 V, 0 C.
     - serious
     - Input pair L at most 0.2 um, uncascoded tail with at least 0.15 V of
       Vds in reset.
     - tail_vds_reset row (amplifier bench), 0.20 V at ss
   * - R5
     - At power-up the CMFB capacitors are empty, so the first measurement
       runs with the OTA output near 0.66 V and reads a wrong delta.
     - serious
     - CMFB capacitors precharged while RST_N is low, four conversions before
       the measurement.
     - converter bench, which starts from discharged capacitors at every
       corner
   * - R6
     - A table clamped at codes 3 and 11 gives -3.9% at delta 65.
     - minor
     - Table for deltas 64 to 88, covering all 16 codes.
     - rtl/caltable.py and its tests. logic_bench checks every delta from 60
       to 90 against the table that rtl/caltable.py writes, in Icarus and
       Verilator
   * - R7
     - FORCE_EN toggling during stage-2 comparisons reconnects a drifted
       calibration plate, moving the held top plate by about 18 counts.
     - minor
     - The applied code is registered and changes only while stage 2 tracks.
     - logic_bench toggles FORCE_EN in each cycle of a conversion and fails
       on any change of CODE outside tracking
   * - R8
     - d_cosim draws no supply current, so a power figure from the core deck
       leaves the controller out.
     - serious
     - Power is a command bench: core deck plus a gate-level controller deck.
     - power, 241.8 uW at tt, of which the routed controller draws 56.1 uW
       and its clock pin 4.0 uW (CI of 571ad07)
   * - R9
     - Ungated clock pins of 61 flip-flops alone draw 57 uW.
     - serious
     - Register banks clocked through the kit's clock-gating cell.
     - power. The routed controller, with no clock tree past the gates,
       reads 56.1 uW plus 4.0 uW at its clock pin, above its 35 uW line, and
       the total of 241.8 uW meets 250 uW
   * - R10
     - 2.5 um stage-1 units give a major-carry DNL of 0.45 LSB at the 90th
       percentile of 20 draws.
     - serious
     - Stage-1 unit of 4 x 4 um.
     - dnl (model, -0.38 to +0.44 LSB in 20 draws at ss)
   * - R11
     - The long runs add up to more than 120 minutes of CI.
     - serious
     - Short calibration deck, four converter inputs in CI, faults on short
       benches.
     - CPU times in the README. The clean-clone CI of commit 571ad07 took
       16 minutes on 8 cores, about 91 core-minutes, with the model's 20
       draws at about a minute each

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Offset stored on Cf alone is undone when the stage-1 top plates join the
       summing node, because the OTA then pulls them to its offset as well.
       The output error stays near 4.1 Vos, so 5 mV of offset at r = 1.25
       pushes the measurement residue past the stage-2 range.
     - serious
     - Input-offset storage: a capacitor Cos in series with each OTA input,
       charged in unity-gain reset while the summing node is held at VCM. The
       offset then reaches the output once, not amplified.
     - the project's row ota_offset (offset bench, 20 draws at tt), see R15
   * - S2
     - The mapping table assumed a fixed N, but the top-plate capacitance N is
       what moves r. At r = 1.249 a delta of 79 selects code 11 and leaves
       +3.8%.
     - serious
     - The table takes N proportional to the measured ratio,
       k = (N0 / r0)(delta / 64 - 1), with N0 and r0 from the typical design.
     - gain_residual at every corner (deltas 73 to 75 map to codes 7 to 9)
   * - S3
     - Stability was checked only in amplify. In unity-gain reset the feedback
       factor is near 1, the crossover rises about four times, and the margin
       can fall to 45 degrees while both rows pass.
     - serious
     - The stability bench also breaks both loops in the reset configuration,
       and each phase-margin row takes the lower margin of the two.
     - phase_margin, cm_phase_margin, and the project's own rows
       phase_margin_reset and cm_phase_margin_reset
   * - S4
     - A line fitted in gain and offset through four points absorbs a 16 LSB
       jump at mid-scale as a 3% gain error.
     - serious
     - Only the offset is fitted. The slope comes from a cdac1 instance in the
       same converter run, which samples two known inputs through its switches
       and steps its 32-unit capacitor.
     - function_typical, function_corners, tests/test_converter_post.py

Review of the first cut
-----------------------

The first cut was then read as built, netlists, benches and controller, by a
reviewer who had no part in it. Nothing was simulated for the findings. Each
case was then checked with the shortest run that shows it and fixed at its
cause. Unless named otherwise, the figures come from ``signoff sim`` runs of
single benches on the schematic netlists with cdac2 extracted from its drawn
layout, with the final design.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - A removed calibration group leaves its floating bottom plate in series
       with that plate's parasitic on the top plate, so the first step and
       the 7 to 8 carry of the 8-unit group shrink once wiring is drawn.
     - serious
     - Each group has one met3 plate under its units with its switch beside
       it. The extracted wiring is 0.81, 0.62, 0.51 and 0.46 fF a unit on
       the 1, 2, 4 and 8-unit plates, besides the switch junction. The first
       floorplan, with the calibration units inside the array, carried
       4.06 fF on the one-unit plate and was dropped. The mapping table is
       built from the 15 steps that calstep measures on the extracted array
       at tt (rtl/cdac2_steps.txt, ``make cal-steps``).
     - cal_step_drawn (signoff/cdac2.toml) and cal_step on the extracted
       array, 1.68% to 2.80% over three corners. gain_residual_mismatch,
       -0.49% to -0.10% in 20 draws at tt (CI of 571ad07)
   * - R13
     - r follows the top-plate capacitance, so extracted wiring pushes delta
       past 80 at ff.
     - serious
     - With the 25-unit Cvd of the schematic the extracted array gave r of
       1.277 at tt (calstep), 64 r = 81.7. Cvd went to 20 units, which gave
       delta 73, 71 and 77 at tt, ss and ff. The kick-cancelled comparator
       added 17 fF to tp2, and Cvd is now 18 units: 64 r reads 73.3, 71.0 and
       76.4 and delta 73, 71 and 75 (calibration bench, CI of 571ad07). The
       calibration bench prints ratio_code0 and delta beside every residual.
     - gain_residual at every corner, gain_residual_mismatch
   * - R14
     - OTA noise frozen on Cos in reset reaches the stage-2 input about 4.1
       times, an estimated 0.47 mV a code, against 0.4 mV for the whole
       measurement.
     - serious
     - Estimated from .noise in benches/noise.sp. Cos was raised from 1.47
       to 4.4 pF, which lowers the frozen term from 0.497 to 0.303 mV at tt
       (0.273 at ss, 0.375 at ff, final OTA). Extra load switched onto the
       outputs in reset alone stopped helping near 0.36 mV, because the
       reset switch leaves about kT/Cos on each gate. The total a code is
       still 0.55, 0.48 and 0.68 mV at tt, ss and ff, because the OTA in
       amplify (0.29 to 0.45 mV) and the stage-1 reset noise (0.22 to
       0.31 mV) already exceed the 0.4 mV line. Not met, recorded in
       doc/design_notes.rst and signoff/pending.
     - the noise bench (an estimate, no row), and the model, which carries
       the term into sndr, dnl and the spread of the calibration (model
       bench, make sweep). The measurement noise is listed as open in
       signoff/pending
   * - R15
     - Input-offset storage passes the whole OTA offset once, 7.5 mV at 3
       sigma, against 3 mV in the range budget.
     - serious
     - Range budget redone in quadrature. The first offset run read a
       3-sigma bound of -8.21 mV, so the input pair was doubled to
       192/0.2 um. The offset bench prints the D+ and D- headroom at
       r = 1.25 with the comparator and noise at 3 sigma.
     - the project's row ota_offset, -4.73 mV at 3 sigma in 20 draws at tt
       (CI of 571ad07)
   * - R16
     - Behind the attenuation capacitor the 1 q group looks like about
       3.4 fF at tp2, so 0.1 fF from a tp2 wire to its plate makes that step
       3% heavy, and the ratio of the calibration bench came from the 8 q
       step alone.
     - serious
     - Grounded dummies between the attenuation capacitor and the main array,
       a vssa bus between ap and the bottom-plate buses. The extracted tp
       coupling to any main-array plate is below 0.002 fF. The extraction
       also showed ap coupling unevenly to the small groups (the 1 q step
       10% heavy, the 0.5 q step 14%), fixed in the layout to within 0.9%.
       The ratio now comes from the whole span of the stage-2 steps.
     - calibration bench on the extracted array, tests/test_calibration_post.py
   * - R17
     - 1 Gohm operating-point ties inside spice/ota.spice are simulated in
       every transient deck.
     - minor
     - The ties moved into the stability bench, on the OTA's inner nodes by
       name. ``.option rshunt`` was tried first and tied the gates and the
       CMFB node to ground, which railed the outputs.
     - stability at every corner, margins unchanged
   * - R18
     - The controller's clock-pin power was measured and left out of the
       total.
     - minor
     - Counted in total_uw. Measured as the charge pushed into CLK, it reads
       4.0 uW at tt for the routed controller.
     - power, tests/test_power.py

Review of the built specification
---------------------------------

The built design was read again by two reviewers, one on the analog blocks and
benches and one on the model, logic, flow and power bench, working by hand
from the clean-clone CI of the built specification. R31 comes from the review of
the plan for the quarter-count measurement that followed. Each case below was
then checked with the run named beside it and fixed at its cause. The cases on power,
the flow and start-up (R22, R23, R27 to R30, R32) are taken up with the rate
setting and are not listed here yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The comparator's kick changes sign between D+ and D-, so the
       subtraction doubles what the 17 fF cancellation leaves. At ff the node
       voltages gave 64 r = 76.4 and the decisions delta 75.
     - serious
     - The kick bench measures the delta error that the kick leaves at the
       measurement's final bottom-plate patterns: within 0.17 count at tt, ss,
       ff and four crossings, so the cancellation stays (design notes). The
       count error of the calibration bench, delta less 64 r, is a row at
       every corner and in 20 draws at ff. The ff case came mostly from
       rounding, and the calibration deck's default reltol of 1e-3 could move
       a decision by a whole count, so the deck now runs at 1e-4. In the CI of
       commit 1e24416 the count error reads +0.13, +0.44 and -0.29 at tt, ss
       and ff, and -0.70 to +0.15 in 20 draws at ff.
     - count_error, count_error_mismatch_ff, gain_residual_mismatch_ff,
       kick_residue (ss, 1.62 V, 110 C), make crossings
   * - R20
     - One count of delta is 1/64 of the final gain at every delta. On the
       extracted steps, 64 r = 79.05 read as 80 leaves -2.70% with no noise,
       and the model's sweep scored one rounding only.
     - serious
     - A 0.25 q step in cdac2 (a half-size unit behind the bridge) and five
       votes at the quarter, so the delta is 128 r in quarter counts. The
       calibration groups were evened out on the drawn array. The model's
       sweep scores every rounding that the stage-2 offset allows.
     - sweep_residual (model, 20 draws at ss), gain_residual rows, make sweep
   * - R21
     - The model drew stage 1 from typed constants, so its draw n was not
       SPICE draw n and a cdac1 netlist slip would not move the dnl row.
     - serious
     - The chain deck steps every stage-1 group and C0 on the simulated
       cdac1 and prints the steps at the top plates, and the model builds
       stage 1 and the injection from them. The typed MIM sigma is gone.
     - dnl, sndr (model), tests/test_model.py
   * - R24
     - FORCE and FORCE_EN were registered at cycle 7 without a synchroniser,
       so a change at that edge could apply a mixed code for a conversion.
     - minor
     - Both are sampled at the ends of cycles 17 and 18 and taken at the
       boundary only when the two samples agree.
     - logic_bench, with a case that moves the pins across every edge
   * - R25
     - The test-mode deck printed forced_code and cal_kept, which no row held.
     - minor
     - Rows on both, from the agreement bench's test-mode run at every
       corner.
     - forced_code, cal_kept
   * - R26
     - benches/noise.sp typed the comparator's share (0.16 mV) into the
       estimate that the pending list called an estimate from .noise.
     - minor
     - The noise bench prints the amplifier and kT/C terms alone. The model
       adds the comparator's .noise estimate after the majority vote and
       prints the total as measurement_noise_est_mv.
     - noise bench, model
   * - R31
     - The averaged mode gains from noise alone, so without noise every pair
       reads alike and its worst is the two-cycle one. A count-error limit of
       one half count still admits -2.78%.
     - serious
     - The averaged residual is a model figure with its noise terms, and two
       pairs at tt on transistors check the handshake. The count-error rows
       hold 0.75 half count.
     - averaged_residual (model), averaged_pairs and averaged_code
       (transistors), count_error, logic_bench
