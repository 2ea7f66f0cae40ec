=====================================================
Chain model and shaper topology study
=====================================================

1 Chain model
=============

The chain model is the CSA and A2 at transistor level with the passives of one shaper
candidate between them, run in ngspice. Both amplifiers are sized by the tool's own
rules (``lib/sizing.tcl``) at the currents of the plan, not at those of the cells as
first built, and netlisted from the project's schematics. A2 therefore enters the
network with its own open-loop gain, poles, input capacitance and output resistance,
and the CSA with its real load, and no extra pole is added anywhere. The detector is
10 pF and the output load 1 pF. The study currents are listed below.

.. list-table::
   :header-rows: 1

   * - branch
     - current at tt
     - note
   * - CSA load
     - 420 uA
     - in candidate 3 the offset current (163.5 uA) is taken from it, so the input
       device runs at about 256 uA (Channel design review, finding 29)
   * - CSA load-mirror diode
     - 20 uA
     - 21:1, because 30:1 rounds the load to 1170 um (section 7)
   * - A2
     - 170 uA
     - 17 uA of it in its bias diode
   * - bias core and references
     - 35 uA
     - planned, not simulated
   * - reference buffer (candidates 1b and 4b)
     - 40 uA
     - planned, not simulated

The network passives are ideal bench elements. At ss and ff every pole-setting
resistor is set as the calibration would set it, which is its nominal value divided
by the corner's MIM factor (1.115 at ss, 0.89 at ff), so that R C is nominal. The trim
does not exist yet, and these values are put in by hand. Rz follows the resistor
corner with Rf, because the cancellation only needs their ratio. The CSA's own Cf is
the kit's MIM in the cell.

The bias currents follow the Vgs over R reference as ngspice gives it
(bench/reference_corners.sp, section 7): 0.816 of tt at ss and 1.258 at ff. Runs
marked "trimmed" take them instead from a Vgs over a resistor trimmed to hold R C,
which gives 1.046 at ss and 0.952 at ff (a hand figure from the same reference runs).
The cascode gates and every filtered reference are an ideal source behind 100 kOhm,
then 100 kOhm and 10 pF. A buffered reference is an ideal source behind 100 Ohm.

The corner headers hold the kit's parameter files and the two FET models cut from the
kit's model file at run time, which loads in about 1 s instead of 6 s. At tt the cut
header gave the same 1 pC minimum of the CSA output as the whole library (0.9511760 V);
ss and ff were not compared this way. The operating point skips gmin stepping, in
which the xhigh_po body of the kit overflows at ss and ff, and uses source stepping.

The fit of section 4.2 of the plan runs on this model at tt. A charge of 1 % of full
scale gives the small-signal pulse, and the simplex of ``pecshaper fit`` moves the
real pole, f0 and Q (logarithms of the three factors) to the least largest ToT error
over 0.1 to 1 of full scale, with a penalty above a peak of 26.5 ns. It starts from
the ideal fit around the sized CSA pole and the A2 unity-gain time constant, and from
that point with its time scale set by the measured peak, with 60 evaluations each.

2 Figures
=========

Each figure of the study is defined below. Every run was made by ``make chain-study``,
which runs ``./pecshaper chain`` for each candidate and keeps its output in
``doc/chain/``. The small-signal pulse is the chain model's prediction, and the large
pulses are the charges of 0.1 to 1 pC.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - peak
     - time from the centre of the 1 pC charge to the output peak
   * - ToT error
     - largest ToT minus the analytic ToT at 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.7, 0.85
       and 1.0 of full scale, threshold 0.05 of the 1 pC peak
   * - full scale
     - peak deviation of the output for 1 pC
   * - loop gain
     - return ratio of A2 at the fitted f0, (v(fb) - v(ap)) / (v(ap) - v(ag)) with an
       AC source between the feedback node fb and A2's inverting gate ag, so that the
       path to the non-inverting input ap is counted
   * - swing margins
     - at 1.12 pC and 3.0 V, the CSA output above the 0.6 V cascode floor, and the A2
       output away from both rails by more than 0.4 V
   * - droop
     - largest deviation of each reference and bias node during the 1 pC pulse
   * - power
     - VDD current of the CSA, of A2 and of the bench bias sources, plus the planned
       bias core, times VDD
   * - ENC
     - output noise from 1 kHz to 1 GHz over the small-signal peak for one electron,
       with each bench resistor's share and the three noisiest devices
   * - amplitude term
     - ToT of the 1 pC pulse at 0.05 of its peak minus that of the small-signal
       pulse at 0.05 of its peak

