.. ============================================================================
.. design_notes.rst   Design failures met, with cause and fix
.. ============================================================================

==============================
cestwopathhold design notes
==============================

Each failure below was met while the first transistor cut was built. The
note names the block, what was seen, the cause and the fix. Figures come
from block testbenches outside the repository unless a bench of the
project is named.

1 OTA, bias and CMFB
====================

1.1 Gain short at ss_hot
   The DC gain at the 1.40 V output common mode was 64.2 dB at ss_hot,
   below the 66 dB target. The PMOS load was in triode (0.24 V across it
   against a 0.28 V saturation voltage). vbpc was moved to leave about
   0.35 V on the load, and the input pair and NMOS cascodes were lengthened
   to 0.5 um and 1.0 um.

1.2 vcmi too low in slow mode
   With the level-shift diode current following the mode in full, vcmi fell
   to 0.84 V in slow mode at fs_hot, out of its 0.95 to 1.25 V window. Half
   of that current is now fixed and half follows the mode, which gives
   0.97 to 1.09 V in slow mode.

1.3 Hold-loop phase margin 57 degrees
   The input-side hold switch and the cascode node each add a pole near
   200 MHz. Shrinking the cascode or the input pair cost 3 to 4 dB of gain,
   so a 0.35 pF differential capacitor across the outputs was added. It
   leaves the common-mode loop alone and slows fast-mode settling from
   9.6 ns to 11.5 ns.

1.4 Slow vcmi recovery
   The top-plate switches kick vcmi up by about 0.16 V at tt as they turn
   on, and only the follower's sink pulls it back. The sink was raised from
   40 uA to 60 uA.

1.5 Fixed bias branches above their current
   The weak-inversion sinks run with 1.5 V to 2 V across them against a
   0.6 V to 0.8 V reference diode, so they carry 3.9 uA instead of 2.5 uA.
   The self-cascode voltages were set at the real current. Slow-mode bias
   current is 24.5 uA against a 25 uA budget.

2 Bootstrap and sampler
=======================

2.1 Bootstrap on-resistance
   A 10/0.45 um main switch gave 298 to 326 Ohm at ss_hot. It was widened to
   24 um, drawn as four 6 um instances.

2.2 Single-instance switches doubled the path skew
   The kit draws one length mismatch per instance, so one 14 um bootstrap
   switch gave 2.3 ps of path skew per sigma and one 40 um top-plate switch
   2.5 ps. Each is now four instances, which averages the draws.

2.3 Summing-node switches on the late phases
   With the summing-node hold switches on p2 and p1, the charge of the
   output transmission gates reached the floating summing node as they
   opened and was handed to the next path: the held value came out 1.25 %
   low at full scale, depending on the previous sample. The summing-node
   switches now run on p2e and p1e, so they open first. This changes a
   phase of the plan; its review is in the design review.

2.4 Bootstrap lower plate dipped below ground
   Released together with onb, the lower plate of the boost capacitor
   dipped 0.57 V below vss at turn-on, and the start device saw vdd plus
   0.57 V. A slow-falling inverter of on now holds the lower plate until the
   boost charge reaches the gate, and the start device was made weaker. The
   dip is now 25 mV.

2.5 Start devices that were tried and removed
   A start device referred to the input did not turn the switch on at the
   slow corners with the input at 1.8 V. A start device gated by on lifted
   the lower plate before the gate rose, so boost charge leaked out through
   the precharge device. Both were removed.

3 Clock generator
=================

3.1 Slow slicer edges
   A long-channel slicer (L = 2 um) gave slow edges and 46 ps of skew
   spread over the corners. The slicer is now short-channel, held at the
   trip point of a long-channel replica with a matched switching point.

3.2 Early phase rose too early
   p1e rose 0.34 ns before p1 and cut the non-overlap gap. Its pre-driver
   is now a NAND gated by the split phase, so both rise together.

3.3 Early lead too long
   A two-inverter delay chain gave a 0.76 ns lead at ss_hot. The chain was
   removed, and a stacked pull-up now sets the lead (0.27 to 0.52 ns).

