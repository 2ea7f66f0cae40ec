=====================================
Channel design review
=====================================

1 Design and findings
=====================

The channel is a charge-sensitive amplifier with one NMOS input device, followed by a
multiple-feedback biquad around A2 and a pole-zero and real-pole stage around A3, on
SKY130 3.3 V devices. Its time scale is held by one resistor trim code found from a
replica oscillator. Before any cell was drawn, the plan was read against the
specification, and every fault found there is kept as a finding. A finding has a
failing case, a severity, the fix or the reason why there is none, and the test or run
that covers it. Where that test is not built yet, the finding is covered by a pending
key of the sign-off configuration, which stands for it until the test exists.

Severity is high where a binding row fails or a check cannot see the fault, and medium
where a budget loses its margin or a row is checked at the wrong point.

2 Findings on the plan
======================

The twelve findings on the plan are listed below. Their fixes are part of the
architecture, and the sections named are those of the pecshaper architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A trimmed capacitor array leaves unselected units on the node, so the biquad
       capacitor stays at 1.6 of nominal at every code (peak 29.5 ns at tt), and a
       grounded replica array would not follow the code.
     - high
     - Capacitors are no longer trimmed, and the trim is on the resistors (section 6).
       A switched capacitor that remains must hold no charge when unselected.
     - ``pecshaper:cell:rc_reference``
   * - 2
     - With capacitor trim the stage gain follows R, so full scale spans 0.73 to 1.37
       of nominal and the first amplifier needs 2.94 V against a 2.6 V ceiling at ss,
       -40 C and 3.0 V.
     - high
     - One linear resistor law, so full scale follows Cf only (+-12 %). Swings are
       planned for 1.12 times full scale at 3.0 V, slow and cold (section 5.2).
     - ``pecshaper:crossings``
   * - 3
     - The CSA time constant was taken as Ct CL / (gm Cf), which is about 8 times too
       short, and the PMOS pair gave only 2 mS per side (5.6 to 7 ns).
     - high
     - One NMOS input device with the full 300 uA and Cf = 1 pF, giving 2.8 ns, carried
       as a fourth pole (section 4.1).
     - The tool's CSA time-constant check against an ngspice small-signal run of the
       csa cell (tests/csacheck.test, ``make test``).
   * - 4
     - A PMOS input is cut off by positive charge, so the output slews at the bias
       current, 4 to 8 ns for 1 pC, and the ToT error grows with amplitude.
     - high
     - NMOS input, which sinks many times its bias current when its gate rises
       (section 4.1).
     - The 1 pC transient check in tests/csacheck.test, whose output edge must match
       the small-signal pole within 15 %. The edge is not slew limited, but it is 17 %
       faster than the pole, so the check fails and stands as a listed miss
       (finding 17).
   * - 5
     - A PMOS follower driving Cz adds a pole of 1.4 to 5.5 ns outside the
       predistortion model, worth 1.35 ns of ToT or more at tt.
     - medium
     - The CSA drives the biquad's input resistor, and any follower is part of the
       chain model (section 4.1).
     - The chain study, which runs every stage at transistor level (Chain model and shaper topology study). The chosen chain has no follower.
   * - 6
     - With the real pole first, its amplifier must return the whole pulse charge
       within the CSA edge (1 mA for 1 ns on a 100 uA budget), costing 0.9 to 1.6 ns
       of ToT at 0.1 of full scale.
     - medium
     - The biquad comes first and the differentiating stage last, so no inner node
       moves faster than the output pulse (section 1).
     - ``pecshaper:cell:shaper``
   * - 7
     - Three amplifier poles moved the tt peak to 32.6 ns, and a predistortion tuned on
       ToT alone left the peak at 28.4 ns at ss and the ToT budget at 2.95 ns.
     - high
     - Predistortion minimises the worst ToT error with the peak held inside its row,
       and A3 gets 150 uA (sections 4.5 and 5.3).
     - ``pecshaper fit`` and the fit of the chain study at tt, with the corners open in ``pecshaper:model:chain_corners``
   * - 8
     - Halving Cb1 put the predistorted peak between 22.4 and 23.8 ns, inside the row,
       so the planted fault would pass.
     - high
     - The fault doubles Cb1, which puts the peak between 33 and 36 ns at every corner
       (section 11).
     - ``pecshaper:faults:c1_doubled``, the same fault on C1 of the chosen Sallen-Key
   * - 9
     - A plain successive-approximation search ends anywhere within one step, and the
       budget was closed at amplitude 1 only. The totals reached 2.02 to 2.29 ns.
     - medium
     - The search ends on the nearer of the two neighbouring codes, the level term is
       0.1 % of full scale, and the budget closes at both ends (section 5.1).
     - ``pecshaper:cell:rc_reference``
   * - 10
     - The time scale drifts by about 0.25 % per C after calibration (0.19 ns of ToT per
       C at amplitude 1), and no row calibrates at one temperature and measures at
       another.
     - medium
     - The drift and a 1 C recalibration rule go into the datasheet, with a row that
       calibrates at T and measures at T + 1 C (section 6).
     - ``pecshaper:spec:tot_error_recal``
   * - 11
     - xhigh_po is lowest at ff, low R and 85 C (0.728 of nominal), so resistor-set
       currents rise by 37 % there, and the power row was run at -40 C only.
     - medium
     - Vgs over R bias, a 1.95 mW budget at 3.3 V, and the power row at -40, 27 and
       85 C (section 5.3).
     - ``channel:spec:power``
   * - 12
     - At the planned currents the ENC at 10 pF came to 1.1 to 2.1 ke- rms against the
       800 e- stretch row.
     - medium
     - None beyond the single 5 mS input device. The stretch row is expected to print
       as unmet, and no binding row is traded for it (section 5.4).
     - ``pecshaper:bench:noise``