ngspice gives the body of the kit's xhigh_po no thermal noise. Where Rf stays in the
cell, the noise deck adds a twin of Rf whose two ends sit at the CSA input (one end
through a unity-gain source), so that it carries only its noise. No switch is in any
candidate, so the negative noise of a fully-on nfet_g5v0d10v5 cannot enter; the noise
reader fails on any negative term.

3 Candidates
============

The four candidates of section 4.4 of the plan are built as below. In each, the
network's elements are solved from the fitted poles with every loading of the
network, and A2 is the sized amp cell.

.. list-table::
   :header-rows: 1

   * - candidate
     - network
     - gain to the output
     - references
   * - 1
     - Cz (0.5 pF) parallel Rz from the CSA output into node a, Rp from a to VREFD,
       then an inverting MFB low-pass around A2 (Rin, Cg, Rfb, Rv, Cfb)
     - solved for 0.8 V at 1 pC
     - VREF at A2, VREFD at Rp (carries signal current)
   * - 1b
     - candidate 1 with VREFD driven by a buffer
     - as 1
     - VREFD behind 100 Ohm
   * - 2
     - a passive real pole Rr, Cr (2 pF) after the CSA, then Cz (1 pF) parallel Rz into
       A2's virtual ground, an MFB band-pass with Cb and R2
     - solved for 0.8 V at 1 pC
     - VREF at A2
   * - 3
     - the CSA's Rf Cf as the real pole, Rf trimmed; then a unity-gain Sallen-Key
       (R1 = R2 = 60 kOhm, C1, C2) with A2 as a follower. The CSA output rests at
       1.5 V by an offset current of 10:1 from a 40 um / 1 um sink
     - none: the Sallen-Key has unity gain
     - none in the signal path
   * - 4
     - Cz (0.5 pF) parallel Rz from the CSA output into node a, Rp from a to VREFD,
       and from a a unity-gain Sallen-Key; the PZC and the Sallen-Key are solved as
       one network
     - none
     - VREFD (carries signal current)
   * - 4b
     - candidate 4 with VREFD driven by a buffer
     - none
     - VREFD behind 100 Ohm
   * - 3t, 3ta, 4bta
     - candidates 3 and 4b with the bias currents from the trimmed resistor, and
       ("a") with A2 at 250 uA instead of 170 uA
     - as 3 and 4b
     - as 3 and 4b
   * - 3p, 4bp
     - candidates 3 and 4b fitted with the small-signal peak at tt held at or below
       25.7 ns instead of 26.5 ns, to centre the corners in 23 to 27.5 ns
     - as 3 and 4b
     - as 3 and 4b
   * - 3i, 3ir
     - candidate 3 with the Sallen-Key resistors at 15 kOhm instead of 60 kOhm, and
       ("r") with the CSA resting at 1.3 V instead of 1.5 V, the review's levers of
       section 8
     - as 3
     - as 3

Candidate 4 of the plan is a third-order single-amplifier filter. Candidate 4 here is
that filter with the PZC's own node as its first pole, which is the smallest such
network on one amplifier.

The tables below are generated from the study's outputs by ``tclsh
doc/chain_tables.tcl``, and each output names its command in its first line. The ToT
error column is the figure of section 4.4 of the plan, whose limit is 0.7 ns; the
small-signal ToT error is that of the 1 % pulse against the reference, which is what
the fit minimised at tt.

.. include:: chain/tables.rst

4 Choice
========

Candidate 3 is chosen: the CSA's own Rf Cf is the real pole, and A2 is the follower of a
unity-gain Sallen-Key. The figures below are those of ``make chain-study`` (run 3,
``./pecshaper chain -candidate 3 -count 120``) against the constraints of section 4.4
of the plan.

