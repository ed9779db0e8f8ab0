.. ============================================================================
.. design_review.rst  Review findings and the runs that cover them
.. ============================================================================

=========================
Ilosa design review table
=========================

1. Findings against the architecture
====================================

The architecture was reviewed before any circuit was drawn, by working
concrete cases through it with ideal-loop and hand calculations. The table
below keeps each finding, its fix and the test or run that covers it. The
last column says whether that test exists in this release.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A one-bit stage 1 drives E1 to ±2.8 at −6 dBFS and ±7 at −1 dBFS.
       With an interstage gain of 1/2 stage 2 is at the edge of overload
       at −6 dBFS and diverges at −1 dBFS.
     - high
     - Interstage gain 1/8 with the stage-2 resonator. The row
       interstage_gain stays printed as unmet with this analysis.
     - Rows interstage_gain, integrator_swing and sndr_held (model, not
       built yet). Burst-recovery model test not built yet.
   * - R2
     - Without optimized stage-2 zeros the ideal SQNR at −6 dBFS is
       81.3 dB, leaving about 0.5 dB after thermal noise.
     - high
     - Resonator g·a4 = 0.0275 in INT3 and the matching
       (1 + 0.0275 z^-2) term in H2.
     - The NCF test that replays an ideal stream through the RTL exists.
       Rows sndr_held and sndr_stretch and the model test that drops the
       resonator term come with the model.
   * - R3
     - The noise budget left out INT3 and the opamps and used typical
       capacitors, giving 25.7 µV at 105 C against 25 µV.
     - high
     - Cs2 = 6 pF, Ci3 = 9.6 pF, ota1 Cc about 12 pF.
     - Bench noise, row input_noise at 105 C (exists).
   * - R4
     - A 0.6 copy of ota1 settles INT2 to only 0.2 to 2.4% at slow, and
       INT2's gain enters the trimmed coefficient.
     - high
     - ota2 is sized for INT2 and biased lower in INT3 and INT4. The INT1
       and INT2 gain drift from the trim condition is held to 0.1%.
     - Row held_residual and the model's drift figure (not built yet).
   * - R5
     - The whole-modulator run was about 1150 MOS and 40 to 55 minutes,
       past the bench time-out, and eight runs were planned.
     - high
     - The macro is held near 700 MOS. Points per period and CPU time are
       measured on the first typical build and `minutes` is set from them.
     - The mod_dc runs and the run time recorded in the README (exist).
       The build holds about 800 MOS and a run takes about 59 CPU minutes,
       so this finding is still open.
   * - R6
     - With the tone in the search band the least-power trim search is
       pulled to code 127, and 2^15 samples fail the 0.1% row by chance.
     - high
     - Search power outside the tone's bins, over 2^17 samples. See also
       Q4 below for the band.
     - Row trim_residual and the ±1.2% known-answer test (not built yet).
   * - R7
     - The cap_cmim perimeter term makes small units larger than their
       area, giving −1.4% native interstage error.
     - high
     - Every ratio of the interstage path is built from identical units
       (INT3 on 64 fF sub-units).
     - Row sndr_injected and the model figure native_error_pct (not built
       yet). The unit structure is in the INT1 to INT3 schematics.
   * - R8
     - The non-overlap gap grows 2.25 times from fast to slow, so φ2
       shrinks to about 68.5 ns at slow and INT1 runs out of time.
     - medium
     - φ2 of at least 71 ns at slow and a gap of at least 1 ns at fast,
       both at the switch gates.
     - Bench int1_settle prints the φ2 width and the error at the end of
       φ2, row int1_settling at both slow corners (exists).
   * - R9
     - At exactly ±0.5 FS stage 1 falls into a period-4 pattern, and the
       DC mean stays right with stage 2 stuck or H2 of the wrong sign.
     - medium
     - The typical function row measures the in-band residual at
       0.3141 FS.
     - Row function_typical (exists) and the measurement tests with
       stage 2 stuck and H2 of the wrong sign (exist).
   * - R10
     - A plain mean of 256 samples carries up to 1.7% FS of shaped
       residue, so the 1% and 0.3% rows pass or fail by chance.
     - medium
     - Hann-weighted mean with weights that sum to one.
     - Rows dc_tracking and model_agreement, and the Hann-mean
       known-answer tests (exist).
   * - R11
     - No corner has ff at 105 C and 3.0 V, or ss at −40 C with VDDA
       3.6 V and VDDD 1.08 V.
     - medium
     - Both are run once outside CI as crossings before the corners close.
     - Crossing runs of make crossings, recorded in the design notes.