3 Findings made while building
==============================

Further findings came from the first cells and the studies of section 4. They are
listed in the same form below, and finding 22 comes from the chain run of section 6.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 13
     - The offset current of the CSA was planned as a cascoded PMOS source into the
       input node. The output rests at V(in) + Ioff Rf only when the current leaves the
       input node, so a source would put the output about 0.1 V below the input, and the
       full-scale step could not fit.
     - high
     - The offset current is an NMOS sink from the CSA input to VSS, mirrored from the
       ioff port.
     - The csa operating point of the CSA check bench, which prints the output and
       input rest levels.
   * - 14
     - A2 at 100 uA, as a unity-gain follower into 1.3 pF (Cz, Cb2 and wiring), added
       3.0 ns of delay at tt and 3.6 ns at ss, 85 C and 3.0 V with its first sizes,
       about as much as the CSA pole. Together with the CSA and A3 the peak moves to
       35.3 ns (section 4.1).
     - high
     - A2 now has its unity gain at its output pole with the zero on that pole, 92 MHz
       and 58 degrees into 1.3 pF at tt (``pecshaper check-amp``), about 1.7 ns, and
       82 MHz and 54 degrees after extraction. The chain still cannot close with the
       three poles (section 4.1).
     - ``pecshaper:cell:amp``
   * - 15
     - Under ngspice the kit's xhigh_po has no temperature coefficient, because its body
       resistance is an expression of the node voltages, and ngspice then drops the
       tc1 and tc2 of the model (tc1 = -2.47e-3 per C for 2000 Ohm per square). The
       resistor reads 78.85 kOhm at 27 C and 78.84 kOhm at -40 and 85 C, where the
       kit's coefficients give 1.178 and 0.866 of the 27 C value. The MIM model has no
       temperature term either. A run at -40 or 85 C therefore shows no drift of the
       time scale, no rise of resistor-set currents when hot, and a smaller R C range
       than silicon.
     - high
     - None in the kit. The recalibration row, the power row at 85 C and the trim range
       must take the resistor drift from the kit's coefficients outside ngspice until a
       bench can apply it.
     - ``pecshaper:model:res_temperature``
   * - 22
     - The csa cell driving the biquad's input resistor Rb1 (13.2 kOhm) directly has a
       loop gain of only about 5 at the signal frequencies. With the amp cell as the
       biquad and an ideal A3, full scale at tt is 0.647 V, against 0.735 V with an
       ideal buffer between the CSA and Rb1, so the load costs 12 % of the charge gain
       and makes it depend on the CSA's gm.
     - high
     - None yet. The biquad needs either a buffer, whose pole joins the chain model, or
       resistors about ten times larger with capacitors ten times smaller.
     - ``pecshaper:cell:shaper``

The offset current is set for a rest level of 1.9 V. With the input device at 0.83 V
(300 uA, tt, 27 C, drain at 0.6 V), Ioff Rf must be about 1.07 V, which is 0.54 uA
through 2 MOhm. A product of 0.9 V would leave the output at 1.73 V, and the low point
of the 1.12 x step at 0.60 V already at tt and 27 C.

4 Second review of the plan
===========================

A second review of the plan raised six cases. Each was studied with the shortest run
that shows it, on one block at one corner where that serves. The outcome of each case
is given below, using one of: fixed, already handled, not built yet, still open
(listed), or wrong.

.. list-table::
   :header-rows: 1
   :widths: 6 44 20 30

   * - Case
     - In short
     - Outcome
     - Key
   * - 1
     - The A2 and A3 poles are missing from the ToT and peaking budgets, and the two
       rows cannot both close.
     - closed by the chain study, its corner misses listed
     - ``pecshaper:model:chain_corners``
   * - 2
     - References fall with temperature, so the full-scale pulse clips when hot with low
       MIM.
     - not built yet
     - ``pecshaper:cell:bias``
   * - 3
     - Crossings run only the shortest bench, so calibrated pulses near the trim ends
       are never simulated.
     - not built yet
     - ``pecshaper:crossings``
   * - 4
     - Series trim segments with bypass gates cannot meet the switch limit or the
       0.5 % residual.
     - not built yet
     - ``pecshaper:cell:trim``
   * - 5
     - Every reset of the calibration search draws new mismatch.
     - already handled (signed runs), not built yet (fallback)
     - ``pecshaper:datasheet:fallback``
   * - 6
     - Start-up is checked with a 1 us VDD ramp only.
     - not built yet
     - ``pecshaper:cell:bias``

4.1 Case 1, amplifier poles against both rows
---------------------------------------------

The case states that the CSA pole (2.8 ns, 3.4 ns at gm -20 %) and the A3 loop (4 ns,
from 1.3 mS per side into 1.3 pF with a feedback factor of 0.25) put the peak near 31 ns
before A2 is counted, and that shortening the time scale to recover the peak costs about
0.78 ns of ToT per percent.

The third-order shaper of the architecture (alpha = 25 ns / 1.5, poles 1.263/alpha and
(1.149 +- j0.786)/alpha) was multiplied by three real poles, and the peak and the ToT at
0.1 to 1 of full scale were taken from the impulse response on a 5 ps grid. The model
gives the architecture's hand figures for one 2.5 ns pole exactly (0.16 ns of ToT, peak
27.05 ns, and -0.38 to +0.63 ns with the pole at -20 % and +20 %). The A2 pole was
measured on the amp cell as drawn, with its sizes still the tool's first values, at
the device corners with nominal R and C.