.. list-table::
   :header-rows: 1

   * - constraint
     - limit
     - candidate 3, tt / ss / ff
     - outcome
   * - 1 pC peak
     - 23 to 27.5 ns
     - 25.72 / 28.23 / 23.85 ns
     - fails at ss by 0.73 ns
   * - ToT error, 0.1 to 1 of full scale
     - at most 0.7 ns
     - -0.68 / +0.55 / -0.89 ns
     - fails at ff by 0.19 ns
   * - loop gain of A2 at f0
     - at least 10
     - 6.8 / 4.3 / 11.6
     - fails at tt and ss
   * - CSA and A2 swing at 1.12 pC, 3.0 V
     - margin above 0
     - CSA 0.41 / 0.32 / 0.55 V, A2 1.03 / 0.82 / 0.74 V
     - met
   * - reference node carrying signal current
     - none unless buffered
     - none
     - met
   * - power, every branch
     - at most 3 mW
     - 2.17 / 1.62 / 2.94 mW
     - met, 2 % below the row at ff
   * - peaking_time row of the specification
     - 22 to 28 ns
     - 25.72 / 28.23 / 23.85 ns
     - fails at ss by 0.23 ns
   * - tot_error row of the specification
     - at most 2 ns
     - 0.68 / 0.55 / 0.89 ns
     - met on the chain, before calibration, mismatch and the other terms of the
       ToT budget
   * - ENC at 10 pF
     - 800 e- (stretch row)
     - 33.0 / 32.4 / 36.3 ke-
     - fails

No candidate meets every constraint. The choice rests on the following.

* Candidate 3 meets the reference and power constraints by construction. It has one
  amplifier in the shaper and no reference node in the signal path, and its power at
  ff is 2.94 mW with every branch counted.
* Candidate 4 with a buffered VREFD (4b) has a smaller ToT error at tt (-0.39 ns) and
  a smaller ENC (10.2 ke-), but its largest corner error is the same (+0.93 ns at ss),
  its loop gain is lower (3.8 at ss), and its power at ff is 3.05 mW with a 40 uA
  buffer. That buffer is an ideal source behind 100 Ohm in the study. A 100 Ohm output
  at tens of MHz needs a gm near 10 mS or a loop around a second amplifier, which 40 uA
  of a thick-oxide device cannot give (gm/Id is at most about 17 per volt). Without it
  (candidate 4) the pulse never returns below the threshold, because VREFD droops by
  21 % of full scale. Held at a tt peak of 25.7 ns (run 4bp), its 1 pC pulse at ss
  crosses the threshold again 10.8 ns after the charge.
* Candidates 1 and 2 give the plan's full scale (0.78 and 0.73 V at tt) and the lowest
  ENC (4.7 and 4.1 ke-), but their loop gain is 1.2 to 4.1 at tt and ss, and their ToT
  error is 2.8 ns and 16 ns at tt. Buffering VREFD (1b) makes candidate 1 worse.

The fresh review of the choice (Channel design review, section 9) found two faults of
high severity that block drawing candidate 3 as studied. Its output rests on the CSA
level, which moves by -1.23 mV per C and by up to 4.1 mV a trim step of Rf against a
threshold 5.25 mV above it (finding 27). A2's gate on C2 does not follow the MIM
corner, which leaves up to 1.90 ns of ToT error after calibration (finding 28). The
choice stands as the basis for the shaper cell only with the changes of section 8
that answer them, and the chain must be run again with those changes before the cell
is drawn.

The corner spread of candidate 3 cannot be moved inside the window by the fit alone.
Holding the tt peak at 25.7 ns (run 3p, ``-peak 25.7n``) puts the peaks at 25.00,
27.41 and 23.22 ns, all inside 23 to 27.5 ns, but the ToT error grows to -1.69, -1.02
and +2.30 ns. The peak window and the ToT limit therefore both need a narrower spread
of the amplifiers' speed, which section 8 takes up.

