==========================================
pecshaper analytic model: shaper and ToT
==========================================

1 Transfer function and poles
=============================

The shaper is a complex-pole shaper of order 3, with one real pole and one
complex-conjugate pair, as given in "Time over threshold with the VMM1
ASIC", section 2. Its transfer function and poles are::

    T(s)  = 1 / ((s + p0) ((s + r1)^2 + c1^2))
    alpha = t_peak / 1.5
    p0    = 1.263 / alpha
    r1    = 1.149 / alpha
    c1    = 0.786 / alpha

Every response below is normalised to its own peak, so the gain of T(s)
enters no figure. The poles for a peaking time of 25 ns are listed below,
from ``./pecshaper analytic``, with the name of each figure in its report.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - report name
   * - alpha
     - 16.667 ns
     - alpha_ns
   * - p0
     - 0.07578 per ns (12.06 MHz)
     - real_pole_per_ns, real_pole_mhz
   * - r1
     - 0.06894 per ns
     - complex_re_per_ns
   * - c1
     - 0.04716 per ns
     - complex_im_per_ns
   * - tau0 = 1 / p0
     - 13.20 ns
     - tau0_ns
   * - f0 of the complex pair
     - 13.29 MHz
     - f0_mhz
   * - Q of the complex pair
     - 0.606
     - q

2 Residues
==========

The impulse response is the sum of the residue terms of T(s)::

    h(t) = K0 exp(-p0 t) + 2 |K1| exp(-r1 t) cos(c1 t + arg K1)

K0 and K1 are in units of alpha squared, and K1 is the residue at the pole
-r1 + j c1. The tool recomputes both from the rounded poles and stops if
either part differs from the note's value by more than 0.005. The
recomputed residues from ``./pecshaper analytic`` are compared below with
those of section 2 of the note.

.. list-table::
   :header-rows: 1

   * - residue
     - recomputed
     - note
     - difference
   * - K0
     - 1.5853
     - 1.584
     - +0.0013
   * - Re K1
     - -0.7927
     - -0.792
     - -0.0007
   * - Im K1
     - -0.1150
     - -0.115
     - 0.0000

3 Peak time
===========

With the poles rounded to three decimals as the note gives them, the
response peaks at 24.73 ns and not at 1.5 alpha = 25 ns (``peak_ns`` of
``./pecshaper analytic``). The peak is found by bisection on the slope
between the samples next to the largest one, and every ToT figure below
uses the response scaled to that peak.

4 ToT curve
===========

The reference ToT curve is the response scaled so that its peak at
amplitude 1 equals full scale, crossed at 0.05 of full scale. Both
crossings are interpolated linearly between samples 10 ps apart. At
amplitude 0.05 the peak only touches the threshold, and the tool reports
``below``.

The reference is listed below at the amplitudes of the ToT row, with the
note's empirical fit from its section 3 (a = 61.8, b = 19.1, c = 64.1,
d = 10.9). All figures are in ns and come from ``./pecshaper analytic``.

.. list-table::
   :header-rows: 1

   * - amplitude
     - reference ToT
     - note's fit
     - fit minus reference
   * - 0.1
     - 38.469
     - 42.159
     - 3.689
   * - 0.2
     - 53.976
     - 58.374
     - 4.398
   * - 0.3
     - 61.050
     - 65.094
     - 4.044
   * - 0.5
     - 68.715
     - 71.075
     - 2.360
   * - 0.7
     - 73.181
     - 75.139
     - 1.958
   * - 1.0
     - 77.500
     - 80.899
     - 3.399

The fit is compared and reported, and never gates a result. Figure 1
shows the three curves of ``./pecshaper analytic -amplitudes`` with the
amplitudes 0.05 to 1.00 in steps of 0.01, drawn by ``doc/tot_curve.tcl``
(``make plots``). The dotted curve is the reference at the threshold of
the note's program, which section 5 explains. The markers sit at the six
amplitudes of the table.

.. image:: tot_curve.svg

Figure 1: ToT against amplitude for 25 ns.

5 Difference from the note's fit
================================

The note's fit lies 1.96 to 4.40 ns above the reference. Three properties
of the note bear on it.

1. The rounded poles peak at 24.73 ns, not 25 ns. The reference uses the
   same rounded poles as the note's program, so this moves the peaking
   time but none of the ToT figures.
2. The appendix program takes the gain divided by 3 as the amplitude,
   while its response peaks at 0.4118 (``program_peak``) and not at 1/3.
   Its threshold of 0.05 is therefore 0.05 / (3 x 0.4118) = 4.05 % of the
   peak at amplitude 1 (``program_threshold``), not 5 %.