2. Cases from the second review
===============================

A second review read the plan and the specification again. Each case was
checked with the shortest run that shows it, and the table gives the
result.

.. list-table::
   :header-rows: 1
   :widths: 5 34 10 27 24

   * - Id
     - Case
     - Result
     - Action
     - Covered by
   * - Q1
     - An interstage gain of 1/2 was claimed reachable by setting
       Cy1 = 2.25 pF and H1 = z^-2 (5 − 7.5 z^-1 + 3.5 z^-2).
     - wrong
     - The ideal loop with that change keeps the SQNR and lowers the
       stage-2 swing, but E1 still enters stage 2 at 1/8 of its full
       scale, because H2 keeps its gain of 8. The interstage gain is
       unchanged and interstage_gain stays unmet.
     - The ideal-loop comparison recorded in the design notes.
   * - Q2
     - A dead stage 2 passes the DC tracking and agreement rows at the
       slow and fast corners, since H2 has a double zero at DC.
     - fixed
     - The project row residual_every_corner holds the in-band residual
       at 0.3141 FS to 0.02% at every corner in CI (R39); the causes of
       the slow_cold residual of the first build are fixed (R22, R23
       below). It is met in the CI run of commit f8d0306, 0.0012% to
       0.0025% (design notes section 6.6).
     - Row residual_every_corner.
   * - Q3
     - INT1 settling and opamp margin were judged only in φ2, while
       INT2's 6 pF loads INT1 in φ1.
     - fixed
     - int1_settle reports the slower of x1 settling from the φ2 edge and
       the Cs2 voltage settling from the φ1 edge. ota1_ac and ota2_ac
       report the worse margin of the φ1 and φ2 networks.
     - Benches int1_settle, ota1_ac and ota2_ac.
   * - Q4
     - A trim search over 0 to 50 kHz lets thermal noise scatter the code
       by about 0.1%.
     - not built yet
     - The search will use the full 0 to 200 kHz band outside the tone's
       bins. The rule is in the pending list with the trim flow.
     - Row trim_residual (model, not built yet).

3. Findings of the review of the first build
============================================

