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
   * - CSA load and input device
     - 420 uA
     - the offset current of candidate 3 is taken from it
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

Candidate 4 of the plan is a third-order single-amplifier filter. Candidate 4 here is
that filter with the PZC's own node as its first pole, which is the smallest such
network on one amplifier.

The tables below are generated from the study's outputs by ``tclsh
doc/chain_tables.tcl``, and each output names its command in its first line. The ToT
error column is the figure of section 4.4 of the plan, whose limit is 0.7 ns; the
small-signal ToT error is that of the 1 % pulse against the reference, which is what
the fit minimised at tt.

.. include:: chain/tables.rst
