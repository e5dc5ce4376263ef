.. ============================================================================
.. design_review.rst   Review findings on the plan and their cover
.. ============================================================================

===============================
cestwopathhold design review
===============================

1 Review of the plan
====================

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Each finding below gives the failing case, its
severity, the fix taken into the design and the bench or run that covers
it. The whole sign-off run that covers them is named in the README
(section 2), and every figure quoted here comes from the schematic.

The six findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A small top-plate switch at vcmi has 0.17 to 0.35 V of overdrive at
       2.7 V, so 2 to 7 kOhm: its Ron mismatch becomes 70 to 240 ps of path
       skew, its nonlinear Ron gives HD3 near -54 dBc at ss_hot and its
       tracking constant leaves about 6 % of the previous sample.
     - serious
     - Top-plate switch of 40/0.45 um in four instances, 190 Ohm at
       vcmi = 1.25 V and ss_hot. vcmi is held between 0.97 and 1.20 V by
       the bias cell, which adds overdrive.
     - image_fast with four samples at every corner, sfdr_fast at every
       corner, function_corners.
   * - 2
     - With clk frozen in a hold, a plain operating point settles the
       floating nodes on gmin, so the loop and noise figures would be taken
       at a state the circuit never reaches.
     - serious
     - The loop and noise benches run the clocked transient into the hold,
       pin every held capacitor, and the six phase nets of the latching
       phase generator, at their settled voltages through a source and a
       1 GH inductor, and stop with an error when the operating point
       misses the settled transient by more than 5 mV.
     - op_error_mv printed by the loop and noise benches at every corner.
   * - 3
     - The boosted node reaches 4.96 V at ff_cold, so a single discharge
       device would see it from drain to source and up to 3.96 V from gate
       to drain at turn-on.
     - moderate
     - Two stacked discharge devices with the upper gate at vdd. The
       project's stress row holds every pair of terminals, bulk included,
       to 3.6 V, and the gate, drain and source alone are printed as
       gds_stress_v.
     - stress row at every corner. It is pending: the boosted node against
       the substrate gives 3.9 to 4.7 V (findings R3 and D2).
   * - 4
     - A fixed-threshold receiver moves the two sampling edges 27 to 45 ps
       apart at fs_hot, and a PULSE clock with PW = T/2 has 375 ps of skew.
     - moderate
     - AC-coupled receiver whose slicer is held at the trip point of a
       replica inverter, so it switches at the mean of clk. Benches write
       PW = T/2 - TR and print clk_duty_pct.
     - image_fast and image_fast_stretch at fs_hot, clk_duty_pct printed
       by every transient bench.
   * - 5
     - The slow spectrum at a fast-mode time step costs about 7 fast units
       and most of a run's time limit.
     - moderate
     - spectrum_slow has a 2 ns maximum step with breakpoints at the clock
       edges and its own minutes in the configuration.
     - CPU table of the README.
   * - 6
     - An NMOS gated at 2.7 V cannot pass vbp (about 1.7 V), so a CMFB
       built from NMOS switches never refreshes.
     - moderate
     - Every CMFB switch and the output-side hold switch is a transmission
       gate.
     - function rows and sfdr_slow (a dead CMFB puts the outputs at a
       rail), startup at every corner.

2 Cases from a second reading of the plan
=========================================

One case was raised by a second reading of the plan, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The start-up figure compared each held sample with its own settled
       value, so a circuit whose bias or CMFB stays dead, with both outputs
       stuck near a rail, would read about 0 us and pass. With no input
       given, a dead output even looks right.
     - serious
     - The startup bench applies a staircase of known nonzero differential
       levels (0.5, -0.3, 0.7 and -0.6 V) and settle_us runs until every
       later held sample lies within 1 % of full scale of the input that it
       sampled. When the last held samples are still out, the measurement
       fails instead of printing a figure.
     - startup row at every corner; the measurement test for a record that
       never settles.

3 Review of the changed plan
============================

Work on the first cut moved the summing-node hold switches to the early
phases, added a compensation capacitor to the OTA, fixed the clock receiver
and split, raised two budget lines and changed the bench mechanics and the
definitions of settle_us and stress_v. The changed plan was reviewed by one
reviewer who read only the specification and the changed plan, worked the
cases by hand and ran three small decks of its own (the receiver at fs_hot
and the fixture at tt). It found the phase change, the fixture, the loop
method, the noise method, the power arithmetic and the settle_us
definition sound. It did not check the OTA, the headroom at ss_cold, the
phase generator over corners or the kit's voltage ratings.