The first transistor build was reviewed at its netlists, benches, run logs
and design notes, and the coefficient set was run again in the ideal loop
over tones across the band. A last review of the revised coefficients
worked sections 2, 5 and 7 of the architecture by hand and in the ideal
loop. The table keeps each finding with the test or run that covers it in
this build.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - At −1 dBFS the first set reached 0.82, 0.87 and 1.22 V on x2, x3
       and x4 for tones above 50 kHz.
     - high
     - INT2 at 3/8 (Ci2 = 16 pF) and the revised INT3 inputs. The ideal
       loop with the drawn counts keeps every integrator within 0.75 V
       for tones from 1 to 190 kHz.
     - Row integrator_swing over five tones (model, next build). The
       transistor runs print peak_output_v at DC inputs.
   * - R13
     - The interstage gain depends on how the one-bit error is written.
     - high
     - E1 = y1 − (8/3)·x2 is fed at Cy1/DAC3 = 47/56, and H2's gain falls
       from 8 to 5.97.
     - Row interstage_gain from INT3's charge ratios (model, next build).
       Both figures and their definitions are in the design notes.
   * - R14
     - A dead stage 2 passes every row off typical.
     - high
     - The slow_cold cause is fixed by R22 and R23. The project row that
       would hold the 0.3141 FS residual at every corner needs three more
       macro runs, which the 120-minute CI limit does not hold.
     - Row function_typical at tt; row residual_every_corner at every
       corner.
   * - R15
     - One macro run took 59 CPU minutes and twelve are needed.
     - high
     - KLU, three phase complements fewer and a phase generator of 46 MOS
       in place of 134 (20% fewer Newton iterations). Trapezoidal
       integration stopped six of nine whole runs, chgtol stopped the
       power-up and the absolute tolerances changed nothing. A whole gear
       run still takes about 100 CPU minutes, so CI cuts the runs at 25
       minutes (open).
     - Run time in the README and design notes section 6.2 (open).
   * - R16
     - At fast_cold the macro run stopped at 234 ns in the power-up.
     - high
     - Supplies ramped over 1 µs at the pins and phases that power up off.
       Faster simulator settings stopped runs at other corners and were
       not kept. The remaining stops, at fast_cold and elsewhere, all came
       inside a CLK edge, and CLK and RST_N edges in four PWL pieces
       removed them in scratch runs (design notes sections 2.30 and 2.31).
       A whole gear run at tt of this build still stopped in period 125
       on VREFP (section 2.33). No whole fast_cold run has completed
       inside CI (open).
     - Rows dc_tracking and residual_every_corner at fast_cold.
   * - R17
     - An error in Cs1/Ci1 or Cs2/Ci2 leaks through H1 and the code
       cannot remove it.
     - high
     - The ±1.5% is injected in Cx2 and Cy1. The stage-1 ratios are built
       from identical 4 pF and 1 pF units.
     - Row sndr_injected and a project row on the stage-1 ratio errors
       (model bench, next build).
   * - R18
     - INT3 at β ≈ 0.39 settled only to 0.6 to 3.3% at slow.
     - high
     - INT3 on 32 fF units with an opamp of its own.
     - Bench int3_settle, project row int3_settling at both slow corners.
   * - R19
     - INT2 drives INT3's 11 pF in φ1 at β ≈ 0.94.
     - medium
     - INT3's halved capacitors, and ota2_ac judges φ1 with INT3's inputs
       as its load.
     - Bench ota2_ac, rows ota2_phase_margin and ota2_cm_phase_margin.
   * - R20
     - Cy1/DAC3 follows the choice of Cy1 and does not set the stage-2
       noise.
     - medium
     - The row is judged on Cy1/DAC3 and β = 1/K is printed beside it.
     - Row interstage_gain with the printed Ge et al. figure (model, next
       build).
   * - R21
     - Twelve runs of 20 CPU minutes fill the cores for 30 minutes.
     - low
     - 20 CPU minutes a run is the bar and 13 the aim.
     - Run time and CI time in the README.
   * - R22
     - Reset ended at period 8 with every output common mode below 0.3 V
       at slow_cold.
     - high
     - VCM driven from a 250 Ω divider during reset, and 24 periods of
       reset.
     - cm_release_mv printed by every mod_dc run; rows
       residual_every_corner and dc_tracking.
   * - R23
     - Once saturated, stage 2 stayed in a limit cycle.
     - high
     - Two comparators on x4 at ±1 V reset INT3 and INT4 for one period
       (R24 replaced the count of full-scale codes).
     - Bench mod_overload at slow_cold, project row stage2_recovery,
       outside CI, design notes section 6.5. The model's burst test comes
       with the model.

4. Findings of the review of the second build
=============================================