The amplifier figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - A2 as unity-gain follower, 1.3 pF load
     - tt, 27 C, 3.3 V
     - ss, 85 C, 3.0 V
     - ff, -40 C, 3.6 V
     - Run
   * - -3 dB frequency (MHz)
     - 64.8
     - 56.0
     - 81.3
     - a2follow_tt.sp, a2follow_ss.sp, a2follow_ff.sp
   * - low-frequency group delay (ns)
     - 3.04
     - 3.59
     - 2.42
     - same
   * - supply current (uA)
     - 104
     - 106
     - 102
     - same

The chain results are listed below. The poles are CSA, A2 and A3 in that order: 2.8,
3.0 and 4.0 ns at tt, all +20 % slow (3.4, 3.6, 5.0 ns) and all -20 % fast (2.33, 2.4,
3.33 ns). One scale means the three shaper poles divided by the same factor.

.. list-table::
   :header-rows: 1
   :widths: 40 20 22 18

   * - Chain
     - Peak (ns)
     - Worst ToT error (ns)
     - Run
   * - CSA only, 2.8 ns, no predistortion
     - 27.75
     - n/a
     - budget.py
   * - CSA and A3 (2.8 and 4.0 ns), no predistortion
     - 32.09
     - n/a
     - budget.py
   * - all three at tt, no predistortion
     - 35.28
     - +5.85
     - cases.py
   * - one scale for least ToT error (0.915), tt / slow / fast
     - 33.18 / 35.50 / 31.29
     - 0.77 / 2.15 / 2.12
     - cases.py
   * - one scale for a slow peak of 28 ns (0.625), tt / slow / fast
     - 25.88 / 28.00 / 24.11
     - 21.1 / 17.9 / 23.3
     - cases.py
   * - real pole and pair scaled apart (0.68, 0.60, pair searched down to 0.60),
       every peak at most 28 ns
     - 25.84 / 27.96 / 24.06
     - 20.3 / 17.1 / 22.5
     - cases.py

The same three poles were then scaled together, keeping the +-20 % spread, to find the
largest sum that still lets one scale hold every peak inside 22 to 28 ns. The results
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Pole sum at tt (ns)
     - Scale
     - Worst ToT error (ns)
     - Slow peak (ns)
   * - 1.96
     - 0.995
     - 0.20
     - 27.07
   * - 2.45
     - 0.9925
     - 0.29
     - 27.65
   * - 2.94
     - 0.980
     - 1.07
     - 27.98
   * - 3.43
     - 0.9525
     - 3.01
     - 27.96
   * - 3.92
     - 0.925
     - 4.93
     - 27.95

The case holds, and is larger than stated. The CSA pole alone takes the peak to 27.75 ns,
and with A2 and A3 at their budgeted currents the chain carries about 10 ns of extra
delay, so no predistortion brings the peak inside 28 ns at the slow end without about
18 ns of ToT error. Within the ToT allowance of section 5.1 (0.63 ns), the sum of the
CSA, A2 and A3 time constants must stay below about 2.7 ns at tt with a +-20 % spread,
which the CSA pole alone already exceeds. Closing
both rows needs a change in the current split, the stage gains, the number of
amplifiers, or the peaking-time row itself, before layout. The outcome is still open,
listed until the chain study closed it, and its corner misses are listed as ``pecshaper:model:chain_corners``.

4.2 Case 2, references over temperature
---------------------------------------

The case states that a Vgs over R current is nearly flat with temperature, so every
reference made as that current times xhigh_po follows Vgs and falls when hot. The CSA
rest level then drops, and with low MIM the 1.12 x step takes the output below the
0.6 V cascode floor.

A Vgs over R reference was built in a study deck: a diode-connected nfet_g5v0d10v5
(W = 20 um, L = 2 um, nf = 2) whose Vgs is copied across a res_xhigh_po_0p69 of
L = 25 um (78.8 kOhm), with the resistor current fed back into the diode. The same deck
holds the CSA input device (W = 400 um, L = 0.5 um, nf = 20) at 300 uA with its drain at
0.6 V. The reference figures at tt are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - tt
     - -40 C
     - 27 C
     - 85 C
     - Run
   * - reference Vgs (V)
     - 0.993
     - 0.928
     - 0.869
     - refvt_tt_T.sp
   * - reference current in ngspice (uA)
     - 12.59
     - 11.77
     - 11.02
     - refvt_tt_T.sp
   * - xhigh_po from the kit's coefficients, to 27 C
     - 1.178
     - 1.000
     - 0.866
     - hand, from tc1 and tc2
   * - reference current with those coefficients (uA)
     - 10.69
     - 11.77
     - 12.73
     - hand
   * - I R, any xhigh_po load, to 27 C
     - 1.070
     - 1.000
     - 0.936
     - refvt_tt_T.sp

The product I R is the reference Vgs times a resistor ratio, so it does not depend on
the resistor's temperature coefficient, and the missing coefficient of finding 15 does
not change it. The CSA input Vgs at 300 uA is listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - CSA input Vgs at 300 uA (V)
     - -40 C
     - 27 C
     - 85 C
     - Run
   * - tt
     - 0.907
     - 0.828
     - 0.759
     - refvt_tt_T.sp
   * - ss
     - 0.958
     - 0.879
     - 0.810
     - refvt_ss_T.sp
   * - ff
     - 0.855
     - 0.776
     - 0.707
     - refvt_ff_T.sp

The rest level is the input Vgs plus Ioff Rf, with Ioff Rf = 1.072 V at tt and 27 C
(rest 1.90 V), scaled by the reference ratio of the same corner and temperature. The
full-scale step is 1.0 V nominal and 1.124 V with MIM 11 % low. The resulting levels are
listed below (headroom.py on the figures above).

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 16 14

   * - Corner
     - Reference ratio
     - Rest (V)
     - Low point at 1.124 V step (V)
     - Low point, flat I R (V)
     - A3 rest (V)
   * - tt, 27 C
     - 1.000
     - 1.900
     - 0.776
     - 0.776
     - 2.200
   * - tt, 85 C
     - 0.936
     - 1.762
     - 0.639
     - 0.707
     - 2.059
   * - ff, 85 C
     - 0.904
     - 1.676
     - 0.552
     - 0.655
     - 1.989
   * - ss, -40 C
     - 1.100
     - 2.137
     - 1.014
     - 0.907
     - 2.420