Its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The receiver is AC-coupled, so with clk stopped its slicer input
       drifts toward the trip point (0.32 us) and the phases flip about
       1.1 us after the stop, earlier with slicer offset. The settling
       bench held for 1 us and read its settled value there, and an
       operating point with an unpinned coupling capacitor reads clk low in
       either frozen phase.
     - serious
     - Every capacitor of the clock generator is pinned by the frozen-hold
       fixture, the loop and noise benches freeze clk low, and every frozen
       hold now lasts 200 ns, which is over 100 loop time constants.
     - settling, loop and noise at every corner; op_error_mv.
   * - R2
     - The settling budget used 1.4 pF per side, but the compensation
       capacitor counts twice per side for a differential step, so the load
       is about 2.1 pF and the budget's sum reaches 24.2 ns against 23 ns.
     - moderate
     - No change: the budget arithmetic is superseded by the settling
       bench, which measures the whole circuit at every corner.
     - settling_fast at every corner.
   * - R3
     - With the bulk counted, stress_v reads about 4.6 V at ff_cold by
       construction, because the boosted gate and the upper discharge
       drain face the grounded substrate, while the oxide itself sees
       3.17 V. The kit's model cards also carry SOA limits of 3.0 V, which
       conflict with a 3.6 V supply.
     - moderate
     - The row is left as written and stays pending with its figure.
       gds_stress_v is printed beside it. A junction figure against a
       cited kit rating, or an isolated well under the boosted devices,
       is still to be done.
     - stress row (pending), gds_stress_v printed by every transient bench.
   * - R4
     - A bin-magnitude ratio reads an fs/2 spur 3 dB too high, because the
       Nyquist bin holds all of a tone that the other bins split in two.
     - minor
     - The measurement code already compares mean-square powers. The
       reviewer's record (a unit sine at bin 15 plus 0.001 (-1)^n, 56.99 dB)
       was added to its tests.
     - tests of the measurement code.
   * - R5
     - The CPU estimate holds only if spectrum_slow runs once per corner.
     - minor
     - spectrum_slow carries no mismatch row, so it runs once per corner.
     - CPU table of the README.
   * - R6
     - Power-up with speed low is never simulated, although the slow mode
       moves every bias and the CMFB target.
     - minor
     - Not built yet; the case stands on signoff/pending.
     - none yet.

4 Findings met during design
============================

Two faults of the plan were found by simulation of the first cut.

D1 Path offset mismatch at fs/2
   The charge of the top-plate switches differs between the paths in a
   mismatch sample, so the paths hold different offsets and a tone appears
   at fs/2. In the four mismatch samples of spectrum_fast at tt it reached
   -57.9 dBc (1.28 mV between the path offsets) in a design run, and over
   the twenty mismatch samples of the whole run the SFDR fell to 56.8 dB.
   No locked row judges SFDR in mismatch samples, and the image rows were
   met, so this is recorded as a risk for the ADC's background calibration,
   which can remove a path offset as easily as a path gain. A top-plate
   switch between the two plates of a path, whose charge is common mode to
   first order, would attack the cause.

D2 Stress against the substrate
   See R3. The boosted node against the substrate gives 3.9 to 4.7 V over
   the corners in the function and settling benches.

5 Review of the first cut
=========================

