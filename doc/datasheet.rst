==========================================
cestwopathhold  Two-path sample-and-hold
==========================================

1 Description
=============

cestwopathhold is a double-sampled, two-path sample-and-hold for the error
ADC of a digitally controlled buck converter, in IHP SG13G2 on the 3.3 V
sg13_hv devices. Each path samples the differential input onto one
capacitor pair on its own clock phase and then holds on that pair, flipped
around one shared telescopic OTA, so the gain rests on no capacitor ratio
and the OTA works in both phases. The output rate is twice the clock rate:
40 MS/s from a 20 MHz clock in fast mode and 5 MS/s from 2.5 MHz in slow
mode, where the speed pin cuts the OTA bias eightfold.

Path A tracks while clk is high and samples at its falling edge. Path B
tracks while clk is low and samples at its rising edge. Each path holds for
the next half period, and its held output is read at the clk edge that ends
that hold, so the output alternates A, B, A, B. Any difference between the
paths (gain, offset, sampling instant) puts an image of an input tone at
fs/2 - fin. The design holds it with one OTA for both paths, bottom-plate
sampling on early phases from a balanced generator, common-centroid
capacitors and matched, bootstrapped switches in isolated p-wells.

The block diagram shows the signal path and the clock and bias cells.

::

   vinp --1k--+-[bootstrap A+]--+                       +----------- voutp
              +-[bootstrap B+]--+  sampler              |  ota         (1 pF)
   vinn --1k--+-[bootstrap A-]--+  Cs A+-, B+- (1 pF)   +- telescopic - voutn
              +-[bootstrap B-]--+  top plate and hold   |  + cmfb      (1 pF)
   clk --[clockgen]-- p1 p1b p1e p2 p2b p2e ------------+
   ibias, speed --[bias]-- vbn vbnc vbpc vbp vcmi           vcm -- cmfb

2 Pins
======

The top cell, cestwopathhold, has the following pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - vdd
     - supply
     - 2.7 V to 3.6 V
   * - vss
     - ground
     - substrate and analog ground
   * - vinp, vinn
     - analog input
     - differential input, 1.6 V peak-to-peak full scale around vcm
   * - voutp, voutn
     - analog output
     - held sample, valid at the clk edge that ends each hold
   * - clk
     - digital input
     - sampling clock, CMOS levels
   * - speed
     - digital input
     - static, high for fast mode and low for slow mode
   * - ibias
     - current input
     - 10 uA reference current into the pin
   * - vcm
     - analog input
     - 1.40 V common-mode reference

3 Operating conditions
======================

Every figure of this datasheet holds within the following conditions. The
corners of section 4 lie at their edges.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 2.7
     - 3.3
     - 3.6
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Clock, fast mode
     -
     - 20
     -
     - MHz
   * - Clock, slow mode
     -
     - 2.5
     -
     - MHz
   * - Clock duty cycle
     -
     - 50
     -
     - %
   * - Clock edge time, 0 to 100 %
     -
     - 0.375
     -
     - ns
   * - Reference current ibias
     -
     - 10
     -
     - uA
   * - Common-mode reference vcm
     -
     - 1.40
     -
     - V
   * - Source resistance, each input
     -
     - 1
     -
     - kOhm
   * - Load capacitance, each output
     -
     - 1
     -
     - pF

The clock duty cycle must be held much closer to 50 % than a plain clock
buffer gives, because a duty error moves path A's sampling instant against
path B's (section 7). Slower clock edges move the two paths' sampling
instants apart and raise the image (section 7).

4 Electrical characteristics
============================

The figures are judged at five corners of process, supply and temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
   * - tt
     - typical
     - 3.3
     - 27
   * - ss_hot
     - slow, worst-case R and C
     - 2.7
     - 125
   * - ss_cold
     - slow, worst-case R and C
     - 2.7
     - -40
   * - ff_cold
     - fast, best-case R and C
     - 3.6
     - -40
   * - fs_hot
     - fast NMOS, slow PMOS
     - 2.7
     - 125