The full scale of candidate 3 is 0.105 V at tt (0.091 to 0.120 V over the corners),
where the plan names 0.8 V. A unity-gain Sallen-Key after a CSA whose output decays
with Rf Cf = 4.4 ns keeps only about a tenth of the 1 V step. The threshold of 0.05 of
full scale is then 5 mV, and the aggressor row (5 % of full scale) allows 5 mV at the
output.

5 Chain against its own small-signal response
=============================================

The chain model of this study is the chosen network around the transistor-level csa
and amp, so the check of section 4.4 of the plan is made between its 1 pC pulses and
its small-signal pulse (1 % of full scale), which is what a linear chain model would
predict. It fails. At tt the 1 pC pulse of candidate 3 peaks 0.78 ns earlier than the
small-signal pulse, and its ToT differs by -0.44, -0.33 and -0.48 ns at 0.1, 0.5 and
1.0 of full scale, where 0.3 ns is allowed. The amplitude term of section 5.1 of the
plan (0.30 ns allowed at amplitude 1) is -0.48 ns at tt, -0.67 ns at ss and -0.18 ns at
ff. The CSA's edge at full scale is faster than its small-signal pole, which the first
cells already showed.

The ideal model of ``pecshaper fit`` (the fitted poles times the CSA pole of 2.236 ns
and the A2 unity-gain time constant of 0.984 ns) fails further. At the factors fitted
on the chain it peaks at 22.83 ns where the chain peaks at 26.49 ns, and its ToT
differs by -5.4 to -13.6 ns. Every candidate shows a gap of the same sign (last table
of section 3), so that model is not used to size the shaper. Part of the gap is A2's
input, which the network solve does not count. As a follower at 1.5 V and tt it
presents 44 fF (``ngspice -b bench/amp_input.sp``), which adds 25 % to C2 of
candidate 3 (175 fF). The fresh review broke the gap down with a model of ideal
elements (Channel design review, finding 29): A2 inside the Sallen-Key 0.77 ns, the CSA
pole at the input device's real current of about 256 uA 1.41 ns, and the gate on C2
1.27 ns, 3.45 ns of the 3.66 ns in all.

6 Checks of the figures
=======================

Each kind of figure that the sign-off does not re-simulate is held once to a hand
calculation or a second simulation, as listed below. The tests run in ``make test``.

.. list-table::
   :header-rows: 1

   * - figure
     - check
     - result
   * - network elements
     - every candidate's network around an ideal CSA and an ideal A2 in ngspice peaks
       where the closed form of its wanted poles peaks, within 0.02 ns, and candidates
       1 and 2 give 0.8 V for 1 pC within 1 % (tests chain-6 to chain-9)
     - pass
   * - peak and ToT read-back
     - the closed-form pulse written as a waveform and read back gives its own peak
       and no ToT error, and a pulse of the other sense is read in its own direction
       (tests chain-10 to chain-12)
     - pass
   * - loop gain
     - the return ratio of a one-pole A2 in the Sallen-Key of candidate 3, measured as
       in the study, against A(jw)(1 - H(jw)) worked out by hand, within 0.5 %
       (test chain-30)
     - pass
   * - power
     - candidate 3 at tt, by hand from the branch list of its output: 437.6 uA (CSA,
       load and mirror diode) + 152.9 uA (A2) + 32.3 uA (bench bias sources) + 35 uA
       (bias core) = 657.8 uA, times 3.3 V = 2.171 mW
     - the output's 2.1706 mW
   * - swing
     - candidate 3 at tt. The CSA output for 1.12 pC is a step of 1.12 V (Cf = 1.0 pF)
       through the CSA's rise and its Rf Cf decay (4.392 ns). With the rise at the
       input device's real current (3.46 ns, Channel design review, finding 29) the
       peak of that difference of exponentials is 0.413 of the step, so the
       small-signal excursion is 0.462 V. The study's margin of 0.405 V above the
       0.6 V floor from a rest of 1.5435 V gives 0.539 V.
     - 17 % more than the small-signal figure, the size by which the full-scale edge of
       the first csa cell beat its small-signal pole
   * - ENC share of a resistor
     - Rf of candidate 3 at tt as a white parallel current noise 4kT/Rf at the input,
       ENC = sqrt(2kT/Rf x integral of p(t)^2) / q, with p the fitted ideal pulse
       normalised to 1 (integral 28.8 ns): 1456 e- for Rf = 4389 Ohm
     - the study's 1548 e-, 6 % apart
   * - reference currents
     - the Vgs over R reference of bench/reference_corners.sp at tt against the hand
       figure Vgs / R
     - section 7

