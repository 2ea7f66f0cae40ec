============================================
Channel design review, class-AB output of A2
============================================

1 Design under review
=====================

The output sink Msink of A2 (cell amp) no longer takes its gate from the bias diode. Its
gate net ng is coupled to the first-stage output o1 through a MIM capacitor Ccb of
0.545 pF (top plate on o1, 2.5 times the gate capacitance of Msink) and biased from the
diode node ibias through an xhigh_po resistor Rb of 131 kOhm, so Rb (Ccb + Cgg) is four
peaking times (100 ns). The quiescent currents are unchanged: 10 uA in the diode, 30 uA
in the tail and 60 uA in the output branch.

Each candidate fault was turned into the shortest ngspice run that could show it, on the
netlist that ``pecshaper size -peaking 25n -charge 1p`` writes. Every run was repeated
on the same netlist with Ccb removed and ng tied to ibias (the fixed sink), so each
figure below is given against the fixed sink. The run conditions are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Condition
   * - Models
     - kit continuous models, FET sections tt, ss and ff with the matching xhigh_po and
       MIM corner (ss with high R and C, ff with low R and C), one thread per run
   * - Open loop
     - the A2 loop bench (unity feedback, 1.3 pF load, ibias 10 uA ideal)
   * - Biquad
     - MFB low-pass around A2 with Rb1 = Rb2 = 13.2 kOhm, Rb3 = 26.3 kOhm,
       Cb1 = 1.376 pF, Cb2 = 0.3 pF (f0 13.3 MHz, Q 0.606, no predistortion), ideal
       resistors and capacitors
   * - CSA
     - ideal source at 1.9 V, 1 V per pC, a 2.98 ns pole and a 2 us tail
   * - A3
     - ideal amplifier with Cz 1 pF parallel 2 MOhm in, R3 33 kOhm parallel C3 0.4 pF
       in feedback
   * - Thresholds
     - ToT at 0.05 of the full scale of the same variant and corner, level errors in
       percent of that full scale (0.75 V at tt)

ngspice drops the kit's temperature coefficient of xhigh_po, so Rb (and with it the
100 ns memory and the 1.6 MHz corner of the Ccb-Rb high pass) is shown at its 27 C value
at every temperature. With the coefficient of -2.47e-3 per C, Rb would be about 17 %
higher at -40 C and 14 % lower at 85 C, which lengthens the recovery of finding 3.3 when
cold.

2 Summary
=========

The change does what it is meant to do on the amplitude-dependent part of the ToT. The
ToT at full scale, taken against the small-signal pulse of the same variant scaled to
full scale, moves by 0.63 ns at tt against 1.17 ns with the fixed sink, and by 0.50 to
0.98 ns against 0.91 to 1.58 ns at the crossings run. Four faults were found, none of
which breaks a row on its own in these benches. They are listed below by severity.
Channel design review, section 6, finding 16, gives the class-AB margin at tt
only, so finding 3.1 repeats its tt figure and adds the corners. The other findings are
not in the earlier reviews.

.. list-table::
   :header-rows: 1
   :widths: 6 44 14 36

   * - No.
     - Finding
     - Severity
     - Key figure
   * - 3.1
     - Ccb loads o1, and the phase margin falls at every corner
     - high
     - 46.6 degrees at ss, 3.0 V, -40 C (65.9 with the fixed sink)
   * - 3.2
     - A2 is slower in small signal, by more than the change gains at full scale
     - medium
     - small-signal ToT +1.02 ns at tt, +1.34 ns at ss 3.0 V 85 C
   * - 3.3
     - slow recovery after an overload
     - medium
     - -1.92 mV (0.26 % of full scale) 200 ns after A2 leaves clipping
   * - 3.4
     - ng and ibias carry supply ripple
     - low
     - channel rejection -45.2 dB worst, ibias at -30 dB of VDD

3 Findings
==========

3.1 Phase margin
----------------