The case holds. At ff and 85 C with low MIM, which is the fast and hot crossing, the CSA
output falls to 0.55 V, 48 mV below the floor. The drop is 6 to 10 %, not the 14 % of
the case, because the reference Vgs falls by about 1.0 mV per C and the resistor does
not enter the product. A reference device at a lower current density would fall
faster. With I R held flat, the same point is at 0.655 V. At the cold
end the CSA output rests at 2.14 V, leaving 0.86 V for the PMOS load at 3.0 V, and A3
rests at 2.42 V (the case gave 2.56 V). The fix is a PTAT term in the bias cell, so that
the product with xhigh_po is flat. The bias cell is not built yet, and its rule is
given in section 5.

4.3 Case 3, calibrated benches at the crossings
-----------------------------------------------

The case states that the crossings run only the shortest bench of each block, so the
calibrated pulse is never simulated near the ends of the trim range (0.67 to 1.54 of
nominal is needed, and the corner rows reach only 0.91 to 1.13). No calibration or
crossing run exists yet, so nothing was run. The case holds as stated, and its rule is
given in section 5. The outcome is not built yet.

4.4 Case 4, trim steps and switches
-----------------------------------

The case states that a series trim of binary segments, each bypassed by a gate, cannot
meet the switch limit or the 0.5 % residual. With the linear law of section 6 (a fixed
0.62 of nominal and 127 steps up to 1.6), one step is 0.772 % of nominal, 255 Ohm for R3
of 33 kOhm, so a switch at 0.3 % of that segment must stay below 0.77 Ohm. At a trim of
0.67 one step is 1.15 % of the trimmed value, so ending on the nearer code leaves up to
0.58 %, above the 0.5 % allowance even with ideal switches. A linear law needs about 147
steps over the range for a 1 % step at 0.67. This is arithmetic on the plan's figures,
and no trim array exists yet. The case holds, and its rule is given in section 5. The
outcome is not built yet.

4.5 Case 5, mismatch at reset
-----------------------------

The case states that each ``reset`` of the calibration search draws new mismatch, so
the search compares codes on different samples. A study deck holds one
nfet_g5v0d10v5 (W = 2 um, L = 0.5 um) at Vgs = 0.9 V and Vds = 1.0 V on the kit's
mismatch library (``tt_mm``), and prints the drain current after each step. The results
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Step
     - No seed in the deck (uA)
     - ``.option seed=11`` (uA)
     - Run
   * - load and first op
     - 4.991
     - 6.079
     - mmreset.sp, mmreset_optseed.sp
   * - second op
     - 4.991
     - 6.079
     - same
   * - reset
     - 6.079
     - 6.079
     - same
   * - alterparam and reset
     - 5.706
     - 6.079
     - same
   * - alterparam and reset again
     - 5.058
     - 6.079
     - same
   * - setseed 11, alterparam and reset
     - 6.079
     - 6.079
     - same

Plain ngspice redraws the mismatch at every ``reset``, with or without ``alterparam``.
Without a seed the first draw also changes from run to run (4.99, 4.94 and 6.17 uA in
three runs). With ``.option seed`` in the deck, every reset draws the same sample, and
``.option seed=12`` gives a different one (6.024 uA, mmreset_optseed12.sp). The same
deck without mismatch (``tt``) reads 5.488 uA at every step.

The sign-off tool documents that a run is one sample and keeps its mismatch across
``alterparam`` and ``reset``. A deck that holds the csa schematic at its operating
point, printing the input level after the first ``op``, after ``reset`` and after
``alterparam`` with ``reset``, was run by ``signoff sim`` with three mismatch samples at
tt. Each sample printed one value three times (0.847569, 0.848688 and 0.848103 V), so
a signed run keeps its sample through a search and the samples differ. Signed runs are
therefore already handled. The project's own fallback path (``pecshaper bench``) is not built yet,
and its rule is given in section 5.

4.6 Case 6, start-up ramp
-------------------------

The case states that start-up is checked only with a 1 us VDD ramp, while a slow ramp
is where a start-up circuit most often fails. No bias cell exists yet, so nothing was
run. The case holds, and its rule is given in section 5. The outcome is not built yet.

5 Rules for parts not yet built
===============================

The rules that the open cases leave for later parts are listed below, each with the
pending key that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Key
     - Rule
   * - ``pecshaper:model:chain_corners``
     - The chosen chain holds, at tt, ss and ff with the bias currents as the reference
       really gives them, a 1 pC peak within 23 to 27.5 ns, a ToT error of at most
       0.7 ns from 0.1 to 1 of full scale, and a loop gain of A2 of at least 10 at f0,
       before the shaper is laid out (section 4.4 of the plan).
   * - ``pecshaper:cell:bias``
     - Every reference voltage, and the product Ioff Rf, stays within +-3 % of its
       value at tt and 27 C from -40 to 85 C at the tt, ss and ff device corners, which
       needs a PTAT term added to the Vgs term. Ioff Rf is at least 1.02 V at ff and
       85 C, so the 1.12 x step stays above the 0.6 V floor, and the CSA rest level is
       at most 2.4 V at ss and -40 C on 3.0 V. Start-up reaches the bias current within
       5 us after a 1 us VDD ramp, and within 5 us after the end of a 10 ms ramp, at
       every corner and crossing.
   * - ``pecshaper:crossings``
     - The calibrated pulse and tot benches run on the extracted channel at the
       crossings, including high R and C at -40 C and low R and C at 85 C, both at
       3.0 V, so that the search reaches both ends of the trim range.
   * - ``pecshaper:cell:trim``
     - Small steps come from large resistors switched in parallel with fixed segments,
       not from bypassed series segments. The largest step is at most 1 % of the
       trimmed value at every code from 0.67 to 1.54 of nominal, and the law is
       monotonic. Every switch's resistance and capacitance enter the pole model.
   * - ``pecshaper:datasheet:fallback``
     - A fallback run with mismatch carries the sample's seed as ``.option seed``, so
       every ``reset`` redraws the same sample. The fallback's test runs one code twice
       in a sample and gets the same replica period, and two samples give different
       periods.
   * - ``pecshaper:model:res_temperature``
     - Until a bench applies the kit's resistor coefficients, the time-scale drift per
       C, the recalibration row and the resistor-set currents at 85 C are taken from
       tc1 and tc2 of the kit, and ngspice figures at -40 and 85 C are read as having no
       resistor drift.