7 Reference currents and findings
=================================

The bias ratios used in the study come from ``bench/reference_corners.sp``, a Vgs
over R reference (a 40 um / 2 um NMOS across an 86.4 kOhm xhigh_po, a 1:1:1 cascoded
PMOS mirror of 40 um / 4 um, about 10 uA at tt). It was run with
``tclsh doc/reference_corners.tcl``. Its currents relative to tt are given below.

.. list-table::
   :header-rows: 1

   * - corner
     - current, as ngspice gives it
     - current with the kit's resistor temperature coefficient put in by hand
   * - ss, 85 C, high R
     - 0.816
     - 0.967
   * - ff, -40 C, low R
     - 1.258
     - 1.067
   * - ss, -40 C, high R
     - 0.967
     - 0.806
   * - ff, 85 C, low R
     - 1.060
     - 1.230
   * - tt, -40 C
     - 1.090
     -
   * - tt, 85 C
     - 0.918
     -

The resistor alone moves the current by +15.0 % and -15.0 % at low and high R.
ngspice drops the xhigh_po temperature coefficient (86.419, 86.424 and 86.411 kOhm
at -40, 27 and 85 C), so the second column puts it back through a fixed-value body.
With it, the extremes move to the crossings, and the worst point for power becomes ff
at 85 C and 3.6 V, which was not run. The trimmed law of the study (the current of a
Vgs over the trimmed resistor) was worked out by hand as the C corner times the Vgs
ratio, 1.046 at ss and 0.952 at ff.

The study found these faults in the parts it used. Each is listed in
``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1

   * - finding
     - key
   * - A CSA load mirror of 30:1 at 420 uA rounds the load to 1170 um, above the
       1.01 mm width bin of the kit's model, so the study ran 21:1 (20 uA in the
       diode). The load must be split into repeated devices.
     - ``pecshaper:cell:csa``
   * - The kit's MIM carries a perimeter term, so the 22 um plate of Cf is +12.45 %
       and -11.75 % at the MIM corners where the area term is +11.5 % and -11 %. A
       replica of another plate size calibrates the time scale about 0.85 % wrong.
     - ``pecshaper:cell:rc_reference``
   * - ngspice gives the xhigh_po body no thermal noise, so every resistor's noise in
       the study comes from a noise twin, and the channel's noise bench must do the same.
     - ``pecshaper:bench:noise``
   * - In gmin stepping the xhigh_po body overflows at ss and ff, so the chain's
       operating point skips gmin stepping. At ff the operating point of candidate 2
       fails source stepping, which the tool takes as a failed run, so candidate 2
       has no ff column.
     - none (candidate 2 is not chosen)

8 Next levers
=============

The levers below are ranked by what they cost. None was run in this study unless a
run is named.