The sizing places the Rz zero on the output pole and relies on the pole at Rz and o1 for
the margin, but it does not count the series load of Ccb and the gate of Msink
(about 0.16 pF) at o1. The A2 loop bench was run at each corner and crossing with and
without the coupling. The table gives the unity-gain frequency and the phase margin.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner
     - Fixed sink
     - Class AB
     - Change
   * - tt, 3.3 V, 27 C
     - 82.4 MHz, 65.3 deg
     - 90.5 MHz, 58.1 deg
     - -7.2 deg
   * - ss, 3.0 V, 85 C
     - 66.9 MHz, 71.2 deg
     - 75.4 MHz, 64.1 deg
     - -7.1 deg
   * - ff, 3.6 V, -40 C
     - 107.2 MHz, 58.7 deg
     - 115.4 MHz, 51.3 deg
     - -7.4 deg
   * - ss, 3.0 V, -40 C
     - 124.2 MHz, 65.9 deg
     - 137.7 MHz, 46.6 deg
     - -19.3 deg
   * - ss low R and C, 3.0 V, -40 C
     - 106.5 MHz, 58.1 deg
     - 115.0 MHz, 50.8 deg
     - -7.3 deg
   * - ff, 3.0 V, 85 C
     - 67.6 MHz, 56.5 deg
     - 70.2 MHz, 54.3 deg
     - -2.2 deg
   * - ff high R and C, 3.0 V, 85 C
     - 67.1 MHz, 71.6 deg
     - 75.4 MHz, 64.5 deg
     - -7.1 deg

At the slow and cold crossing the margin is below 50 degrees, so the closed loop of A2
is a complex pair and no longer the single real pole that the chain model of the
Finite bandwidth and predistortion section assumes. The fix is to count Ccb in series
with the gate capacitance of Msink as load on o1 when Cc and Rz are chosen, and to run
the loop bench at the crossings as part of the A2 check.

3.2 Small-signal speed
----------------------

A pulse of 0.1 of full scale and a full-scale pulse were run through the biquad, the
ideal CSA and the ideal A3. The coupling shortens the amplitude-dependent part of the
ToT, but it also lengthens the small-signal ToT and lowers the small-signal peak. The
table gives the ToT of the 0.1 pulse scaled to full scale, and the full-scale ToT minus
it.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Small-signal ToT, fixed / AB
     - Full scale minus small, fixed / AB
     - Small-signal peak, AB against fixed
   * - tt, 3.3 V, 27 C
     - 80.93 / 81.95 ns
     - 1.17 / 0.63 ns
     - -1.2 %
   * - ss, 3.0 V, -40 C
     - 81.66 / 82.47 ns
     - 0.91 / 0.50 ns
     - -1.0 %
   * - ff, 3.0 V, 85 C
     - 79.98 / 81.17 ns
     - 1.39 / 0.75 ns
     - -1.5 %
   * - ss, 3.0 V, 85 C
     - 82.60 / 83.94 ns
     - 1.58 / 0.98 ns
     - -1.6 %

The full-scale ToT itself is 0.48 ns longer at tt and 0.74 ns longer at ss, 3.0 V, 85 C
than with the fixed sink, so the change only pays if the predistortion absorbs the
slower small-signal pole. It can do so only if the tool's A2 pole includes the load of
finding 3.1. The fix is the same as for 3.1, and the chain model must be run with the
class-AB values before the gain of about 0.6 ns is booked in the ToT budget.

3.3 Recovery after an overload
------------------------------

A pulse of three times full scale was run at tt. A2 clips at 3.28 V for about 0.8 us
with either sink, since the biquad keeps the 2 us CSA tail. During the clip o1 falls to
0.3 V and drives ng down to 0.19 V, and Rb recharges ng. When A2 leaves clipping at
about 0.9 us, o1 returns and kicks ng up to 1.41 V, 0.4 V above its rest, and the excess
decays with about 180 ns. The table gives the output's deviation from its baseline
after the clip.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Time after charge
     - Fixed sink
     - Class AB
     - Class AB, percent of full scale
   * - 1.0 us
     - -2.49 mV
     - 0.37 mV
     - 0.05 %
   * - 1.1 us
     - -0.03 mV
     - -1.92 mV
     - 0.26 %
   * - 1.2 us
     - 0.00 mV
     - -0.87 mV
     - 0.12 %
   * - 1.4 us
     - -0.01 mV
     - -0.27 mV
     - 0.04 %