3. The text gives alpha = 1e-8 s for 25 ns. With that alpha the response
   peaks at 14.84 ns and the ToT at amplitude 1 is 46.5 ns
   (``text_alpha_peak_ns`` and ``text_alpha_tot_ns`` of
   ``./pecshaper analytic``), far from the fit's 80.9 ns. The fit was
   made with alpha = 25 ns / 1.5, as the program sets it.

The difference splits into three parts, listed below in ns. The threshold
part is the ``program_threshold_tot_ns`` column of ``./pecshaper analytic``
less its ToT column. The grid part is the ToT of the appendix program on
its own time grid, from ``tclsh doc/note_program.tcl``, less the
``program_threshold_tot_ns`` column. The residual is the note's fit less
the program's ToT. The parts are taken from columns rounded to 0.001 ns
and add up to the difference within 0.001 ns.

.. list-table::
   :header-rows: 1

   * - amplitude
     - fit minus reference
     - threshold of 4.05 %
     - 0.625 ns grid
     - fit residual
   * - 0.1
     - 3.689
     - 5.376
     - -0.095
     - -1.591
   * - 0.2
     - 4.398
     - 3.819
     - 0.330
     - 0.249
   * - 0.3
     - 4.044
     - 3.318
     - 0.007
     - 0.719
   * - 0.5
     - 2.360
     - 2.854
     - -0.319
     - -0.175
   * - 0.7
     - 1.958
     - 2.609
     - -0.165
     - -0.486
   * - 1.0
     - 3.399
     - 2.379
     - 0.121
     - 0.899

The lower threshold accounts for 2.38 to 5.38 ns, which is most of the
difference and more than all of it at amplitudes 0.1, 0.5 and 0.7. The
rest, -1.69 to +1.02 ns, comes from the program's grid and from the fit
itself. The program samples its response every 0.625 ns and keeps the
first sample past each crossing with no interpolation, so every width is
a whole number of grid steps. Against interpolated crossings this moves
the ToT by -0.32 to +0.33 ns, a part that also holds the program's
rounded residues. The fit's four parameters leave residuals of -1.59 to
+0.90 ns on the program's points, the largest at amplitude 0.1 where the
curve bends most.

A least-squares fit of the same function to the program's 115 widths
from amplitude 0.05 to 1 gives a = 61.864, b = 19.093, c = 64.102 and
d = 10.947 (``tclsh doc/note_program.tcl``). These lie within 0.07 of the
note's parameters, and the rms residual is 0.81 ns with either set.

6 Response with extra poles
===========================

The response model places first-order poles after the ideal shaper
(``-extra``) and can multiply the time scale alpha by a factor
(``-scale``), which divides all three shaper poles by it. The ToT error is
the model's ToT less the reference at the same threshold of 0.05. An extra
pole delays both edges by about its time constant, so the peak moves later
while the ToT changes little. The scaled alpha is the simplest
predistortion, and the fit of the real pole in the sizing does better
because it moves that pole on its own.

One 2.5 ns pole with alpha multiplied by 0.985 leaves at most 0.16 ns of
ToT error over 0.1 to 1.0, with the peak at 27.0 ns. With the pole at
-20 % and +20 % and the scale held, the errors span -0.38 to +0.63 ns and
the peak 26.5 to 27.6 ns. The three runs are listed below.

.. list-table::
   :header-rows: 1

   * - command
     - peak
     - least error
     - largest error
   * - ``./pecshaper analytic -extra 2n -scale 0.985``
     - 26.49 ns
     - -0.379 ns
     - -0.283 ns
   * - ``./pecshaper analytic -extra 2.5n -scale 0.985``
     - 27.05 ns
     - -0.163 ns
     - +0.143 ns
   * - ``./pecshaper analytic -extra 3n -scale 0.985``
     - 27.61 ns
     - +0.048 ns
     - +0.630 ns

The error at each amplitude is given below in ns, from the ``model`` rows
of the same three runs.

.. list-table::
   :header-rows: 1

   * - amplitude
     - 2.0 ns pole
     - 2.5 ns pole
     - 3.0 ns pole
   * - 0.1
     - -0.328
     - -0.163
     - +0.048
   * - 0.2
     - -0.379
     - -0.119
     - +0.197
   * - 0.3
     - -0.375
     - -0.067
     - +0.300
   * - 0.5
     - -0.347
     - +0.015
     - +0.438
   * - 0.7
     - -0.319
     - +0.076
     - +0.531
   * - 1.0
     - -0.283
     - +0.143
     - +0.630

7 Second evaluation in ngspice
==============================

``./pecshaper check-analytic`` runs the same transfer function in ngspice,
as a real-pole and a biquad XSPICE s_xfer section driven by a 1 V pulse of
9 ps area, with a maximum step of 10 ps and reltol tightened to 1e-5.
ngspice finds the peak and both crossings at each amplitude with its own
``meas`` statements, so the tool's crossing search takes no part in the
ngspice figures. The ngspice ToT must lie within 0.1 ns of the closed form,
and the peak, taken from the pulse centre, within 0.1 ns times the ratio
of peak to the longest ToT (0.032 ns at 25 ns). The tool's crossing search
is also run on the ngspice samples and held to the ngspice crossings.