The second build was reviewed at its schematics, benches, layout scripts,
pending list and design notes, and run on a clean clone, with a whole run
at tt, 40-period profiles of the mod_dc deck and the ideal loop with the
drawn detector. The table keeps each finding with the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - The overload detector counted codes 0 and 7 together, so the 0, 7,
       0, 7 alternations of a busy stage 2 tripped it (a reset in period
       79 of the tt run at 0.3141 FS).
     - high
     - Two comparators on x4 against +1 V and −1 V, each holding a
       one-period reset of INT3 and INT4 (design notes section 2.34); first
       single-ended against VREFP, which the flash's common-mode kick at the
       strobe tripped with x4 near ±0.4 V, now differential as the flash
       (ilosa_cmpov, section 2.38).
     - tests/test_ovld.py (no reset over tones from 1 to 190 kHz at −6
       and −1 dBFS in the ideal loop with the detector as built);
       mod_overload at slow_cold, outside CI. The model carries the
       detector when it is built.
   * - R25
     - The whole run at tt stopped in period 125, and 201 of the 1095 MOS
       came from one device a finger in the extracted INT1.
     - high
     - INT1 and ota1 through the project's merged extraction, the new
       detector (798 MOS in all), trtol 20 and a rescue from the saved
       node voltages on KLU (design notes sections 2.35 and 2.36).
     - Every CI run of mod_dc completes and prints restarts, cpu_min,
       points_per_period and newton_per_point; rows function_typical,
       dc_tracking and analog_power.
   * - R26
     - ota1's class-AB gates are fed through capacitors and leaks, a
       pole-zero pair inside the loop bandwidth.
     - high
     - A DC-coupled class-AB control: each pull-up a 9:1 mirror of a
       diode fed by a cross driver from the opposite first-stage output,
       its quiescent current from MCM (design notes section 2.53). The
       settling reference is x1 after a 1 µs φ2 (section 2.52).
     - int1_settling on the extracted INT1 at both slow corners (63.96
       and 62.33 ns, signoff/ilosa_int1.toml) and at both crossings.
   * - R27
     - The noise bench took the opamp share as the total less the
       theoretical kT/C, with noiseless pin resistors.
     - high
     - Noisy pin resistors and every device's share read from the same
       run (scripts/noise_budget.py), INT2's reference charge from three
       of Cs2's six units, and the x1 and x2 sampling switches of INT2
       and INT3 narrowed so that their pole sits below the driving
       opamp's bandwidth (design notes section 2.54).
     - input_noise at every corner in CI (extracted INT1); the
       schematic run at fast_cold and the cross_cold runs are recorded
       in design notes sections 2.54 and 7.
   * - R28
     - The opamps of INT3 and INT4 had no stability bench.
     - medium
     - An ota3_ac bench in both integrators and both phases, with the
       real bias block and x4's comparators as load (design notes
       section 9).
     - Rows ota3_phase_margin and ota3_cm_phase_margin, met at all four
       corners on the schematic (65.1° and 64.2° worst, fast_cold).
   * - R29
     - Benches stood in for the circuit: an ideal bias in ota1_ac, a flash
       driven from 50 Ω, ota2 as the spare bias load of int1_settle.
     - medium
     - The real bias, INT4 and the macro's loads. ota1_ac takes the
       bias block and INT1's own network with INT2 as built (design notes
       section 9). int1_settle places the VCM start-up, loads the spare
       bias outputs with ota3 and takes its reference after a 1 µs φ2
       (section 2.52). The flash bench driven by INT4 gave no figure, so
       the flash row keeps its 50 Ω drive (section 2.56).
     - The same rows, rerun: ota1_ac at all four corners in the macro's
       configuration; the block's own configuration keeps a plain deck at
       the rated 10 µA bias, its copy of INT1 brought back to the
       schematics, because the other cells of the loop have no layout.
   * - R30
     - VCM sat 10 to 20 mV high under the switched load and INT1's output
       common mode 60 to 67 mV above it.
     - medium
     - VCM divider units six times as wide, 2.1 kΩ (design notes
       section 2.47). The INT1 redraw took INT1's offset from +64 to
       +10.6 mV at tt (section 2.59), but INT3 at fast_cold and INT2 at
       the slow corners are still outside 20 mV at the end of φ2.
     - Rows vcm_accuracy (mod_dc.vcm_error_mv, 4.2 to 8.3 mV in 72-period
       runs) and cm_offset (mod_dc.cm_offset_mv, pending) at every mod_dc
       run.
   * - R31
     - The pending reason of ilosa_int1:spec:int1_settling blamed the tool
       for behaviour that signoff documents.
     - low
     - A plain reason: the bench's other cells have no layout, and
       int1_settling/schematic holds the figure.
     - The pending list.
   * - R32
     - function_typical, met in the first build, stood pending because no
       whole run completed.
     - high
     - Whole runs complete (R25).
     - Row function_typical.
   * - R33
     - INT1's tracks ran the full cell width, and partner nets saw
       different neighbours.
     - high
     - A compact, mirrored floorplan with short tracks and a shielded
       clock bus (design notes section 2.50, couplings compared pair by
       pair).
     - int1_settling on the extracted INT1 at both slow corners
       (signoff/ilosa_int1.toml).
   * - R34
     - The INT1 array was not common-centroid.
     - medium
     - 2 pF units, each side's Cs1 pair on the diagonal at the centre
       and the Ci1 units in point-symmetric pairs (design notes section
       2.50).
     - The layout picture in the README and the extracted couplings in
       the design notes.
   * - R35
     - ota1's dummies sat in rings of their own, its loads were ABAB, its
       track order not mirrored, and its gain row ran at tt alone.
     - medium
     - Dummies as end fingers in the pair's ring, ABBA loads, a mirrored
       track order (design notes section 2.51). The locked gain row
       names all four corners.
     - ota1_dc_gain in signoff/ilosa_ota1.toml at every corner and seed.
   * - F1
     - At slow_cold INT2 and INT4 leave large φ2 steps unsettled, so the
       transistor modulator misses 78 dB SNDR; no bench settles them.
     - high
     - Not made; stated in the README and the pending list.
     - sndr_held and sndr_injected, pending.