6 Review of the first cells
===========================

The plan, the changes of section 3 and the two built cells were given to a fresh
review, which built a failing case for each fault it suspected. Its runs and figures
are in the companion document, Channel design review, first cells. The class-AB output
that came from finding 16 was then given to another fresh review (findings 23 to 26,
companion document Channel design review, class-AB output of A2). The findings are listed below
with what became of them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 16
     - A2 closed as the MFB biquad into an ideal A3 lengthens the ToT by +0.58 ns at
       0.1 and +1.85 ns at 1.0 of full scale against its own scaled small-signal
       response (+2.36 ns at ss, 85 C, 3.0 V). Its output sink, at a fixed 60 uA,
       limits the falling part of the pulse.
     - high
     - The sink's gate is coupled to the first-stage output through Cb, with its bias
       through Rb, so the output is class-AB. The same run then gives +0.31 to
       +0.90 ns at tt, +0.41 to +1.23 ns at ss and +0.20 to +0.60 ns at ff, with
       56 degrees of margin at tt in that run. The rest of the spread stays open.
     - ``pecshaper:model:amplitude``
   * - 17
     - The CSA edge shortens with amplitude (10 to 90 % fall 6.42 ns at 1 fC, 5.30 ns
       at 1 pC), which through an ideal shaper moves the ToT by -0.22 ns at 0.1 and
       -0.94 ns at 1.0 of full scale. The 1 pC edge check of the CSA fails for the same
       reason.
     - high
     - None yet. The amplitude term must enter the chain model and the ToT budget.
     - ``pecshaper:model:amplitude``, the listed misses csacheck-25 and csacheck-26
   * - 18
     - With ioff fixed, the CSA rest level follows Rf, and at ff, 85 C and 3.0 V with
       low R the 1.12 pC step reaches 0.48 V with 4.5 % compression.
     - medium
     - The bias cell must scale ioff by 1/R (section 4.2 rule), and until it exists
       a corner bench of the CSA feeds ioff scaled by 1/R.
     - ``pecshaper:cell:bias``
   * - 19
     - With vcasp held to ground, 1 MHz ripple on VDD reaches the output at 38.4 dB,
       below the 40 dB row. It must follow VDD, against the plan's rule of ground
       referenced references.
     - medium
     - vcasp is VDD-referenced and decoupled to VDD in the bias cell's rules.
     - ``pecshaper:cell:bias``
   * - 20
     - The offset sink adds 0.55 pA/rtHz at the input, six times the noise of Rf, and
       about 280 to 340 e- in quadrature to the ENC.
     - low
     - None yet. A degenerated or longer sink with a filtered gate is the remedy,
       taken with the noise bench.
     - ``pecshaper:bench:noise``
   * - 21
     - The CSA output needs about 20 us after power-up to settle within 5 mV, and
       without ioff it rests at its cascode floor.
     - low
     - The power bench must report the settling time and check ioff with the bias
       currents.
     - ``pecshaper:cell:bias``
   * - 23
     - The class-AB output's Ccb, in series with the sink's gate, adds about 0.16 pF to
       the first-stage node, which the sizing does not count. The loop margin falls from
       65 to 58 degrees at tt and to 46.6 degrees at ss, 3.0 V, -40 C.
     - medium
     - None yet. The first-stage node's capacitance must enter the choice of Cc and Rz
       and the A2 pole of the chain model.
     - ``pecshaper:cell:amp``
   * - 24
     - With the coupled sink, the small-signal ToT of the biquad grows by 0.8 to 1.3 ns
       over the corners, so the gain at full scale only counts once the predistortion
       takes A2's pole as it now is.
     - medium
     - None yet, as for finding 23.
     - The fit of the chain study, which runs A2 at transistor level
   * - 25
     - After a pulse of three times full scale, Ccb and Rb hold the sink's gate off its
       bias for about 180 ns, and the output stays more than 0.1 % of full scale off its
       baseline for about 300 ns longer than with a fixed sink.
     - medium
     - None yet. A clamp on the sink's gate or a smaller coupling ratio is the remedy.
     - ``pecshaper:model:amplitude``
   * - 26
     - The coupling puts -9.6 dB of the 1 MHz VDD ripple on the sink's gate and -31 dB on
       the bias diode node, so the amp's ibias node must never be shared with another
       cell's mirror.
     - low
     - The bias cell gives the amp its own current, not a shared gate line.
     - ``pecshaper:cell:bias``

The two cells were also run together: the csa cell into the amp cell closed as the
biquad, into an ideal A3 with Cz and a copy of Rf, at tt (3.3 V, 27 C), ss (3.0 V,
85 C) and ff (3.6 V, -40 C), with charges of 1 fC and 0.1 to 1 pC. Against the 1 fC
response scaled by amplitude, the ToT moved by -0.04 to +0.83 ns at tt, -0.04 to
+0.94 ns at ss and -0.06 to +0.68 ns at ff, so the opposite terms of findings 16 and 17
cancel only in part. The peak of the same runs lies at 32.8 ns at tt (34.2 ns at ss),
without predistortion, which is case 1 of section 4 on the built cells.

