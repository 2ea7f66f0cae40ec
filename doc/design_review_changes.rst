=========================================
Channel design review, first cells
=========================================

1 Design under review
=====================

The csa and amp cells were built with four changes to the plan. The CSA offset current
is an uncascoded NMOS sink (W = 2 um, L = 4 um) from the input to VSS, mirrored 1:1
from a diode on the ioff port. The PMOS load is mirrored 10:1 from the ibias port, and
the cascode gates vcasn and vcasp are ports. A2 is a two-stage Miller amplifier at
100 uA with a 0.36 pF Miller capacitor and an xhigh_po nulling resistor. Both cells are
drawn by Magic scripts from the parameter file.

Each candidate fault was turned into the shortest ngspice run that could show it, on the
netlists that ``pecshaper size -peaking 25n -charge 1p`` writes. The run conditions are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Condition
   * - Models
     - kit combined library, sections tt, ss and ff, one thread per run
   * - Ports
     - ibias 31.15 uA, ioff 0.5388 uA, vcasn 1.428 V, vcasp VDD - 1.674 V, A2 ibias
       10 uA, all ideal and fixed unless a row says otherwise
   * - Detector and load
     - 10 pF at the CSA input, 0.2 pF at the CSA output
   * - xhigh_po corners
     - ngspice drops the kit's temperature coefficient of xhigh_po, so resistor
       corners and the -2.47e-3 per C term were applied by scaling the body length
       (+15 % or -15 %, then +16 % at -40 C and -14.8 % at 85 C)
   * - MIM
     - nominal in every run (the kit's MIM model has no temperature term, and the
       device corners ship with nominal capacitance)

2 Findings
==========

The findings are summarised below. Severity is high when a binding row or its budget
fails, medium when a row fails only under a condition the plan allows, and low when only
the stretch row or the datasheet is affected.

.. list-table::
   :header-rows: 1
   :widths: 6 54 12 28

   * - No.
     - Finding
     - Severity
     - Relation to the channel design review
   * - 1
     - A2 distorts the full-scale pulse, and the ToT error grows with amplitude
     - high
     - new
   * - 2
     - The CSA pole shortens with amplitude, and the ToT error grows with amplitude
     - high
     - new, and it breaks the coverage stated for the full-scale slewing finding of
       section 2
   * - 3
     - With a fixed ioff the CSA rest follows Rf, and at ff, 85 C, 3.0 V the full-scale
       step is compressed
     - medium
     - extends section 4.2 (references over temperature)
   * - 4
     - vcasp must follow VDD, so a ground-referenced 60 dB reference fails the supply
       rejection row
     - medium
     - new
   * - 5
     - The offset sink is the largest parallel noise source
     - low
     - new
   * - 6
     - The CSA is ready about 20 us after power-up, and it rests at its cascode floor
       without ioff
     - low
     - extends item 6 of section 4 (start-up)

2.1 A2 distorts the full-scale pulse
------------------------------------

The amp netlist was closed as the MFB biquad of the plan (Rb1 = Rb2 = Rb3 = 13.17 kOhm,
Cb1 = 1.653 pF, Cb2 = 0.5 pF, f0 13.29 MHz, Q 0.606, VREF2 1.55 V) with 1 pF (Cz) at its
output into an ideal A3 (R3 33 kOhm, C3 0.4 pF). The input fell from 1.92 V by A times
1.12 V through a 2.4 ns RC edge, which is the CSA's own full-scale edge. The ToT at 0.05
of full scale was compared with the response to a 1.12 mV step scaled by the same
amplitude, so that only the large-signal part of A2 remains. The reference run was
unchanged with vntol 1 nV, and an 11.2 mV step gave the same ToT within 0.05 ns.

The ToT differences against the scaled small-signal response are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Corner
     - 0.1
     - 0.2
     - 0.3
     - 0.5
     - 0.7
     - 1.0
   * - tt, 3.3 V, 27 C (ns)
     - +0.58
     - +0.67
     - +0.85
     - +1.18
     - +1.47
     - +1.85
   * - ss, 3.0 V, 85 C (ns)
     - +0.73
     - +0.82
     - +1.03
     - +1.46
     - +1.85
     - +2.36