3.4 Split imbalance
   The pass gate of the balanced split was 30 to 60 ps faster than the
   inverter. The pass-gate size now flattens the skew over the corners and
   the steer NMOS width centres it (7 to 10 ps per 0.1 um).

3.5 Receiver input beyond the rails
   With a 0.12 us bias constant and no divider, slow mode swung the slicer
   input from -1.0 V to 4.1 V at tt. A capacitive divider to 0.55 of the
   clk step and a 0.28 us constant keep it between 0.30 V and 2.98 V at
   ff_cold. Split between vss and vdd, the divider also lets the slicer
   input follow the replica while vdd ramps.

3.6 Operating point at ff_cold
   At DC the receiver sits at its own threshold and the block alone has no
   operating point at ff_cold. No bench of the project needs one: the
   transients start from a supply ramp, and the frozen-hold benches pin the
   receiver's capacitors.

4 Benches
=========

4.1 No DC operating point
   The whole circuit has floating capacitor nodes and a latch in the phase
   generator, so a transient started from an operating point stopped with
   'timestep too small'. Every transient bench now ramps vdd from zero in
   100 ns and starts with uic, which is a power-up.

4.2 Frozen-hold fixture stopped the transient
   With the source and 1 GH inductor of the frozen-hold fixture across the
   held capacitors, the transient stopped at the first clock edge with
   'timestep too small'. Each fixture branch now also holds a 1e20 Ohm
   resistor, which keeps it out of the transient and is lowered to 1 mOhm
   before the operating point.

4.3 Operating point of the frozen hold
   The operating point after the transient converged only by source
   stepping in the noise bench and not at all in the loop bench. The phase
   generator is a latch, so the benches first named the frozen phases with
   .nodeset, later replaced by pins (4.8). The noise analysis repeats its
   own operating point without the stepping fallbacks, so the noise bench
   sets noopiter before it.

4.4 Supply ramp in the operating point
   The operating point after the transient took the supply ramp's value at
   time zero, so vdd was 0 V in it. The supply and speed sources of the
   loop and noise benches now carry a DC value beside their ramp.

4.5 Phase reference of the loop gain
   The OTA's dominant pole lies near 50 kHz, so a sweep from 100 kHz read a
   low-frequency phase of -43 degrees and overstated the margin by as much.
   The sweep now starts at 1 kHz, where the fixture inductors are still
   open, and the margin is taken against the nearest whole turn of the
   low-frequency phase.

4.6 Stopped clock and the AC-coupled receiver
   The settling bench stopped the clock for 1 us, and the loop and noise
   benches froze it for 0.5 us before their operating point. With clk
   stopped the slicer input drifts toward its trip point, so the phases can
   flip after about 1.1 us, earlier with slicer offset. Every frozen hold
   now lasts 200 ns, over 100 time constants of the hold loop.

4.7 Voltages across the bootstrap
   The stress row counts every pair of terminals. The boosted gate node sits
   at the input plus about 0.88 vdd against the grounded substrate, so the
   gate-to-bulk voltage of the main switch and the drain-to-bulk voltage of
   the upper discharge device reach 3.9 to 4.7 V over the corners. Over
   gate, drain and source alone the worst is 3.76 V at ff_cold, on the gate
   and drain of the PMOS that passes the boost charge, when its gate is at
   vdd and the switch gate undershoots ground. The row is pending.

4.8 Operating point of the frozen hold over the corners
   In the first whole run the loop bench's operating point did not converge
   at ss_cold in either mode, and the bench stopped on op_error_mv. A
   1e12 Ohm rshunt fixed ss_cold but, in the next whole run, let the noise
   bench's operating point at tt land 3.3 V away from the settled hold. The
   cause is the latch of the phase generator, which nodesets only guide.
   The fixture now also pins the six phase nets to their settled levels
   through the same source and inductor branch, and the operating point
   converges by dynamic gmin stepping at tt and ss_cold (op_error_mv 0.21
   and 0.04 mV). The rshunt was taken out again, and so were the .nodeset
   lines on the phases, which the pins make redundant.

5 Corners, mismatch and stress
==============================