The characteristics below are the minimum, typical (tt) and maximum over
the five corners, or over the fixed-seed mismatch samples where the last
column says so. Every figure comes from the whole sign-off run that
`.ci/run` made on a clean clone of commit 014ace1 on 2026-12-20, simulated
with the sampler, bootstrap, OTA and CMFB as extracted layout and the bias
and clock generator as schematic, except the model rows, which come from
the real-number model fitted in the same run. Transistor
spectra are coherent 128-sample records at fin = 15 fs/128 and -1 dBFS.
Noise is an estimate from .noise and kT/C at 125 C, because ngspice has no
periodic noise analysis. It is an upper bound, because the integration
starts at 1 Hz, where the summing nodes float in the frozen hold. In
operation they are reset every clock period, so the held samples never see
that low-frequency noise.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Min
     - Typ
     - Max
     - Runs
   * - Held error, nine levels over +/-0.8 V
     - %
     - 0.01056
     - 0.0156
     - 0.02963
     - 5 corners
   * - Gain error before trim
     - %
     - -0.04538
     - -0.02147
     - -0.007844
     - 5 corners
   * - Offset before trim
     - mV
     - -0.02214
     - -0.009193
     - 0.007181
     - 5 corners
   * - Path skew, B less A less T/2
     - ps
     - -7.091
     - -7.091
     - 7.958
     - 5 corners
   * - Fast SFDR, image bin left out
     - dBc
     - 78.61
     - 82.61
     - 90.71
     - 5 corners
   * - Fast SFDR, every spur counted
     - dBc
     - 78.61
     - 79.38
     - 87.05
     - 5 corners
   * - Fast image, no mismatch
     - dBc
     - -103.9
     - -79.38
     - -79.27
     - 5 corners
   * - Fast image, four mismatch samples
     - dBc
     - -107.7
     - 
     - -72.39
     - 20 samples
   * - Fast SNDR
     - dB
     - 77.02
     - 77.46
     - 83.56
     - 5 corners
   * - Slow SFDR, image bin left out
     - dBc
     - 78.49
     - 82.18
     - 89.05
     - 5 corners
   * - Slow SFDR, every spur counted
     - dBc
     - 78.49
     - 82.18
     - 89.05
     - 5 corners
   * - Slow image, no mismatch
     - dBc
     - -103.7
     - -103.7
     - -91.49
     - 5 corners
   * - Slow SNDR
     - dB
     - 78.28
     - 81.8
     - 86.56
     - 5 corners
   * - Fast settling error at the end of hold
     - %
     - 0.0004813
     - 0.002575
     - 0.01628
     - 5 corners
   * - Full-scale error after a step
     - %
     - 0.08474
     - 0.08474
     - 0.09816
     - 5 corners
   * - Input-referred noise, fast, estimate
     - uV rms
     - 241.8
     - 248.9
     - 278.4
     - 5 corners
   * - Hold-loop phase margin, fast
     - deg
     - 71.06
     - 75.62
     - 76.04
     - 5 corners
   * - Hold-loop phase margin, slow
     - deg
     - 81.05
     - 82.19
     - 82.42
     - 5 corners
   * - Power, fast mode
     - mW
     - 1.713
     - 2.349
     - 2.747
     - 5 corners
   * - Power, slow mode
     - mW
     - 0.2873
     - 0.4412
     - 0.6309
     - 5 corners
   * - Start-up to settled output, fast, from vdd at 90 % of a 1 us ramp from 0 V, clock running
     - us
     - 0.01179
     - 0.01225
     - 0.01225
     - 5 corners
   * - Start-up to settled output, slow, from vdd at 90 % of a 1 us ramp from 0 V, clock running
     - us
     - 0.2002
     - 1
     - 1
     - 5 corners
   * - Model image, tt, three mismatch samples
     - dBc
     - -78.56
     - 
     - -75.43
     - 3 samples
   * - Transistor image beside the model, tt
     - dBc
     - -84.01
     - 
     - -75.78
     - 3 samples
   * - Model SFDR, tt, three mismatch samples
     - dBc
     - 65.17
     - 
     - 76.76
     - 3 samples