The full-scale peak is 1.7 % below the scaled small-signal peak at tt (2.2 % at ss), so
the pulse for 0.1 of the full-scale charge is 0.1013 of full scale (0.1017 at ss). The spread of
1.27 ns (1.63 ns at ss) over amplitude cannot be removed by a linear predistortion, and
the ToT budget has 0.63 ns for all uncalibrated poles. A2 does not slew in the hard
sense: the steepest output slope is 38 V/us against 83 V/us for 30 uA into 0.36 pF. At
that slope the pair steers 14 uA, 46 % of its tail, into Cc, and the virtual ground dips
64 mV against 57 mV scaled from the small-signal run.

Fix: widen the pair's linear range so that the full-scale Miller current stays below
about 15 % of the tail, for example a tail of 60 to 90 uA with degeneration or a lower
gm/Id that keeps gm_pair/Cc, and add a biquad-level ToT run at 0.1 and 1.0 of full scale
to the amp cell's checks.

2.2 The CSA pole shortens with amplitude
----------------------------------------

The csa netlist at tt received charges from 1 fC to 1.12 pC in 0.5 ns. The 10 to 90 %
fall time of the output was 6.42 ns at 1 fC (tau 2.9 ns), 5.80 ns at 0.5 pC, 5.30 ns at
1 pC and 5.19 ns at 1.12 pC, so the full-scale edge is 17 % faster than the small-signal
pole. The CSA output then drove an ideal shaper (a copy of Rf and Cf as Rz and Cz into an
ideal A3 with 33 kOhm and 0.4 pF, and the ideal MFB biquad of section 2.1). The ToT
against the 1 fC response scaled by amplitude is listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Corner
     - 0.1
     - 0.2
     - 0.3
     - 0.5
     - 0.7
     - 1.0
   * - tt, 3.3 V, 27 C (ns)
     - -0.22
     - -0.25
     - -0.32
     - -0.50
     - -0.68
     - -0.94
   * - ff, 3.0 V, 85 C, low R, fixed ioff (ns)
     - +0.17
     - +0.00
     - -0.13
     - -0.39
     - -0.63
     - -0.82

The spread over amplitude is 0.72 ns at tt and 0.99 ns at the fast and hot crossing.
The section 4.5 model and the predistortion treat the CSA pole as linear, and the
design review's coverage of the slewing finding (an output edge that matches the
small-signal pole at 1 pC) does not hold. The signs of findings 1 and 2 are opposite,
and the two cells were not run together, so their sum is not known.

Fix: take the CSA edge for the predistortion from a transistor-level step at each
amplitude, or set the edge by a linear RC after the CSA that dominates its own pole, and
add the amplitude term as a line of the ToT budget.

2.3 CSA rest level with a fixed ioff
------------------------------------