7 Study runs
============

Every figure above comes from one of the runs listed below. The decks and scripts are
reproduced in the companion document, Channel design review, study decks.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Run
     - Does
   * - refvt_C_T.sp
     - Vgs over R reference and the CSA input device at 300 uA, one deck for each
       device corner C (tt, ss, ff) and temperature T (-40, 27, 85 C)
   * - rtc_T.sp
     - plain resistors with model and instance tc1 beside the kit's xhigh_po, at 27
       and 85 C
   * - headroom.py
     - CSA rest level, low point and A3 rest from the refvt figures
   * - a2follow_C.sp
     - the amp cell as a unity-gain follower into 1.3 pF at tt, ss and ff
   * - chain.py
     - third-order shaper with extra real poles, peak and ToT against the closed form
   * - cases.py, budget.py
     - the chain at tt, slow and fast, with one or two predistortion scales, and the
       largest pole sum that closes both rows
   * - mmreset.sp, mmreset_optseed.sp, mmreset_optseed12.sp
     - one nfet on the mismatch library through op, reset and alterparam

8 Second round on the plan
==========================

After the first cells, the plan was changed to two amplifiers in the signal path and
a fit of the shaper poles, and one fresh review hunted faults in the changed plan with
small ngspice and numpy models. Its six findings are listed below under their numbers
in the plan's own review. The sections named are those of the pecshaper architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 13
     - CSA 3.0 ns, A2 1.8 ns and an A3 near 4 ns: the best fit of the real pole, f0
       and Q with the peak held at 26.5 ns leaves 4.4 ns of ToT error at tt, and 7.2 ns
       with the poles 25 % slow.
     - high
     - One amplifier in the shaper, whose own real pole absorbs the extra poles
       (section 4.2).
     - ``pecshaper fit`` against the rows of section 4.2 (tests/fit.test, ``make
       test``), and the chain study, Chain model and shaper topology study, section 3.
   * - 14
     - In the MFB fed by a 0.2 pF Cz, A2 at 114 MHz has a loop gain of 1.1 to 2.4 at
       f0, and ngspice puts the peak at 31.7 and 37.9 ns where the one-pole model gives
       26.6 ns.
     - high
     - The chain model carries A2's transistors inside the network, and a candidate
       needs a loop gain of at least 10 at f0 (section 4.3).
     - The loop gain of every candidate in the chain study, section 3, measured as
       the return ratio of A2 (test chain-30 holds the measurement to a hand
       calculation).
   * - 15
     - Bias currents from a Vgs over R reference fall to 0.83 of tt at ss, 85 C and
       high R, and the fitted shaper then peaks at 27.84 ns.
     - high
     - The chain study runs every candidate with the measured reference currents, and
       weighs currents taken from the trimmed resistor (section 5.3).
     - The reference over the corners (bench/reference_corners.sp, 0.816 at ss and
       1.258 at ff) and the ss column of the chain study, section 3. Later
       ``channel:spec:peaking_time``.
   * - 16
     - Power at ff, -40 C, 3.6 V and low R is 3.10 mW once the CSA's load-mirror diode
       (31 uA) is counted.
     - high
     - Every branch listed, at most 640 uA at tt, and a load mirror of 30:1 or larger
       (section 5.3).
     - The branch list and power of every candidate in the chain study, section 3.
       The study's load mirror is 21:1, because at 30:1 the sizing rounds the load to
       1170 um, above the 1.01 mm width bin of the kit's model (``pecshaper:cell:csa``).
   * - 17
     - The real-pole resistor returns 0.067 pC into VREFD per full-scale pulse, which
       droops 3.4 mV behind 20 pF and shortens the ToT at full scale by 1.14 ns.
     - high
     - No reference node carries signal current unless a buffer drives it (sections
       4.4 and 5.5).
     - The droop of every reference node in the chain study, section 3. Candidate 4
       with a filtered VREFD shows the fault whole: its pulse does not return below
       the threshold.
   * - 18
     - The ToT budget summed to 2.75 ns at amplitude 1 once the trim residual and the
       measured amplitude term were entered.
     - medium
     - An 8-bit code, the extra-pole term at 0.70 ns and the amplitude term at
       0.30 ns, to be measured on the chosen chain (sections 5.1 and 6).
     - The amplitude term of every candidate in the chain study, section 3, and later
       ``channel:spec:tot_error``.

9 Review of the chosen shaper
=============================