The failures below were met while the first cut was brought to every corner
and mismatch sample and its core was drawn. Unless a bench of the project is
named, the figures come from short whole-circuit benches outside the
repository (a 1 us run at a constant or sinusoidal full-scale input, or a
0.8 us run at a quiet input), simulated on the schematic with `signoff sim`.

5.1 Boosted gate against the substrate
   The boosted gate sits at the input plus 0.88 vdd, so the gate-to-bulk
   voltage of the main switch and the drain-to-bulk voltage of the upper
   discharge device reached 4.52 V at ff_cold. The main switch and the
   tracking device now sit in an isolated p-well (the kit's isolbox) tied to
   lower, which is the input while the switch is on and vss while it is off,
   and the upper discharge device in a second box tied to its own source. The
   largest voltage across a bootstrap device fell to 3.45 V at tt, and the
   main switch lost its body effect.

5.2 Shared isolated well forward biased
   With the upper discharge device in the same box as the main switch, middle
   was pulled to vss while lower still sat at the input, which forward biased
   the box by 0.91 V at every turn-off. That device now has a box of its own
   on middle.

5.3 Precharge well below its source
   With the n-well of the precharge and pass devices on boost, boost fell to
   0.79 vdd when lower was grounded while the precharge device's p+ terminal
   sat at vdd, a forward bias of 0.61 V. The well is now switched, to vdd
   while off (gate low) and to boost while on (control low). With a 1 um
   switch to boost the well lagged the rising boost by 0.36 V, so that switch
   is 4 um.

5.4 Turn-on contention
   The clamp of lower released on a fixed slow edge after on, so the
   tracking device joined the input to vss for about 3 ns (0.83 mA per pin).
   An inverter on middle, which follows the gate, released the clamp when the
   gate had risen past the tracking device's threshold, but a weak inverter
   left 0.25 ns of overlap. The clamp is now a NAND of middle and on with a
   strong stacked pull-down.

5.5 Turn-off forward bias
   With the clamp released by middle only, lower was grounded after the gate
   had fallen. The opening switch kicked its output, the bottom plate that
   now floats behind an open top plate, 0.35 V below the p-well (ff_cold).
   The NAND grounds lower as soon as on falls, and the discharge device was
   halved so that the gate falls after lower. In the whole sign-off run the
   largest forward bias of a bootstrap or sampler junction in the function
   bench is 0.16 V at tt and 0.25 V at ff_cold.

5.6 Input kick
   Once the contention was gone, the current into a pin still peaked at 0.46
   to 0.60 mA (tt to ff_cold). It is the charge of the switch itself: the
   gate charge, which the input supplies through the boost capacitor's lower
   plate at turn-on, and the channel charge, which returns to the pin at
   turn-off, about 0.3 pC each. The pass device was narrowed to 1.5 um,
   which spreads the turn-on. The row on input_peak_ma holds it to the
   0.8 mA that a full-scale change already draws through the 1 kOhm source.
   In the whole sign-off run it is 0.38 mA at tt and 0.52 mA at ff_cold.

5.7 Offset difference between the paths
   In the twenty mismatch samples of the first cut the fs/2 tone took SFDR
   down to 56.8 dB. Over twelve samples of the quiet-input bench at ff_cold
   the offset difference between the paths was 0.88 mV rms (1.36 mV at
   worst), where 1 mV puts the tone at -60 dBc. With each summing-node switch
   drawn as four separate 2 um instances instead of one 12 um device it fell
   to 0.32 mV rms (0.58 mV at worst). A switch between the two top plates of
   each path, opened after the top-plate switches on a delayed early phase,
   was also tried and gave 0.35 mV rms over six samples, so it was not kept.

5.8 Skew between the paths
   path_skew_ps in the function bench spreads from -7.1 ps (tt) to +8.0 ps
   (ss_hot) over the five corners in the whole sign-off run, and reaches
   -12.5 ps at fs_cold among the crossed corners. In short runs of the first cut's clock generator it
   spread from -8.4 ps (tt) to +10.8 ps (ss_hot). Path A's sampling edge
   passes a rising slicer output, a falling steer and a rising flip, and
   path B's the opposite edges and the pass gate, so each stage adds a
   corner-dependent difference of 3 to 40 ps, and they cancel only in part.
   Three attempts are recorded.

   a. A differential receiver (sense against trip, cross-coupled PMOS loads)
      whose two outputs fed matched inverters, so that both sampling edges
      start as a falling edge of one side of a pair. With one input fixed at
      trip, the tail follows sense on the rising edge only, and the skew grew
      to 200 ps at tt and 900 ps at fs_hot.
   b. A replica of the slicer at its own lengths, a third of its width,
      instead of the long-channel replica. The spread grew to -15.5 ps
      (ff_cold) to +9.8 ps (ss_hot).
   c. The steer trim. It moves every corner by 7 to 10 ps per 0.1 um, so at
      best it centres the 19 ps spread, leaving about 9.6 ps.

   The row stands on the pending list with its figure.

5.9 Stress at 3.6 V
   At ff_cold the supply is 3.6 V, the limit of the stress row itself. The
   clock generator's phases overshoot it by up to 31 mV as they switch, so
   every switch gated by a phase sees more than 3.6 V from gate to bulk, and
   the bootstrap's own logic nodes (clamp, control and the NAND's stack node)
   overshoot or undershoot the rails by up to 0.12 V. Three attempts are
   recorded, each in the 1 us full-scale bench at ff_cold.

   a. The isolated wells of notes 5.1 and 5.2 with a clamp inverter on
      middle: 3.79 V, from the clamp overshooting vdd as on rose.
   b. The NAND clamp with a 3 um pull-up on on: 3.75 V.
   c. A 1 um pull-up on on and a 1 um pull-up on middle: 3.72 V, kept. A
      narrower engage, release and stack device on top of it gave 3.76 V,
      because the clamp then undershot further.

   With the drawn cells the function bench gives 3.67 V at ff_cold
   (`signoff sim signoff/cestwopathhold.toml function --corner ff_cold`).
   The row stands on the pending list with its figure.