A review of the first cut's netlists, benches and waveforms found the faults
below. Each was worked in the second cut. The figures come from the whole
sign-off run named in the README (section 2) unless a design note is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R6
     - Power-up with speed low was never simulated, although the slow mode
       moves every bias and the CMFB target.
     - minor
     - A slow-mode start-up bench with the same definition as the fast one.
     - startup_slow row at every corner.
   * - R7
     - The boosted gate faced the grounded substrate, 4.52 V from gate to
       bulk at ff_cold, and the pass device saw 3.76 V from gate to drain.
     - serious
     - Main switch and tracking device in an isolated p-well on lower, the
       upper discharge device in a second box on its own source (design
       notes 5.1 and 5.2). The clock phases still overshoot the 3.6 V supply
       at ff_cold, so the row is not met there (design note 5.9).
     - stress row at every corner, pending with its figure.
   * - R8
     - The n-well of the precharge device sat on boost, 0.61 V below the
       device's p+ terminal at vdd once lower was grounded.
     - moderate
     - The well is switched between vdd and boost (design note 5.3), and
       lower is grounded before the gate falls (design note 5.5).
     - forward_function and forward_spectrum rows (0.3 V) at every corner.
   * - R9
     - The clamp of lower released on a fixed slow edge, so the input and
       vss fought through the tracking device for 3 ns (0.83 mA per pin).
     - moderate
     - The clamp is NAND(middle, on), released once the gate has risen past
       the tracking threshold (design note 5.4). The switch's own charge
       still draws 0.46 to 0.60 mA (design note 5.6).
     - input_peak row (0.8 mA) at every corner.
   * - R10
     - The offset difference between the paths put the fs/2 tone at
       -56.8 dBc in mismatch samples at ff_cold.
     - serious
     - Summing-node switches as four separate 2 um instances each (design
       note 5.7).
     - sfdr_fast_mismatch row, four samples at every corner.
   * - R11
     - With no mismatch the paths' sampling instants differ by about 8 ps at
       tt.
     - serious
     - Three attempts recorded (design note 5.8); the skew spreads from
       -7.1 ps to +8.0 ps over the corners.
     - path_skew row, pending with its figure.
   * - R12
     - vcmi jumps by about 0.3 V at every phase edge.
     - moderate
     - No change. It has recovered before either sampling instant, and the
       two paths see the same value there to 1 mV (1.0693 V against 1.0683 V
       at tt in the whole sign-off run).
     - vcmi_a_v and vcmi_b_v printed by the function bench.
   * - R13
     - The top of the input range was never checked: an output clipping at
       1.77 V per side would have passed every row.
     - serious
     - Nine function levels to +/-0.8 V, and the settled value after a
       full-scale step against the ideal.
     - function rows and the full_scale row at every corner.
   * - R14
     - The noise sweep left out the flicker noise below 10 kHz, and only the
       plain operating point was checked against the settled hold.
     - minor
     - The sweep starts at 1 Hz, with the fixture's inductors raised to
       1 TH so that they stay open there, and the ac and noise analyses'
       own operating points are checked against the settled hold.
     - noise_fast row; analysis_op_error_mv printed by the loop and noise
       benches, which stop with an error above 5 mV.
   * - R15
     - The whole run took 270.7 CPU minutes, over the 200 that a two-core
       machine can finish within the CI limit.
     - moderate
     - Shorter lead-ins and frozen holds, a 1 ns step limit in the loop and
       noise benches, reltol 3e-4 and trtol 10, and the drawn cells
       simulated with merged fingers (design note 5.10 and section 6).
     - CPU table of the README.

6 Review of the changed plan
============================

The second cut changed the bootstrap's topology (isolated wells, a switched
precharge well, the NAND clamp), split the summing-node switches, added rows
and changed the benches, the simulator options and the extraction that the
benches simulate. One reviewer read only the specification and a description
of these changes with the bootstrap's netlist, and ran decks of its own: two
bootstraps with ideal on and onb pulses, a 1 pF load each and a shared
1 kOhm input, at several corners and on and onb skews, a mismatch spread of
single devices over 60 seeds, and a small two-path spectrum at two reltol
values. It did not run the whole circuit, the clock generator, the OTA or the
CMFB.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R16
     - With ideal on and onb switching together, the gate falls 130 to
       360 ps before lower is grounded, the well goes to vdd while boost is
       still above it, and boost's p+ is forward biased by 0.32 to 0.33 V
       at ss_cold.
     - serious
     - Not changed in this cut. In the whole circuit, whose clock generator
       aligns p1 with p1b and p2 with p2b, the largest forward bias in the
       whole sign-off run is 0.25 V at ff_cold and 0.16 V at ss_cold. The
       order still rests on sizing, not on an interlock, so the margin
       depends on the alignment of the two phases.
     - forward_function and forward_spectrum rows at every corner; the
       crossed-corner table of the design notes.
   * - R17
     - Grounding lower first, with onb 0.4 to 1.0 ns late at ff_cold,
       pumps middle to 3.7 to 4.5 V through the NAND's input device, and
       the tracking device then joins the input to the grounded lower
       (0.85 to 1.08 mA). An interlock that discharges the gate only once
       clamp is high, with a smaller NAND, kept the forward bias at 0.23 V
       but left 0.87 to 0.93 mA of input current at ff_cold.
     - serious
     - Not changed in this cut, for the same reason as R16. A tracking
       device that turns off before lower is grounded is needed before
       the interlock can be taken. Open, in the closing note of this work.
     - input_peak and forward rows at every corner in the whole circuit.
   * - R18
     - At ff_cold the bootstrap's own nodes (control, the NAND's stack
       node) exceed 3.6 V even with on and onb inside the rails, so the
       stress row is not missed only through the clock's overshoot.
     - moderate
     - Accepted. Design note 5.9 names both, and the row stands on the
       pending list with its figure.
     - stress row, pending.
   * - R19
     - The kit draws length and width mismatch once per instance with no
       width scaling, so splitting a switch into four instances halves its
       length spread in simulation, which silicon would not show. Scaled
       by width alone, the first cut's 0.88 mV rms of path offset
       difference would become about 0.72 mV.
     - moderate
     - Accepted as a note. The rows are judged on the kit's statistics,
       and the narrower switches (8 um against 12 um) are a real gain. The
       offset difference between the paths is a constant that the ADC's
       background calibration removes with the gain mismatch. The finger
       merge keeps each schematic instance as one device, so the extracted
       netlist draws as many mismatch samples as the schematic.
     - sfdr_fast_mismatch row; the finger merge tests.
   * - R20
     - The +/-2 ps path_skew limit has no basis in the image budget
       (215 ps for -50 dBc, 68 ps for -60 dBc), and the skew is taken at
       vdd/2 rather than at the top-plate switch's threshold.
     - moderate
     - The limit stays as set for this cut, and the row stands on the
       pending list with its figure. At tt the instants at vdd/2 and at
       0.7 vdd differ by less than 0.2 ps.
     - path_skew row, pending.
   * - R21
     - A start-up figure of 0.012 us cannot be a power-up time.
     - moderate
     - No change. The figure runs from vdd crossing 90 % of its final
       value, as defined, and the circuit already works during the 1 us
       ramp. The bench applies nonzero levels and the measurement fails on
       an output that never settles (case S1).
     - startup and startup_slow rows.
   * - R22
     - With on high through power-up, lower floats up to 0.84 V above the
       input and the bootstrap is forward biased until about 60 ns after
       the ramp, and no row measures forward bias at power-up.
     - minor
     - The same power-up made ngspice stop at the box's diode in the
       start-up bench, so the main box's n-well was moved from vdd to boost
       (design note 5.12), and the box no longer forward biases. The other
       junctions of the bootstrap still do during the ramp, and no hold at
       power-up was added. forward_v is printed by the start-up benches and
       judged only in the function and spectrum benches after their
       lead-in.
     - startup rows at every corner; forward_v printed by startup and
       startup_slow.
   * - R23
     - The boost is 0.72 to 0.76 vdd in this netlist, not 0.88 vdd.
     - minor
     - The cell's comments were corrected.
     - none needed.