The chain study chose candidate 3 (the CSA's Rf Cf as the real pole and a unity-gain
Sallen-Key with A2 as its follower). One fresh review was given only the locked
specification, the plan and the Chain model and shaper topology study, and built a
failing case for each fault it suspected. Its findings, decks and scripts are in the
companion document, Channel design review, chosen shaper. The findings are listed
below under new numbers, with what became of them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 27
     - The output rests on the CSA level (Vgs plus Ioff Rf), 5.25 mV below the
       threshold. With the code fixed it moves by -1.23 mV per C, 153 mV from -40 to
       85 C, and each trim step of Rf moves it by 1.8 to 4.1 mV, which shifts the ToT
       at amplitude 0.1 by 10 to 29 ns under a fixed threshold.
     - high
     - Candidate 3 is not drawn with its output resting on the CSA level. The shaper
       holds its baseline to a filtered reference (a slow baseline holder around A2),
       or the real pole moves out of the CSA and Rf stays untrimmed.
     - ``pecshaper:model:baseline``, ``pecshaper:cell:shaper``
   * - 28
     - A2's 44 fF gate on the Sallen-Key's 175 fF C2 does not follow the MIM corner, so
       the calibration leaves -1.57 ns at ss and +1.90 ns at ff at amplitude 1 from
       this term alone. Counting the gate in the solve leaves -1.36 and +1.66 ns.
     - high
     - The review proposed a Sallen-Key impedance lowered by 4 or more, with the gate
       counted in the solve. Run at 15 kOhm (run 3i of the study, without the gate
       counted), every pulse crosses the threshold twice, so this fix is still open.
     - ``pecshaper:cell:shaper``, ``pecshaper:model:chain_corners``
   * - 29
     - The offset current (163.5 uA) is taken from the CSA's 420 uA, so the input
       device runs at about 256 uA (gm 4.44 mS instead of 6.87 mS) and the CSA pole is
       about 3.46 ns, not 2.236 ns. Restoring 420 uA costs 0.74 mW at ff.
     - medium
     - The offset current is set by what the swing needs, the CSA branch is counted
       with it, and the fit starts from the CSA pole at the device's real current.
     - ``pecshaper:cell:csa``
   * - 30
     - At 0.105 V of full scale the chain's 33 ke- is 0.53 % of full scale, a ToT
       spread of 2.41 ns rms at amplitude 0.1. Rf and the offset sink alone set a floor
       of 3.1 to 3.6 ke-, above the 800 e- stretch row.
     - medium
     - None inside candidate 3. Gain ahead of the threshold is the remedy, to be
       weighed against loop gain with findings 27 to 29 in hand.
     - ``pecshaper:model:full_scale``, ``pecshaper:bench:noise``
   * - 31
     - A trim switch in series with a 4.4 kOhm Rf that carries DC needs 72 to 901 um
       (0.13 to 1.75 pF) to hold its change over the swing within 0.1 %, and about
       4 mm at the output end at ss and -40 C.
     - medium
     - The trimmed part of Rf sits at the input end with the parallel-branch steps of
       the plan, and the switches enter the chain model, or Rf stays untrimmed.
     - ``pecshaper:cell:trim``
   * - 32
     - The 1 pC peak at ss (28.23 ns) breaks the binding peaking_time row (28 ns), not
       only the plan's 27.5 ns window.
     - low
     - The choice table of the study states the binding rows beside the plan's
       constraints.
     - Chain model and shaper topology study, section 4, and
       ``channel:spec:peaking_time``

The review also remarked, without a case, that the aggressor row allows 5.25 mV at tt
for candidate 3 against 40 mV at the plan's 0.8 V full scale. It is held by
``channel:spec:aggressor`` and ``pecshaper:model:full_scale``.

10 Review of the rebuilt cells
==============================

The cells were rebuilt for the chosen shaper with a baseline holder on the
CSA's offset sink, Rf as the real pole, A2 with a 0.5 um input pair and the
Sallen-Key around it. One fresh review was given only the locked
specification, the plan, the pecshaper cells document and the chain study,
and ran the committed netlists. Its findings, cases and the parts it found
sound are in the companion document, Channel design review, rebuilt cells,
with its decks in ``doc/review_shaper``. They are listed below with what
became of them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 33
     - A2's supply rejection is 34.0 to 40.6 dB against 40 dB, and a supply
       edge moves the output by 63 to 91 % of full scale against 5 %, from
       A2's PMOS output.
     - high
     - Not mended here. It needs another A2 (an output that does not lag
       VDD) or a filtered A2 supply, which the bias and supply work takes
       up.
     - ``channel:spec:supply_rejection``, ``channel:spec:aggressor``,
       ``pecshaper:cell:amp``
   * - 34
     - The ToT error reaches +2.17 ns at ss with the area-only trim, because
       the input device runs at 195 uA at ss and 413 uA at ff: the holder's
       offset current was taken from the load.
     - high
     - Mended. A replica of the offset sink on the hold gate (Mor, one
       finger of its ten) feeds a 1:10 PMOS mirror (Mpr, Mps) that returns
       the offset current into the load's node, so Min carries the load's
       300 uA whatever the holder sets. The chain was fitted again (run 3b),
       with the offset current held within half the CSA current.
     - Chain model and shaper topology study, section 10, and the chain
       bench
   * - 35
     - The Sallen-Key's feed-through lobe reaches 4.95 % of full scale at ss,
       and at 1.02 pC the pulse crosses the threshold four times.
     - high
     - Mended. R1 takes 0.7 of R1 + R2 (84 and 36 kOhm), and the lobe
       falls as R1 grows. In run 3b the 1 pC pulse has no maximum before
       its peak at tt and ss, and one of 2.1 % of its peak at ff. A shunt
       capacitor at the middle of R1 removed the lobe too, but left a larger
       ToT error after the fit (Chain model and shaper topology study,
       section 10).
     - the chain bench, which fails on a pulse that crosses the threshold
       more than twice
   * - 36
     - The holder's random offset has a sigma of 8.5 mV over ten seeds, more
       than the 5.4 mV threshold.
     - high where the threshold is referenced to vref
     - None in the cell. The threshold of each channel must be trimmed
       against its held baseline at calibration, or the discriminator must
       take the channel's baseline as its reference.
     - ``pecshaper:cell:tot_discriminator``, ``pecshaper:model:baseline``
   * - 37
     - The baseline moves by 127 uV with 1 pC charges at 20 kHz, which
       shortens the ToT of a 0.1 pC charge by 0.66 ns.
     - medium
     - None in the cell. The datasheet must state the rate, or the holder
       must be made blind to pulses.
     - ``pecshaper:model:baseline``
   * - 38
     - The peak at ss has 0.08 to 0.45 ns of margin to 28 ns.
     - medium
     - As finding 34. Run 3b peaks at 27.69 ns at ss, and the chain bench
       on the extracted cells at 27.77 ns.
     - the chain bench
   * - 39
     - Cf, C1 and C2 are different plates with different corner factors, so
       a replica that follows one leaves the others off by up to 0.6 %.
     - medium
     - Not mended here. The pole capacitors and the replica must be built
       from one unit plate.
     - ``pecshaper:cell:rc_reference``
   * - 40
     - At ss and -40 C the operating point with a generic nodeset lands on a
       false state with the output 396 mV below vref.
     - medium
     - The chain bench fails when the output rests more than 20 mV from
       vref, and its operating point has a nodeset of every holder and
       reference node.
     - the chain bench
   * - 41
     - A2's loop gain at f0 is below 10 at tt and ss.
     - medium
     - As finding 33.
     - ``pecshaper:cell:amp``
   * - 42
     - A trim step of Rf moves the baseline by 3.1 % of full scale for
       0.59 ms.
     - low
     - None yet. A settling mode of the holder, or the code changed in dead
       time, stated in the datasheet.
     - ``pecshaper:cell:trim``
   * - 43
     - The CSA settles 5.1 to 19.2 ms after power-up.
     - low
     - None. The power bench must run at least 25 ms.
     - ``pecshaper:cell:bias``
   * - 44
     - The holder's undershoot is 79 to 95 uV at ff, three times the tt
       figure of the cells document.
     - low
     - The cells document names its figure as a tt figure.
     - pecshaper cells, section 4
   * - 45
     - The chain model left out the 44 fF beside Cf and the 0.2 pF on the
       CSA output.
     - low
     - The 44 fF is in the model since this review. The CSA output's wiring
       is left to the extracted netlists of the chain bench.
     - the chain bench on the extracted netlists