After a faster supply ramp the output takes longer to settle.

5 Gain error and offset before trim
===================================

Gain error and offset are differential, referred to the input and read
from a straight-line fit of nine held levels over +/-0.8 V, with no trim.
They come from the function bench of the same run, at each corner without
mismatch. An offset difference between the paths appears as a tone at fs/2
and is not in this table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain error (%)
     - Offset (mV)
     - Held error (%)
   * - tt
     - -0.02147
     - -0.009193
     - 0.0156
   * - ss_hot
     - -0.04538
     - -0.01512
     - 0.02963
   * - ss_cold
     - -0.007844
     - -0.02214
     - 0.01056
   * - ff_cold
     - -0.03773
     - 0.007181
     - 0.02305
   * - fs_hot
     - -0.03733
     - -0.01702
     - 0.02705

6 Spectral performance
======================

SFDR is given in two ways. The specification's rows leave the image bin
out, because the image is judged on its own; the figure with every spur
counted is the lower of that SFDR and the image rejection. Both are in the
table of section 4, for both modes, together with the image.

The fast-mode spectrum at tt on the extracted core is shown below, from the
tt record of the fast spectrum bench.

.. image:: spectrum_fast_tt.png
   :width: 600

Over input frequency the model gives the following curves, from 4096-point
records on the parameters fitted at each corner (`make model-records`, the
fits made by that target on 2026-12-20 from the circuit of commit 79292bf,
with the drawn cells extracted). The model has no frequency-dependent
nonlinearity, so its SFDR with the image left out is flat over frequency.
The image rises with frequency as the fitted sampling instants of the two
paths differ.

.. image:: model_frequency.png
   :width: 700

At bin 481 of 4096 (4.70 MHz in fast mode, 0.59 MHz in slow mode) the
model's image lies between -81.5 dBc (ff_cold) and -71.5 dBc (ss_hot) in
fast mode and between -79.0 dBc (tt) and -76.9 dBc (ff_cold) in slow mode.
Near fs/2 in fast mode it reaches -57.8 dBc at tt. The -50 dBc image row,
which the specification sets at 15 fs/128, therefore holds over the whole
band in the model, and the -60 dBc stretch level does not.

7 Clock requirements and path matching
======================================

Path A samples at the falling edge of clk and path B at the rising edge,
so a duty error moves one path's instant against the other's by the error
times the clock period. The clock must meet the duty tolerance below. The
tolerances are the duty error and the added gain mismatch at which the
model's image reaches each level, on the tt fit in fast mode, read from
`doc/records/duty_limits.csv` and `doc/records/mismatch_limits.csv`. A
tolerance of 0 means that the fitted paths already reach that level without any
added error.

.. list-table::
   :header-rows: 1

   * - Input frequency (MHz)
     - Image (dBc)
     - Duty error (% of the period)
     - Added gain mismatch (%)
   * - 4.70
     - -50
     - 0.42
     - 0.61
   * - 4.70
     - -60
     - 0.13
     - 0.18
   * - 19.68
     - -50
     - 0.064
     - 0.50
   * - 19.68
     - -60
     - 0
     - 0

.. image:: model_duty.png
   :width: 500

.. image:: model_mismatch.png
   :width: 500

The benches drive clk at CMOS levels through 100 Ohm with the edge time of
section 3. The clock generator makes both paths' phases from one receiver,
so a duty error reaches the sampling instants in full. Path A's instant
follows the receiver's falling delay and path B's its rising delay, and the
two delays part further as the clk edges slow.

8 Real-number model
===================

The real-number model, model/cestwopathhold_model.sv, holds for each path
and mode a gain, an offset, a sampling instant after its clock edge, a
static third-order term, the residue of the previous output at the end of
the hold and a droop rate. Its parameters are fitted in the model bench
from a staircase of settled levels under a tone at 15 fs/128, in the same
ngspice session as the transistor spectrum that it is compared with, so
that both records see the same mismatch draws.