7 Findings of the model and its fits
====================================

The model and its fits met the following faults, each found in a run of the
model bench at tt on the extracted core (`signoff sim` of that bench or of a
fit-only copy of it). They change how the plan's model bench fits its
parameters, not the circuit. No reviewer was asked to read these changes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - A fit record of two tones (3 fs/32 and 7 fs/32) gave cubic terms of
       +0.0018 and -0.0018 1/V^2 and gains 0.1 % apart in the two paths,
       and a model SFDR of 72.7 dB against the transistors' 82.8 dB. The
       input network's loss over frequency, which the model has no term
       for, went into the cubic term.
     - serious
     - The fit record is a staircase of shuffled settled levels under one
       tone at the spectrum's own frequency (design note 9.1). Model and
       transistor SFDR now agree within 0.1 dB at tt and in the three
       mismatch samples.
     - model bench, model_sfdr_db beside transistor_sfdr_db in each run;
       staircase cases of tests/test_fit.py.
   * - M2
     - The residue and the sampling instant share the image between them:
       the fitted instants are 16 to 23 ps apart where the early phases are
       7 ps apart, with residues of 9.4e-4 and 2.9e-4.
     - moderate
     - Accepted. In the whole run of commit 014ace1 the model's image lies
       within 0.4 dB of the transistors' in two of the three mismatch
       samples, and 5.5 dB apart in the third with both below -75 dBc.
       Without mismatch the model gives -77.55 dBc against the fast
       spectrum's -79.38 dBc at tt. The skew that the datasheet quotes is
       the function bench's, not the fit's.
     - model_image and model_image_typical rows.
   * - M3
     - The staircase fit leaves 95 uV rms of misfit, because large steps
       partly slew the OTA and the residue term is linear.
     - minor
     - Accepted, with a misfit limit of 0.1 % of full scale in the fit
       (design note 9.2).
     - the fit's residual check in every model bench run.
   * - M4
     - The model bench adds three runs of 7 to 9 minutes at tt to a whole
       run already over its CPU target, and its own row on that bench made
       the planted fault rerun one more after every other bench.
     - moderate
     - The fast spectrum and the model bench's records take a 2 ns step
       (design note 7, item d), and the model's own row reads a 2 minute
       fit-only bench (design note 9.6). The CI time stays on the pending
       list with its figure.
     - CPU table of the README.
