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
path B's (section 7).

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

@@CHARACTERISTICS@@

5 Gain error and offset before trim
===================================

@@TRANSFER@@

6 Spectral performance
======================

@@SPECTRAL@@

7 Clock requirements and path matching
======================================

@@CLOCK@@

8 Real-number model
===================

@@MODEL@@

9 Layout
========

@@LAYOUT@@

10 Rows not met
===============

@@PENDING@@