With ioff fixed, Ioff Rf follows the xhigh_po corner and temperature. The operating
points below were taken with the resistor scaled as in section 1 (in brackets, with
ngspice's own resistor, which has no temperature term).

.. list-table::
   :header-rows: 1
   :widths: 36 16 24 24

   * - Corner
     - Input (V)
     - Output rest (V)
     - Cascode node n1 (V)
   * - tt, 3.3 V, 27 C
     - 0.849
     - 1.923
     - 0.396
   * - ss, 3.0 V, 85 C, high R
     - 0.835
     - 1.887 (2.069)
     - 0.383
   * - ff, 3.6 V, -40 C, low R
     - 0.873
     - 1.932 (1.786)
     - 0.402
   * - ss, 3.0 V, -40 C, high R
     - 0.978
     - 2.412 (2.214)
     - 0.317
   * - ff, 3.0 V, 85 C, low R
     - 0.729
     - 1.506 (1.645)
     - 0.467

At ff, 3.0 V, 85 C the 1.12 pC step (full scale with MIM 11 % low) took the output to
0.48 V, and the step per charge was 4.5 % below its small-signal value (2.3 % at 1 pC).
With ioff scaled by 1/R of the same corner the rest was 1.80 V, the low point 0.73 V and
the compression 0.8 %. At ss, 3.0 V, -40 C the 2.41 V rest leaves 0.59 V for the PMOS
load and cascode, and the step per charge stayed within 0.2 % of its small-signal value,
so that end holds.

Fix: every csa bench feeds ioff scaled by 1/R of its corner and temperature until the
bias cell exists, and the bias cell takes the PTAT rule of section 4.2 of the design
review.

2.4 vcasp must follow VDD
-------------------------

A 1 MHz AC run on VDD gave 2.46 mV/V at the CSA output with vcasp following VDD, and
57.4 mV/V with vcasp held to ground. The PZC and real-pole stage pass the CSA output at
1 MHz with a gain of 0.207 (R3 / Rz times 2 pi f Rz Cz, hand figure), so the channel sees
66 dB in the first case and 38.4 dB in the second, below the 40 dB row. vcasp must
follow at least a fifth of the VDD ripple. The plan asks for ground-referenced
references with 60 dB of rejection, which for vcasp is the failing case.

The same runs gave 156 kOhm at the output per ampere of ripple on ioff and 23.3 kOhm per
ampere on ibias. The row then allows 0.31 uA/V of ripple on ioff (57 % of ioff) and
2.1 uA/V on ibias (6.7 %), so both ports hold under the 60 dB rule. The plan's 80 kOhm
for Cf at 1 MHz should read 159 kOhm.

Fix: state vcasp as VDD-referenced (decoupled to VDD) in the bias rules, and keep the
60 dB ground-referenced rule for vcasn and the currents.

2.5 Offset sink noise
---------------------

The operating point gave the sink a gm of 6.13 uS and a gds of 14 nS. A noise run at
1 MHz gave 109 nV/rtHz at the CSA output, and 66 nV/rtHz with the sink replaced by a
noiseless ideal current. The sink and its diode add 87 nV/rtHz, or 0.55 pA/rtHz at the
input, six times the 91 fA/rtHz of Rf. By hand, with the white part alone
(0.37 to 0.45 pA/rtHz) and an effective time of 14.5 ns taken from the analytic pulse,
the sink adds 280 to 340 e- in quadrature, which takes an 800 e- series figure to about
850 to 870 e-. Only the stretch row is affected.

Fix: degenerate the sink with an xhigh_po source resistor (about 1 MOhm) or lengthen it
until gm is near 1 uS, and filter the mirror gate with a MIM capacitor.

2.6 Start-up and missing ports
------------------------------

With VDD, ibias, ioff, vcasn and vcasp ramped together over 1 us from zero, the CSA
output stayed at 3.30 V at 5 us, was 2.57 V at 10 us and 1.927 V (5 mV from rest) at
20 us. The input reached 99 % of its rest at 8.6 us, because the 10 pF detector is
charged by about 1 uA through Rf. Without ibias every node sits at 0 V and the cell draws
6 pA. Without ioff the output rests at 0.851 V, equal to the input and 0.49 V above n1,
so a charge is clipped at once. Neither state latches.

Fix: the power bench reports the time for the CSA output to settle within 5 mV, and the
datasheet gives about 20 us from power-up to a usable channel. The start-up check
covers the ioff current as well as the bias currents.

3 Candidates that hold
======================

The candidates below did not fail.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Candidate
     - Result
   * - Offset sink output conductance at the virtual ground
     - 14 nS (70 MOhm, 35 times Rf) on a node held by the loop
   * - A2 phase margin, unity feedback, 1.3 pF, the cell's loop bench
     - 63.9 deg at tt (85 MHz), 64.8 deg at ss 85 C, 62.5 deg at ff -40 C, 60.2 deg at
       ss 3.0 V -40 C and 60.5 deg at ff 3.0 V 85 C with ngspice's resistor, and 55.3
       and 57.6 deg at those crossings with the nulling resistor scaled. The unity-gain
       frequency spans 63 to 145 MHz (1.1 to 2.5 ns), wider than the +-20 % of the
       pole model of section 4.1 of the design review.
   * - A2 hard slew
     - 38 V/us steepest output slope at full scale against 83 V/us (see finding 1
       for the linearity)
   * - A2 input common mode at ss, 3.0 V, -40 C
     - at 1.55 V the loop bench settles and its DC gain is 66.6 dB. The lower edge of
       the range was not swept.
   * - A2 static gain over the full-scale swing
     - incremental gain 0.991 at rest and 0.995 at full scale in the biquad's DC
       transfer, so the static error is 0.6 %
   * - xhigh_po voltage coefficient in Rf
     - the kit's terms give below 0.06 % change of a 79 um segment over the swing
       (hand figure from the model's coefficients)
   * - ioff and ibias ripple under the 60 dB rule
     - see finding 4