.. list-table::
   :header-rows: 1

   * - lever
     - what it addresses
     - cost
   * - A baseline holder around A2 (a slow loop that holds the output rest to a
       filtered, ground-referenced reference), or the real pole taken out of the CSA
       with Rf untrimmed
     - the output resting on the CSA level (Channel design review, finding 27)
     - one small transconductor and a long time constant, whose low-frequency zero
       must stay below the ToT budget's level term
   * - The Sallen-Key impedance lowered by 4 (R1 = R2 = 15 kOhm), with A2's gate
       counted in the solve
     - the calibration that cannot track A2's gate (finding 28): -0.34 and +0.41 ns
       left at ss and ff by the review's model of ideal elements, against -1.57 and
       +1.90 ns
     - fails as run (3i, without the gate counted). A2, sized for the 1.2 pF of C1 and
       the load, reaches only 100 MHz. At every corner, and at every point the fit
       tried, the pulse crosses the threshold, falls back and crosses it again 5 to
       9 ns after the charge, so no ToT is read. The early lobe was not traced
       further. The loop gain at f0 falls to 4.8 / 3.0 / 8.3, and the resistors'
       share of the ENC falls from 10.6 to 4.8 ke-.
   * - The offset current set by the swing rather than by a 1.5 V rest
     - the input device at 256 uA instead of 420 uA (finding 29)
     - none in power. Run 3ir (1.3 V, with the 15 kOhm Sallen-Key of 3i) cuts the
       offset mirror's ENC share from 24.6 to 20.2 ke- at tt, but the CSA margin falls
       to 0.15 / 0.12 / 0.20 V, and its pulses fail as those of 3i
   * - A gate filter on the CSA's offset mirror (a series resistor and a MIM capacitor
       to VSS at the diode's gate)
     - 26 ke- of the 33 ke- of ENC come from the mirror's diode (xcsa.xmod), and the
       same gate moves by 4.9 mV during a full-scale pulse. The rest, by root-sum-square,
       is about 20 ke- (A2's input pair 8.9 and 8.1 ke-, the Sallen-Key resistors
       10.6 ke-).
     - a few pF of MIM in the csa cell
   * - A2's input capacitance (44 fF) counted in the network solve
     - part of the 3.7 ns between the ideal model and the chain (section 5), and a
       shaper whose poles follow the MIM corners rather than the gate capacitance
     - none in power
   * - A2 at 250 uA
     - loop gain 8.6 / 6.7 / 11.8 (run 3ta, with the trimmed law)
     - 0.25 mW at tt, about 0.36 mW at ff with the reference law, which breaks the
       3 mW row
   * - Bias from the trimmed resistor
     - the peak spread: 25.72 / 26.81 / 24.62 ns (run 3t)
     - the ToT error grows to -1.37 ns at ss and +1.14 ns at ff, so the spread of the
       amplifiers' speed is not the only term. The remaining term was not separated.
   * - A Sallen-Key with gain, or a smaller Cf
     - full scale, and with it the threshold, aggressor and ENC
     - a gain of 2 halves the loop gain. Cf below 1 pF raises the CSA step above its
       1.0 V swing plan.
   * - A second amplifier for gain after the shaper
     - full scale of 0.8 V and the ENC of the shaper's resistors
     - the plan's A3 case (section 4.2 of the plan): its pole costs ToT error that the
       fit could not absorb, and about 150 uA

9 Not run
=========

The crossings (ss at -40 C, ff at 85 C, passives against transistors) and the 3.0 V
and 3.6 V supplies at tt were not run. Mismatch was not run. Candidate 2 has no ff
figures (section 7). The bias core and the reference buffer are planned currents, not
circuits. The cascode and reference sources are ideal sources behind RC filters, and
the CSA's offset current is an ideal source into the cell's mirror. Supply rejection
and the aggressor were not run on any candidate. The shaper's passives are ideal bench
elements scaled by hand, without the trim's switches. No baseline holder was modelled,
and the Sallen-Key of run 3i was not solved with A2's gate counted.

10 Chain on the rebuilt cells
=============================

The csa, amp and shaper cells were rebuilt for candidate 3 with the changes
that the reviews asked for (Channel design review, findings 27 to 29 and 34
to 35), as the pecshaper cells document describes. The chain model follows
them. Its CSA is the rebuilt csa with Rf as a bench element, with its
offset return branch, so that Min carries the load's 300 uA whatever the
offset current. Its A2 is the rebuilt amp. The baseline holder is a
transconductor of 14 nS into 7.27 pF at the gate of the offset sink, which
holds the output at 1.4 V. R1 takes 0.7 of R1 + R2 (84 and 36 kOhm). C2 of
the network is the wanted C2 less A2's gate (11 fF), and 44 fF sits beside
Cf, as in the extracted csa. Because Rf is the real pole, a fast real pole
needs a large offset current, so the fit treats a point whose offset current
exceeds half the CSA current as invalid, and moves a start beyond that
limit to 0.95 of it. The cells are first sized at the factors 3.0, 0.8 and
0.9 and sized again at the fitted factors before the corners run.