5. Findings of the review of the revised plan
=============================================

A last review read the revised plan and the fixes above by hand, and the
table keeps what it found.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R36
     - The planned run time matched no profile, and forced points every
       0.5 ns still stopped at fast_cold.
     - high
     - At most 800 MOS, trtol 20 with vntol 1e-4 and abstol 1e-9, and a
       rescue from the saved state. Forced points did not pay in the
       profiles and are used only in a rescue that stops twice.
     - cpu_min of every CI run and the CI time in the README.
   * - R37
     - A stop is deterministic, and a rescue that changes the numerics
       cannot meet a 0.1 mV period-end test.
     - high
     - A restart test at unchanged settings, and the rescued runs judged
       on whole-run figures against a denser reference.
     - tests/test_restart.py; the reference runs of make reference,
       design notes section 6.5.
   * - R38
     - A class-A ota1 output would need about 2 mA, and the power left
       was given out twice.
     - high
     - A DC-coupled class-AB control only (design notes section 2.53). Its
       quiescent current must hold at slow_cold, so ota1 draws 1.069 mA
       at tt, about 0.85 mW more, and the noise fix used no power.
     - analog_power: 9.58 mW at tt in a 72-period run (section 2.59),
       0.42 mW below the limit, short of the 0.5 mW margin.
   * - R39
     - Moving the 0.3141 FS residual off CI would let a dead stage 2 pass
       at the other corners.
     - high
     - The project row residual_every_corner holds it at all four
       corners in CI.
     - Row residual_every_corner in signoff/ilosa.toml.
   * - R40
     - One dropped Cx2 unit fails no row, and the noise row is stated on
       the schematic.
     - medium
     - A project row native_error_pct from the model bench, and
       input_noise held on both views (not built yet).
     - The model bench's rows and a recorded schematic noise run.