5.10 Extracted fingers
   Magic writes every finger as a device, so the drawn OTA simulated as 172
   transistors against 9 in its schematic, and the function bench took 71 %
   longer. The whole-circuit benches now simulate the extraction with the
   fingers of each schematic instance merged back into one device
   (`scripts/merge_fingers.py`), which keeps every extracted capacitance and
   each separate instance that the schematic draws for its mismatch. A first
   version merged every parallel finger on the same nets, which folded the
   sampler's four separate top-plate and summing-node instances back into
   one device each and with them the mismatch draws that note 5.7 relies on;
   the merge now stops at the schematic's count of instances. KLU cut a
   function run by 5 % only and was not adopted.

5.11 Frozen-hold operating point with the drawn sampler
   With the sampler's extraction in place of its schematic, the loop
   bench's operating point at ss_cold failed by dynamic and true gmin
   stepping, by source stepping and by the transient operating point, and
   the run took 18 minutes to fail. Pinning the inner node of the clamp's
   NMOS stack, which floats in the off bootstrap, and a longer clocked
   lead-in did not help. A 1e12 Ohm shunt on every node, set only before the
   frozen hold's operating point, lets dynamic gmin stepping finish
   (op_error_mv 0.06 mV at ss_cold), and left the margins at tt unchanged to
   0.01 degree. The stack nodes stay pinned as well.

5.12 Isolated well at power-up
   In the start-up bench at tt and ff_cold and in the slow spectrum at
   ff_cold, ngspice stopped with 'timestep too small' at the isolation box's
   diode. During the supply ramp the input (1.65 V) sits above vdd (1.2 V),
   so with its n-well on vdd the main box was forward biased. The box's
   n-well now rides on boost, which never falls below lower, and gmin was
   raised to 1e-11 S; both runs now finish. The box's capacitance on boost
   lowers the boost a little: the held error at tt rose from 0.007 % to
   0.016 %, and the input kick fell from 0.42 to 0.38 mA at tt.

6 Crossed corners
=================