11 Fourth round on the plan
===========================

The shaper cell as built had a full scale of 0.092 V at tt on its extracted
cells, and the plan's section on the gain of the chain was written to raise
it and to rebuild A2 for the supply rows. One fresh review, given the
requirements, the locked table, the plan and the project's chain study,
cells document and last review, hunted faults in that section with the chain
model, the reference bench and an ideal model. Its five findings are listed
below under their numbers in the plan's own review, with the test or run that
covers each in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 19
     - With Cf = 0.5 pF at run 3b's factors and a CSA rest of 1.65 V, the
       CSA output at 1.12 pC and 3.0 V falls to 0.599 V at tt and 0.352 V
       at ff, below the 0.6 V cascode floor. The excursion is 0.47 of
       Q / Cf at tt and 0.58 at ff.
     - high
     - Cf is chosen from the large-signal excursion at 1.12 times the
       charge, with the CSA rest at 1.95 V and 50 mV above the floor. The
       sizing takes the two-pole excursion times 1.57, the ratio that the
       chain model gave at ff, 3.0 V (Chain model and shaper topology
       study, the excursion probe), and refuses a charge whose Cf leaves
       its range.
     - tests/size.test (size-8, -9, -19, -20, -80 to -86), the CSA margin
       of the chain model at ff and sc (ss, 3.0 V, -40 C), and the chain
       bench's CSA margin at 1.12 pC at the same points
   * - 20
     - The built chain's factors keep 0.099 of Q / Cf, and the best point
       of the 3.65 and 1 ns fit 0.110, so the fit's valley gives about
       times 1.1, not times 1.5.
     - high
     - The target is twice today's full scale (0.18 V at tt, 0.15 V at
       every corner). ``pecshaper fit`` reports amplitude_per_step and,
       with -margin, takes the largest amplitude within the margin of the
       least error. ``pecshaper chain -margin`` does the same on the chain
       model, with Cf following the real pole through the excursion rule.
     - tests/fit.test (fit-43 to fit-65), tests/amplitudecheck.test
       (the closed form against s_xfer in ngspice), tests/chain.test
       (chain-33e to -33i), and the full scale of the chain bench at every
       corner and crossing
   * - 21
     - A Sallen-Key gain of 2 puts the output rest at twice the CSA rest,
       and a gain resistor returned to a reference makes that node carry
       32 mV of droop a pulse.
     - high
     - No DC gain after the CSA. The lever is not taken.
     - The droop of every reference node in the chain model, and the
       output's swing margin in the chain model
   * - 22
     - A2's return ratio is about 0.5 f_u / f0, so a loop gain of 10 needs
       f_u of 450 to 570 MHz, 490 to 620 uA in this A2.
     - high
     - A2 stays at unity gain and at most 170 uA, on a constant-gm core
       under the calibration code so that its f_u follows the poles. The
       ToT error over the corners is the criterion, and the loop gain is
       reported.
     - check-amp's loop gain (listed misses ampcheck-24 and ampcheck-25),
       and the ToT error of the chain bench at every corner and crossing
   * - 23
     - The Vgs over R reference on the trimmed resistor gives 1.259 of tt at
       ss, -40 C and 3.6 V, so 725 uA at tt become 3.29 mW there.
     - high
     - The CSA takes the Vgs over the trimmed resistor and A2 and the
       holder a weak-inversion constant-gm core on the same resistor,
       chosen from runs of both at all six corner and temperature points
       at 3.6 V. The total at tt is held against 2.9 mW at every point.
     - ``make bias-laws`` (bench/bias_laws.sp, tests/biaslaws.test, the
       bias laws document), the power of the chain model at every corner,
       and ``channel:spec:power``

12 Documents of the rebuilt design
==================================

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 46
     - The chain bench omits the 0.2 pF CSA output wiring. With it, the ToT
       error at tt is largest at 0.1 of full scale, and mismatch fails
       tot_error_mismatch at tt.
     - high
     - Cells document and pending rows.
     - ``channel:spec:tot_error_mismatch``