A pulse arriving in the 300 ns after the clip ends sits on a level error above the
0.1 % of full scale that the ToT budget allows, which at 0.1 of full scale is worth
about 1.4 ns. Charges above full scale are outside the specified range, so this does not
break a row, but a strip chamber sees them. The fix is to limit the excursion of ng
(a clamp from ng to the diode node, or a smaller Ccb ratio) or to keep o1 out of the rail
when A2 clips.

3.4 Supply ripple on ng and ibias
---------------------------------

o1 follows VDD, so Ccb now carries VDD ripple onto ng and, through Rb, onto the diode
node. An AC source on VDD was run with the biquad, the ideal CSA, the ideal A3 and an
ideal 10 uA bias current. The table gives the ripple at 1 MHz relative to VDD.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Channel output, fixed / AB
     - ng, AB
     - ibias, fixed / AB
   * - tt, 3.3 V, 27 C
     - -47.8 / -47.2 dB
     - -9.6 dB
     - -92.2 / -30.8 dB
   * - ss, 3.0 V, 85 C
     - -45.0 / -45.2 dB
     - -8.6 dB
     - -88.5 / -29.6 dB
   * - ff, 3.6 V, 85 C
     - -47.4 / -45.6 dB
     - -10.8 dB
     - -90.3 / -29.6 dB
   * - ff, 3.0 V, 85 C
     - -47.4 / -45.7 dB
     - -10.8 dB
     - -90.3 / -29.6 dB

The channel output loses at most 1.8 dB, and the A2 share alone still clears the 40 dB
row by 5.2 dB, with the CSA, A3 and the bias cell still to be added. The diode node of A2
now carries 3 % of the supply ripple and part of the signal of o1, so it must not be
shared with the mirror of another cell. The bias cell must feed the A2 ibias pin from a
source of its own.

4 Candidates that hold
======================

The candidates below were run and show no fault from the change.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Candidate
     - Run and figure
   * - Quiescent current
     - Operating point at the eight corners and crossings of the loop bench. ng equals
       ibias to the printed digit, since no DC flows in Rb and ng has no junction, and
       the supply current is 99.2 to 100.5 uA, identical to the fixed sink. Mismatch was
       not run.
   * - Pile-up
     - Two pulses of 0.5 of full scale 100 ns apart, against the sum of the single
       pulses. The largest difference is 8.2 mV against 11.7 mV with the fixed sink, and
       the ToT of the second pulse moves by +0.50 ns against +0.75 ns. Two full-scale
       pulses 100 ns apart bring A2 to 3.11 V with either sink.
   * - Event rate
     - A full-scale train at 1 MHz moves the CSA by 2 V through Rf and is outside the
       chain's range, so 0.2 of full scale at 1 MHz (15 pulses) and full scale at
       200 kHz were run. The baseline moves by at most 0.01 mV with either sink. The peak
       of the 1 MHz train settles 0.4 % below the first pulse (0.8 % with the fixed
       sink), and that of the 200 kHz train 0.12 % (0.15 %).
   * - Noise of Rb
     - Output noise of A2 and the biquad with the ideal A3, integrated to 100 MHz at tt.
       Rb adds 1.3 uV rms for each end, and the total falls from 510.9 to 502.5 uV rms
       because Rb and Ccb now filter the noise of the bias diode (103 to 23 uV).
   * - Slew
     - At full scale the output of A2 rises at up to 29.8 V/us and falls at 1.7 V/us,
       the same as with the fixed sink. At three times full scale the rising slew is
       59.8 V/us against 73.5 V/us, since o1 must also swing Ccb.
   * - Start-up
     - VDD, the reference and the bias current ramped over 1 us at tt and at ss, 3.0 V,
       -40 C. The output is within 0.1 % of full scale of its final value by 1.10 us
       (1.09 us with the fixed sink), and ng overshoots to 1.25 to 1.32 V on the way.

5 Not run
=========

These benches were not run: mismatch samples, the extracted netlist, the real CSA, A3
and bias cell, the predistorted biquad, a VDD ramp of 10 ms, overload at ss and ff, and
the crossings ss with low R and C against ff with high R and C for the transient
benches.