The figures of ``./pecshaper check-analytic`` at 25 ns are listed below
in ns.

.. list-table::
   :header-rows: 1

   * - amplitude
     - closed form
     - ngspice
     - difference
   * - 0.1
     - 38.4691
     - 38.4609
     - -0.0082
   * - 0.2
     - 53.9760
     - 53.9670
     - -0.0090
   * - 0.3
     - 61.0501
     - 61.0417
     - -0.0084
   * - 0.5
     - 68.7145
     - 68.7078
     - -0.0068
   * - 0.7
     - 73.1813
     - 73.1761
     - -0.0052
   * - 1.0
     - 77.5002
     - 77.4971
     - -0.0031
   * - peak
     - 24.7303
     - 24.7164
     - -0.0138

The largest ToT difference is -0.009 ns at amplitude 0.2, and the search
on the ngspice samples agrees with ngspice's crossings within 1e-5 ns.
With the bench's step parameter set to 5 ps and to 2 ps, the largest ToT
difference fell to -0.004 and -0.002 ns, so the remainder comes from
the integration in ngspice and not from the closed form.

8 Amplitude per CSA step
========================

The CSA output is the step Q / Cf decaying with Rf Cf, and Rf Cf is the
real pole p0 of the shaper. The complex pair and every extra pole follow
it at a DC gain of 1, so the output per unit of Q / Cf is the impulse
response of::

    A(s) = 1 / (s + p0)  x  w0^2 / (s^2 + s w0 / Q + w0^2)  x  prod 1 / (1 + s tau)

Its peak is reported by ``./pecshaper fit`` as ``amplitude_per_step``, at
the chosen factors and with every extra time constant at 0.8 and 1.25
times its value. The figure is dimensionless and, at fixed factors, does
not depend on the peaking time. Full scale at the shaper output is Q / Cf
times it.

The hand calculations below are held by ``tclsh tests/fit.test`` (cases
fit-43 to fit-46). For the analytic poles, the appendix program of the
note peaks at 0.4118 with a gain of alpha^3 p0 |p1|^2. Dividing by
p0 alpha = 1.263 gives the response at unity pair gain, 0.3260. The tool
gives 0.32625 (``closed_amplitude_per_step`` of
``./pecshaper check-amplitude``), and the difference of 0.06 % comes from
the note's rounded residues.

.. list-table::
   :header-rows: 1

   * - poles
     - closed form
     - hand value
     - tool
   * - three equal poles, no pair
     - 2 / e^2
     - 0.27067
     - within 1e-4
   * - CSA at 13.2 ns, one extra pole at 3.65 ns, no pair
     - (a / b)^(a / (b - a)), a = 1 / 13.2 ns, b = 1 / 3.65 ns
     - 0.6118
     - within 1e-6
   * - the same with the two time constants swapped
     - as above
     - 0.1692
     - within 1e-6
   * - analytic poles, no extra pole
     - 0.4118 / 1.263
     - 0.3260
     - 0.32625

``./pecshaper check-amplitude`` runs the same transfer function in
ngspice as XSPICE s_xfer sections: s / (s + p0), the pair, and one
section for each extra pole. A 1 V step with a 1 ps edge drives the
first section, so its output is the unit step decaying with 1 / p0. The
step is at most 10 ps and reltol is 1e-5, as in section 7. The peak of
the output (``meas max``) must lie within 0.5 % of the closed form. The
three runs below were made at 25 ns, the last two at the factors of the
shaper as built (3.3795, 0.8239, 0.9174).

.. list-table::
   :header-rows: 1

   * - command
     - closed form
     - ngspice
     - difference
   * - ``./pecshaper check-amplitude``
     - 0.326250
     - 0.326293
     - +0.0133 %
   * - ``./pecshaper check-amplitude -extra 2.98n,1n -factors 3.3795,0.8239,0.9174``
     - 0.098836
     - 0.098852
     - +0.0160 %
   * - ``./pecshaper check-amplitude -extra 3.65n,1n -factors 3.3795,0.8239,0.9174``
     - 0.097736
     - 0.097752
     - +0.0163 %

With the bench's step parameter set to 5 ps and to 2 ps, the first
difference fell to +0.007 % and +0.003 %, so the remainder comes from
the integration in ngspice. The figure of 0.0988 for the CSA at 2.98 ns
and A2 at 1 ns is the one of the Channel design review, finding 20. With
the CSA pole at 3.65 ns (Cf = 0.5 pF) the same factors give 0.0977.
