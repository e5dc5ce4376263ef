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
(section 3), and every figure quoted here comes from the schematic.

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
       pin every held capacitor at its settled voltage through a source and
       a 1 GH inductor, and stop with an error when the operating point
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
       the substrate gives 3.9 to 4.6 V (section 3, finding R1).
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

Work on the first cut changed a phase and the bench mechanics, so the
changed plan was reviewed again by one reviewer who read only the
specification and the changed plan.

R1 The stress rule and the bootstrap
   The plan puts the boosted node at the input plus 0.88 vdd (about 4.6 V
   at ff_cold) and asks that no device see more than 3.6 V between any two
   terminals. Both cannot hold on a grounded substrate, because the upper
   discharge device's drain and the switch's gate face the substrate at
   the boosted voltage. The row is left as written and pending, with its
   figure.