Each block's shortest bench was run once at seven corners that cross the
locked ones: the skewed processes at both temperature ends at 2.7 V
(sf_cold, sf_hot, fs_cold; fs_hot is locked), fast devices at 2.7 V and
125 C (ff_hot_low), slow devices at 3.6 V and -40 C (ss_cold_high), and the
passives against the transistors (ff_cold with worst-case resistors and
capacitors, ss_hot with best-case ones). The corners are in
`corners/crossed.toml`, and `make crossed` appends them to each
configuration and runs its bench with `signoff sim`: the function bench of
the whole circuit (extracted sampler, bootstrap, OTA and CMFB, schematic
bias and clock generator), and the drawn blocks' own benches on their
extracted layouts. The function and bootstrap figures come from the design
as signed off; the OTA, CMFB and sampler figures come from a run made
before the bootstrap's box moved to boost (note 5.12), which their benches
do not contain. Every block works at every crossed corner, and the figures
are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Held error (%)
     - Stress (V)
     - Forward (V)
     - Input peak (mA)
     - Path skew (ps)
     - OTA PM (deg)
     - CM error (mV)
     - Gain mismatch (%)
     - Ron (Ohm)
   * - sf_cold
     - 0.0122
     - 2.93
     - 0.15
     - 0.34
     - -2.4
     - 71.4
     - 8.6
     - 1.2e-05
     - 66
   * - sf_hot
     - 0.0315
     - 2.87
     - 0.13
     - 0.24
     - 1.8
     - 71.5
     - 7.4
     - 1.2e-05
     - 127
   * - fs_cold
     - 0.0159
     - 2.94
     - 0.18
     - 0.32
     - -12.5
     - 72.1
     - 9.2
     - 1.2e-05
     - 63
   * - ff_hot_low
     - 0.0301
     - 2.82
     - 0.13
     - 0.27
     - -2.5
     - 72.9
     - 7.4
     - 1.3e-05
     - 119
   * - ss_cold_high
     - 0.0125
     - 3.70
     - 0.16
     - 0.43
     - -4.9
     - 73.3
     - 10.2
     - 1.1e-05
     - 54
   * - ff_cold_rcwcs
     - 0.0203
     - 3.68
     - 0.18
     - 0.53
     - -10.2
     - 73.4
     - 9.4
     - 1.1e-05
     - 49
   * - ss_hot_rcbcs
     - 0.0306
     - 2.84
     - 0.14
     - 0.22
     - 8.1
     - 71.0
     - 8.5
     - 1.3e-05
     - 135

Every row of the function bench holds there except two that are already
pending at the locked corners. The stress row misses at the two corners with
a 3.6 V supply (3.70 V at ss_cold_high, 3.68 V at ff_cold_rcwcs), for the
reason of note 5.9, and path_skew misses at six of the seven, by up to
-12.5 ps at fs_cold (note 5.8). No block was changed for a crossed corner,
and none of them became a row of its own.

7 Simulator options and record lengths
======================================

The first cut's whole run took 270.7 CPU minutes, over the 200 that a
two-core machine could finish within the CI limit. Three attempts were made
on the bench side in the second cut and a fourth when the model bench was
added, and each is kept.

a. Shorter records: the function lead-in from 19.5 to 9.5 clock periods,
   the fast-spectrum lead-in from 1.5 us to 0.4 us, the clocked lead-in
   before the frozen hold from 30 to 14 periods (fast) and from 8 to 5
   (slow) in the loop bench and to 14 in the noise bench, the settling
   bench's from 20 to 8 periods, and the fast start-up record from 6 us to
   2 us. The loop and noise benches also got a 1 ns step limit: without one,
   ngspice held their transients to 0.1 ns steps, which halved their time.
b. reltol 3e-4 (from 1e-4) and trtol 10 (from 7). In the fast spectrum at
   tt, reltol 3e-4 with a 0.75 us lead-in cut a run from 559 s to 327 s, and
   trtol 10 took it to 298 s.
c. The drawn cells simulated with their fingers merged (note 5.10).

d. A maximum step of 2 ns, from 1 ns, in the fast spectrum and in the model
   bench's records. At tt the fast spectrum went from 393 s to 346 s of CPU
   time (`signoff sim` of that bench alone), SFDR from 82.77 to 82.61 dB and
   the image from -79.66 to -79.38 dBc. The slow spectrum already used 2 ns.