The comparison is listed below for each mismatch sample of the model bench
in the whole sign-off run that `.ci/run` made on a clean clone of commit
014ace1 on 2026-12-20. The image gap is read as 0 when both images lie
below -70 dBc. Without mismatch, the model's own image (the model_fit
bench of the same run) is -77.55 dBc at tt, against -79.38 dBc in the
transistors' fast spectrum.

.. list-table::
   :header-rows: 1

   * - Run
     - Fitted skew (ps)
     - Model image (dBc)
     - Transistor image (dBc)
     - Gap (dB)
     - Model SFDR (dBc)
     - Transistor SFDR (dBc)
   * - tt sample 1
     - -16.2
     - -78.56
     - -84.01
     - 0
     - 76.76
     - 76.79
   * - tt sample 2
     - -21.61
     - -76.31
     - -76.38
     - 0
     - 65.17
     - 65.17
   * - tt sample 3
     - -23.17
     - -75.43
     - -75.78
     - 0
     - 71.6
     - 71.51

The model's SFDR follows the transistors' within 0.1 dB in every run,
because the largest spurs with mismatch are the fs/2 tone of the paths'
offset difference and the third harmonic, which the model carries. The
fitted instants differ by more than the early phases do (the function
bench's path skew), because the residue and the instant share the image
between them.

9 Layout
========

The sampler, bootstrap, OTA and CMFB are drawn with the kit's PCells and
checked by DRC and LVS in the whole sign-off run that `.ci/run` made on a
clean clone of commit 014ace1 on 2026-12-20. The bias and clock generator
are not drawn. Each drawn cell has one row of its own, judged on its
extracted layout at tt, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um^2)
     - Row and limit
     - tt
     - ss_hot
     - ff_cold
   * - sampler
     - 18433
     - path gain mismatch, at most 0.01 %
     - 1.2e-5
     - 1.1e-5
     - 1.3e-5
   * - bootstrap
     - 1870
     - on-resistance over 1.0 to 1.8 V, at most 300 Ohm
     - 72.1
     - 129.0
     - 50.1
   * - ota
     - 9432
     - hold-loop phase margin, at least 60 deg
     - 73.5
     - 71.0
     - 73.3
   * - cmfb
     - 1675
     - output common-mode error, at most 25 mV
     - 9.0
     - 8.1
     - 10.1

The sampler holds its sixteen unit capacitors in a common-centroid 4 x 4
array inside a ring of dummy units, with the two paths' switches mirrored.
The OTA's input pair and loads are interleaved ABBA with dummies, the
bootstrap sits in two isolated p-wells inside a vss guard ring, and the
CMFB's two banks are mirrored. The drawn core is shown below, each cell to
its own scale.

.. image:: layout_core.png
   :width: 700

10 Rows not met
===============

The following items are not met and stand on the pending list with their
best figures.

.. list-table::
   :header-rows: 1

   * - Item
     - Limit
     - Best figure
     - Source
   * - stress, largest voltage across a bootstrap or sampler device
     - 3.6 V
     - 3.67 V at ff_cold (met at the other four corners)
     - extracted core
   * - path_skew, path B's sampling instant less path A's less T/2
     - +/-2 ps
     - -7.1 ps (tt) to +8.0 ps (ss_hot)
     - extracted core
   * - LVS of the bootstrap with its isolation boxes
     - match
     - refused by the sign-off tool; the stand-in without the box lines matches
     - drawn layout
   * - whole sign-off run within 200 CPU minutes and 30 minutes on 8 cores
     - 200 CPU min
     - 313 CPU minutes and 46 minutes
     - the whole run of commit b275b30, whose figures equal those above

Each of the first two rows has three recorded attempts in the design notes.
The stress row is missed only where the supply is the 3.6 V limit itself,
and the path skew puts the image near -78 dBc at 15 fs/128, far inside the
-50 dBc row, but near fs/2 the model's image reaches -58 dBc.