The runs of this section were made by ``make chain-study`` on these cells
(runs 3b, 3c and 3bt of the tables in section 3). The runs of sections 3 to
9 were made at commit 85e0e16 on the cells of that time, and are not made
again. Run 3b holds the small-signal peak at tt at or below 25.8 ns, run 3c
at or below 26.0 ns, and run 3bt is run 3b with the bias currents from the
trimmed resistor. The factors of run 3b (3.3795, 0.8239, 0.9174) are those
of the default design. Its figures against the constraints of section 4.4 of
the plan are listed below.

.. list-table::
   :header-rows: 1

   * - constraint
     - limit
     - run 3b, tt / ss / ff
     - outcome
   * - 1 pC peak
     - 23 to 27.5 ns (peaking_time row 22 to 28 ns)
     - 25.09 / 27.69 / 23.13 ns
     - fails the plan's window at ss by 0.19 ns, meets the row
   * - ToT error, 0.1 to 1 of full scale
     - at most 0.7 ns
     - -0.63 / +1.45 / -1.32 ns
     - fails at ss and ff
   * - loop gain of A2 at f0
     - at least 10
     - 5.9 / 3.9 / 9.8
     - fails at every corner
   * - CSA and A2 swing at 1.12 pC, 3.0 V
     - margin above 0
     - CSA 0.28 / 0.41 / 0.11 V, A2 0.90 / 0.91 / 0.88 V
     - met
   * - power, every branch
     - at most 3 mW
     - 2.12 / 1.72 / 2.67 mW
     - met
   * - ENC at 10 pF
     - 800 e- (stretch row)
     - 23.3 / 28.4 / 19.1 ke-
     - fails

The 1 pC pulses show no maximum before their peak at tt and ss, and one of
2.1 % of the peak at 7.7 ns at ff, below the threshold of 5 % (the pulse
files of run 3b read by a scratch script that looks for a local maximum
before the peak). Full scale is 0.093 V at tt (0.079 to 0.108 V over the
corners).

Several designs were run while the cells were rebuilt, by the chain model
with other settings (the shunt as a network element that was removed
afterwards). Their outputs were not kept, so their figures below are not
reproduced by ``make chain-study``.

* With R1 = R2 = 60 kOhm and no shunt, the ToT error was -0.56 / +0.89 /
  -0.93 ns, but the 1 pC pulse at ss rose to a lobe of 4.98 % of its peak
  at 8.7 ns before the pulse, on the threshold (Channel design review,
  finding 35).
* A shunt of 70 fF at the middle of R1, with R1 = R2, removed the lobe, but
  the fit left a ToT error of -1.82 / +1.64 / -2.16 ns. With the offset
  current allowed up to 0.8 of the CSA current, the fit moved Rf to 2.6 kOhm,
  full scale fell to 0.061 V at tt and the lobe came back at ss.
* With the offset current taken from the load, as in run 3 (no return
  branch), the input device ran at 195 uA at ss and 413 uA at ff in the
  review's runs (finding 34).

The ENC of the rebuilt chain is led by A2's input pair (10.1 and 10.0 ke-
at tt) and the offset sink (7.3 ke-), and the resistors of the Sallen-Key
give 13.1 ke- together. The offset mirror's diode of run 3 (26 ke-) is gone,
because the hold plates filter the sink's gate. The unequal split of R1 and
R2 lowers A2's loop gain at f0 from 7.7 to 5.9 at tt, because C1 carries
more of the feedback.

The bias law weighs most on the corners. Run 3bt takes the bias currents
from the trimmed resistor (1.046 of tt at ss and 0.952 at ff) at the same
factors. Its peaks are 25.09 / 26.29 / 23.85 ns, its ToT errors -0.63 /
+0.59 / -1.14 ns, its loop gain 5.9 / 4.8 / 7.9 and its power at ff
2.13 mW. The bias cell is not designed, and the default design keeps the
reference law of the study.

The chain model is held against the chain bench on the drawn cells in the
pecshaper cells document, section 5.