A maximum step of 4 ns in the slow spectrum cut 14 % more, but the run at
ff_cold then stopped at the isolation box's diode, so the step stays at
2 ns. reltol 5e-4 cut another 19 % from the fast spectrum but moved its
image by 1.8 dB, and KLU cut 5 %; neither was adopted. gmin was raised to
1e-11 S for the power-up of note 5.12.

The rows that these changes touch are listed in the following table, at tt
on the drawn core. Before is the benches as they stood in the first cut,
with reltol 1e-4 (`signoff sim` of each bench with those decks, outside the
repository); after is the whole sign-off run named in the README. Every
change is far inside its row's margin. The path skew moved by 0.8 ps, which
is large against the project's +/-2 ps but small against the skew itself.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Before
     - After
   * - function_typical (%)
     - 1
     - 0.0154
     - 0.0156
   * - path_skew (ps)
     - +/-2
     - -7.86
     - -7.09
   * - stress (V)
     - 3.6
     - 3.435
     - 3.433
   * - forward_function (V)
     - 0.3
     - 0.158
     - 0.157
   * - input_peak (mA)
     - 0.8
     - 0.386
     - 0.382
   * - sfdr_fast (dBc)
     - 60
     - 82.84
     - 82.77
   * - image_fast, nominal (dBc)
     - -50
     - -79.01
     - -79.66
   * - sfdr_slow (dBc)
     - 60
     - 82.24
     - 82.18
   * - settling_fast (%)
     - 0.1
     - 0.0010
     - 0.0026
   * - full_scale (%)
     - 1
     - 0.087
     - 0.085
   * - noise_fast (uV)
     - 350
     - 243.3
     - 248.9
   * - pm_fast and pm_slow (deg)
     - 60
     - 75.62 and 82.20
     - 75.62 and 82.19
   * - pm_cm_fast and pm_cm_slow (deg)
     - 45
     - 94.87 and 91.30
     - 94.88 and 91.28
   * - startup (us)
     - 3
     - 0.0125
     - 0.0122
   * - startup_slow (us)
     - 3
     - 1.0002
     - 1.0002

Before the model was added the whole run took 266 CPU minutes and 38
minutes of wall time on 8 cores (257 and 36 minutes in a second run), of
which the 25 fast spectra took 154 minutes. With the model benches and the
2 ns step, the whole `.ci/run` of commit 014ace1 used 335 CPU minutes (user
and system time) and 49 minutes on 8 cores. The benches that did not change
took 15 to 25 % longer in that run than before, and the model benches with
their fault added 32 minutes. The next whole run, of commit b275b30 with
only documents changed, used 313 CPU minutes and 46 minutes with the same
figures. The item stands on the pending list with that run's figures.

8 Layout
========

The drawn cells met these faults on their way to a clean DRC and LVS run in
the kit's deck and signoff's Magic and netgen.

8.1 Latch-up distance in the OTA
   With taps only at the cell's edge, PMOS and NMOS fingers lay more than
   20 um from a tap (LU.a, LU.b). A ptap strip now runs between the input
   pair and the NMOS cascodes, and an ntap strip along the bottom of the
   n-well.

8.2 Tap strips that overlap
   Where the OTA's side ntap strips crossed the horizontal strip, the two
   PCells' contacts collided (Cnt.b), and pulling the side strips back
   0.3 um left the ptap implants too close (pSD.b). The side strips stop
   short and are joined on Metal1, with a pSD patch over each joint.

8.3 Dummy gates on the bias lines
   Stretching every gate line of an OTA row to one length joined the dummy
   gates to them, which shorted vcmfb to vdd and vbn to vss in LVS. The dummy
   gates are now left out of the stretch.

8.4 N-well margin inside the thick-oxide marker
   The ntap1 PCell draws its n-well 0.24 um beyond its active, and the
   isolbox PCell puts its n+ ring 0.24 um inside its n-well, while the deck
   wants 0.62 um inside ThickGateOx (NW.e1). The CMFB and OTA draw their
   n-well 0.62 um past the tap, and the bootstrap leaves the oxide marker
   out over each box's ring.

8.5 Isolation box in LVS
   signoff's LVS refuses the isolbox lines of the bootstrap's schematic, and
   Magic extracts no device for the box. The stand-in configuration and the
   merged netlist of the README (section 5) carry the check and the
   junctions; the item stands on the pending list as a fault of the tool.


9 Model and its fits
====================

The model's parameters are fitted by the model bench from a record of the
whole circuit in the same ngspice session as the transistor spectrum it is
compared with. The figures below are from `signoff sim` of that bench, or of
a fit-only copy of it, at tt on the extracted core, unless a note says
otherwise.

9.1 Two-tone fit traded gain against the cubic term
   The first fit record drove two tones of 0.35 V at 3 fs/32 and 7 fs/32.
   The fit gave gains of 0.99928 and 1.00034 and cubic terms of +0.0018 and
   -0.0018 1/V^2 in paths A and B, and the model equations, evaluated in
   Python on those parameters, gave an SFDR of 72.7 dB against the
   transistors' 82.8 dB. The input network (1 kOhm source, switch and
   sampling capacitor) loses gain with frequency, which the model has no
   term for, and a misfit of about 150 uV rms went into the cubic term with
   opposite signs in the two paths. The fit record is now a staircase of 40
   shuffled levels of up to +/-0.5 V, one for each held sample, under the
   spectrum tone itself at 0.25 V. Gain, cubic term and residue then come
   from settled levels, and the sampling instant from the tone's slope at
   the record's own frequency. With it the model gives an SFDR of 82.85 dB
   against the transistors' 82.60 dB in the same session.

9.2 Misfit left by the staircase fit
   The staircase fit leaves 95 uV rms (269 uV at most) between the held
   samples and the model. Steps of up to 1 V between successive levels
   partly slew the OTA, so the error left at the end of a hold is not
   proportional to the step, as the model's residue term assumes. The fit
   accepts a misfit of up to 1.6 mV (0.1 % of full scale), and the
   model's spectrum is judged against the transistors' in the same session
   rather than against the misfit.

9.3 Residue and sampling instant move together
   At tt the fit puts path B's sampling instant 19.3 ps before path A's,
   against the 7.1 ps that the function bench reads from the early phases,
   and gives residues of 9.4e-4 and 2.9e-4. A residue acts on a tone like a
   delay of about the residue times half a clock period, so the two
   parameters share the image between them. The model's image was -77.4 dBc
   against the transistors' -80.0 dBc, both below -70 dBc, so the gap row
   reads 0.

9.4 Seconds in the model runner
   The first runner stopped Icarus after 600 s. The record testbench already
   stops itself after a count of clock periods, so the runner has no time
   limit of its own.

9.5 Planted fault in the clock generator
   With path B's early-phase pull-down at 0.5 um, the model bench fitted
   path B's instant 599 ps late and its gain 2.2 % low, and gave a model
   image of -35.75 dBc against the transistors' -35.81 dBc (a patched copy
   of the project, `signoff sim` of the model bench at tt with a 1 ns step).
   The row model_image_typical then fails, as the fault entry expects.

9.6 The model's own row on the long bench
   The row model_image_typical first read the model bench itself, so that
   the planted fault reran a 7 to 9 minute run after every other bench, and
   the whole run took 59 minutes on 8 cores (commit d949c5b). The row now
   reads a bench of the fit record alone with the model run on it, which
   takes about 2 minutes and gives the same fit (-77.55 dBc at tt in both),
   and the whole run took 49 minutes. signoff starts the benches in the
   order of the rows, so the model bench, whose locked row comes late,
   still starts after the spectra.

9.7 Results tables
   When the CPU table was widened to read the command benches' logs, it
   counted every log command of a run, so each transient run was counted
   twice (390 minutes for the run of commit d949c5b). It now counts only
   the simulator's and the command's own log. The datasheet's table first
   left out the noise row, whose runs are named by corner and 125 C; it now
   takes any run of a corner that is not a mismatch sample.
