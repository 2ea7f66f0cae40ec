=====================================
Channel design review, chosen shaper
=====================================

1 Design under review
=====================

The chain study chose candidate 3. The CSA's own Rf Cf (4389 Ohm, 1 pF) is the real pole and Rf is trimmed. A2 is the follower of a unity-gain Sallen-Key (R1 = R2 = 60 kOhm, C1 = 278 fF, C2 = 175 fF). An offset current of 163.5 uA, drawn from the CSA input through a 40 um / 1 um sink, holds the CSA output at 1.54 V. Full scale is 0.105 V at tt, so the threshold is 5.25 mV. This review read only the limits, the plan and the study with its tables and outputs. Every case below is a deck or script kept in ``doc/review_chain``. Its logs are not kept, and each figure names the case that prints it.

The cases are listed below.

.. list-table::
   :header-rows: 1

   * - case
     - kind
     - what it gives
   * - ``input_device.sp``
     - ngspice, tt, -40/27/85 C
     - gm and Vgs of nfet_g5v0d10v5 W = 400 um, L = 0.5 um at 420 and 256 uA
   * - ``sink_gm.sp``
     - ngspice, tt
     - gm of the 40 um / 1 um offset sink at 163.5 uA
   * - ``switch_ron_<corner>_<temp>.sp``, from ``switch_ron.tpl``
     - ngspice, ss 85 C and ss -40 C at 3.0 V, tt 27 C at 3.3 V, ff 85 C at 3.0 V
     - on-resistance times width and capacitance per um of an nfet_g5v0d10v5 switch against its level
   * - ``chain_model.py``
     - Python
     - closed-form reference, ideal model and an ideal-element network of candidate 3 (CSA pole, Rf Cf, Sallen-Key around a one-pole A2)
   * - ``model_gap.py``
     - Python
     - ideal model against the network, CSA excursion
   * - ``gate_tracking.py``
     - Python
     - ToT shift after calibration with A2's gate capacitance on C2
   * - ``baseline_tot.py``
     - Python
     - baseline moves and their ToT effect under a fixed threshold
   * - ``noise_jitter.py``
     - Python
     - ToT spread from output noise, ENC of Rf
   * - ``floor_power.py``
     - Python
     - parallel-noise floor, power of restoring the input current
   * - ``switch_width.py``
     - Python
     - switch width that the 0.1 % rule needs inside Rf


The decks need the kit's spinit for its hsa mode. It is kept as ``spiceinit`` and must be copied to ``.spiceinit`` in the folder where the decks run, beside a link ``models`` to the kit's ngspice folder (``$PDK_ROOT/sky130A/libs.tech/ngspice``). The network model of ``chain_model.py`` reproduces the study where it can be compared. The ideal model with the study's factors peaks at 22.83 ns with a worst ToT error of -13.57 ns (study: 22.83 ns and -13.61 ns). With the two corrections of finding 2 and 3 the network peaks at 26.28 ns against the chain's 26.49 ns.

2 Findings
==========

Finding 1: the baseline carries the CSA level, and the threshold is 5 mV (high)
-------------------------------------------------------------------------------

In candidate 3 the output rest level is the CSA input's Vgs plus the offset current times Rf, passed at unity gain by the follower. The threshold sits 5.25 mV above it. Every bench measures from its own baseline, so no row sees how far that baseline moves, but a ToT discriminator does.

The baseline moves listed below come from ``input_device.sp`` and ``baseline_tot.py``.

.. list-table::
   :header-rows: 1

   * - cause
     - baseline move
     - in full scale
   * - Vgs of the input device at 256 uA, code fixed
     - -1.23 mV per C
     - -1.17 % per C
   * - Vgs over -40 to 85 C
     - -153 mV
     - 1.46
   * - one trim code step in Rf (0.25 to 0.57 % of 717.7 mV)
     - 1.79 to 4.12 mV
     - 1.7 to 3.9 %


The plan allows 0.1 % of full scale for every level error during the pulse (0.105 mV here). The ToT effect of a baseline move under a fixed threshold is given below.

.. list-table::
   :header-rows: 1

   * - baseline move
     - ToT change at amplitude 0.1
     - at 0.3
     - at 1.0
   * - +0.105 mV (the plan's allowance)
     - +0.55 ns
     - +0.33 ns
     - +0.23 ns
   * - +1.23 mV (1 C, code fixed)
     - +6.67 ns
     - +4.15 ns
     - +2.98 ns
   * - +1.79 mV (smallest code step)
     - +9.98 ns
     - +6.34 ns
     - +4.57 ns
   * - +4.12 mV (largest code step)
     - +29.16 ns
     - +20.09 ns
     - +14.60 ns


The plan recalibrates whenever the die has moved by 1 C, which moves the time scale by about 0.25 %, two thirds of the 0.38 % code step, so about two recalibrations in three move the baseline by a step. Because Rf carries 163.5 uA of DC, the trim of a pole resistor is also a level shifter. That is not the case in the PZC candidates, whose baseline sits at a filtered, ground-referenced VREF.

Proposed fix: give the channel a baseline that does not carry the CSA level. The options are a baseline holder or DC restorer around A2, or a threshold taken from a replica of the CSA input and follower. A topology whose output rests on VREF is the other option. An untrimmed Rf with the real pole elsewhere removes the code steps but not the Vgs drift.

Finding 2: A2's gate capacitance on C2 is not tracked by the calibration (high)
-------------------------------------------------------------------------------

The study notes that A2 as a follower presents 44 fF, which adds 25 % to C2 (175 fF). The calibration holds R times the MIM capacitance, not R times the gate capacitance. ``gate_tracking.py`` calibrates every resistor to R/k with every MIM capacitor at k times nominal (k = 1.115 at ss, 0.89 at ff), keeps the 44 fF fixed and holds the amplifiers' speed. This isolates the term.

The ToT shift from tt that this term alone leaves is given below.

.. list-table::
   :header-rows: 1

   * - network
     - ss, amplitude 1
     - ff, amplitude 1
     - ss / ff at amplitude 0.1
   * - as studied (175 fF MIM plus 44 fF gate)
     - -1.57 ns
     - +1.90 ns
     - -0.44 / +0.52 ns
   * - gate counted in the solve (131 fF MIM, the study's lever)
     - -1.36 ns
     - +1.66 ns
     - -0.46 / +0.55 ns
   * - Sallen-Key impedance divided by 4, gate counted
     - -0.34 ns
     - +0.41 ns
     - -0.11 / +0.14 ns
   * - Sallen-Key impedance divided by 8, gate counted
     - -0.17 ns
     - +0.21 ns
     - -0.06 / +0.07 ns


The sign and the growth with amplitude match the term that run 3t left unexplained (-1.37 ns at ss and +1.14 ns at ff, both at amplitude 1, study section 8). Counting the gate in the network solve mends tt only. Alone, this term takes most of the 2 ns row at ff and more than twice the plan's 0.7 ns allowance for the extra poles. The gate capacitance also moves with the oxide corner and with level, which this case does not add.

Proposed fix: lower the Sallen-Key impedance by 4 or more (R1 = R2 = 15 kOhm, C1 about 1.1 pF, C2 about 0.69 pF), so that the gate is about 6 % of C2, and count the gate in the solve. A2 then drives a 4 times larger C1, and the loop gain at f0 must be measured again. The resistors' noise falls.

Finding 3: the CSA input device runs at 256 uA, not 420 uA (medium)
-------------------------------------------------------------------

The offset current of 163.5 uA is taken from the CSA load's 420 uA, so the input device carries about 256 uA. The study's Vgs figures agree: the input rests at 0.8258 V in candidate 3 and 0.8561 V in candidate 1, 30 mV apart, and ``input_device.sp`` gives 29 mV between 256 and 420 uA. The kit's tt model gives a gm of 4.44 mS at 256 uA against 6.87 mS at 420 uA. The CSA pole is therefore about 2.236 / 0.645 = 3.46 ns, not the 2.236 ns that the ideal model and the swing check use.

The effect on the model is given below.

.. list-table::
   :header-rows: 1

   * - model
     - peak
     - worst ToT error
   * - ideal model, study factors (study: 22.83 ns, -13.61 ns)
     - 22.83 ns
     - -13.57 ns
   * - network, CSA 2.236 ns
     - 23.60 ns
     - -13.26 ns
   * - network, CSA 3.46 ns
     - 25.01 ns
     - -12.04 ns
   * - network, CSA 3.46 ns, 44 fF gate on C2
     - 26.28 ns
     - +2.27 ns
   * - chain, small-signal (study)
     - 26.49 ns
     - -0.24 ns


The network with A2 inside the Sallen-Key (0.77 ns), the CSA pole at 256 uA (1.41 ns) and the gate capacitance (1.27 ns) together account for 3.45 ns of the 3.66 ns peak gap that the study left unbroken. The largest extra pole of the chain is therefore 55 % larger than budgeted. The plan expects the corner spread to grow with the extra poles. The swing hand check agrees with the measured 0.539 V only by chance, since the small-signal excursion at 1.12 pC is 0.556 V with a 2.236 ns pole and 0.462 V with 3.46 ns.

Restoring 420 uA in the input device costs 163.5 uA more in the load. That is +0.54 mW at tt and +0.74 mW at ff, which puts candidate 3 at 3.68 mW against the 3 mW row. The CSA current is the plan's first lever, and in candidate 3 it breaks the power row.

Proposed fix: count the offset current in the CSA branch of the power list and fit with the CSA pole at the device's real current. Set the offset current to what the swing needs, not to a 1.5 V rest. This frees current for the input device at no power cost, but the rest drop then falls to about 0.73 of tt at ss under the reference law, so the ss margin must be checked.

Finding 4: ToT spread from noise at 0.105 V full scale (medium)
---------------------------------------------------------------

With 33 ke- of ENC and 0.105 V of full scale, the output noise is 0.53 % of full scale. The ToT spread that follows is given below. It assumes white noise at the input with the signal's shape, and it counts the correlation of the two crossings.

.. list-table::
   :header-rows: 1

   * - ENC
     - sigma
     - ToT rms at 0.1
     - at 0.3
     - at 1.0
   * - 32991 e- (candidate 3, tt)
     - 0.53 %
     - 2.41 ns
     - 1.46 ns
     - 1.10 ns
   * - 20000 e- (after the study's gate-filter lever)
     - 0.32 %
     - 1.46 ns
     - 0.89 ns
     - 0.66 ns
   * - 10214 e- (candidate 4b, tt)
     - 0.16 %
     - 0.75 ns
     - 0.45 ns
     - 0.34 ns
   * - 800 e- (stretch row)
     - 0.01 %
     - 0.06 ns
     - 0.04 ns
     - 0.03 ns


No binding row holds noise, but the spread at amplitude 0.1 exceeds the whole 2 ns ToT row. Candidate 3 also has a parallel-noise floor that no lever of section 8 of the study removes. Rf alone gives 1459 e- (the study's hand figure is 1456 e-). The sink's own channel noise, at 1.18 mS, gives 2.7 to 3.3 ke- for a gamma of 2/3 to 1. Together they give 3.1 to 3.6 ke-, so the 800 e- stretch row is out of reach by construction, and the study does not say so. The sink's gate reaches the output with a low-frequency gain of gm Rf = 5.2 V/V, so slow disturbances of cio (the 4.9 mV droop after a gate filter, its noise, supply coupling) enter the output at up to that gain. The gate filter of section 8 must hold cio within about 20 uV after a pulse to stay inside the plan's 0.1 % level allowance.

Proposed fix: none inside candidate 3. The remedy is a full scale near the plan's 0.8 V ahead of the threshold, which needs gain that the study rejected for loop-gain reasons. That trade should be made with findings 2 and 3 in hand.

Finding 5: trim switches inside a 4.4 kOhm Rf that carries DC (medium)
----------------------------------------------------------------------

The plan requires the switches' change over the signal swing to stay below 0.1 % of the time scale, which is 4.4 Ohm of Rf. The nodes of Rf rest between the CSA input (0.79 to 0.83 V) and output (1.33 to 1.86 V) and each moves with its share of the CSA output's 0.41 to 0.54 V excursion. The switch width that a switch directly in series with Rf needs is given below (``switch_width.py``, from the switch decks).

.. list-table::
   :header-rows: 1

   * - corner
     - switch position along Rf
     - rest / low level
     - Ron times W, rest / low
     - width
     - switch capacitance
   * - ss, 85 C, 3.0 V
     - output end
     - 1.33 / 0.92 V
     - 9.2 / 5.2 kOhm um
     - 901 um
     - 1.75 pF
   * - ss, 85 C, 3.0 V
     - 0.3 of Rf from the input
     - 0.95 / 0.83 V
     - 5.4 / 4.8 kOhm um
     - 132 um
     - 0.26 pF
   * - tt, 27 C, 3.3 V
     - output end
     - 1.54 / 1.01 V
     - 5.4 / 3.1 kOhm um
     - 516 um
     - 0.97 pF
   * - tt, 27 C, 3.3 V
     - 0.3 of Rf from the input
     - 1.04 / 0.88 V
     - 3.2 / 2.9 kOhm um
     - 72 um
     - 0.13 pF
   * - ss, -40 C, 3.0 V (rest estimated)
     - output end
     - 1.57 / 1.16 V
     - 22.7 / 4.5 kOhm um
     - 4151 um
     - 8.0 pF
   * - ss, -40 C, 3.0 V (rest estimated)
     - 0.3 of Rf from the input
     - 1.13 / 1.01 V
     - 4.4 / 3.7 kOhm um
     - 153 um
     - 0.29 pF


The study did not run ss at -40 C, so ``switch_width.py`` estimates that rest from the cold rise of Vgs and the reference law at that crossing (0.967). At 3.0 V the switch's Ron rises steeply above about 1.5 V at ss, to 171 kOhm um at 1.8 V and 85 C and 4.9 MOhm um at 1.8 V and -40 C (``switch_ron_ss_85.sp``, ``switch_ron_ss_-40.sp``). The plan costs 0.18 ns of CSA pole per 0.1 pF on the CSA output, so a switch at the output end would add about 3 ns at ss, 85 C alone. Candidate 1's trimmed resistors are 48 to 63 kOhm, so its switches need about a tenth of this width. The switches of Rf also sit at other levels than those of the replica in rc_reference, whose Ron they must track. The study left every switch out (section 9).

Proposed fix: put the whole trimmed part of Rf at the input end, with the parallel-branch steps of the plan to dilute each switch, and put the switches in the chain model before the network is drawn. Keeping Rf untrimmed and setting the real pole elsewhere avoids the problem, and it also removes the code steps of finding 1.

Finding 6: the peak at ss breaks the binding row, not only the plan's window (low)
----------------------------------------------------------------------------------

The study compares the 1 pC peak with the plan's 23 to 27.5 ns window. Candidate 3 peaks at 28.23 ns at ss (``doc/chain/candidate3.txt``, ``ss.peak_ns``), and the binding peaking_time row of ``channel.limits.toml`` allows at most 28.0 ns. The case is that comparison, with no new run. Run 3t brings the peak inside (26.81 ns) but leaves the ToT term of finding 2.

Proposed fix: state the binding rows next to the plan's constraints in the choice table, so that a miss of the specification is read as such.

Remark (no case): aggressor allowance
-------------------------------------

The aggressor row allows 5 % of full scale, which is 5.25 mV at tt and 4.5 mV at ss for candidate 3, against 40 mV for a 0.8 V full scale. No aggressor or supply-rejection deck was run on any candidate, and none was run here.

3 Checked and found sound
=========================

The items below were checked by the named case and agree with the study or the plan.

.. list-table::
   :header-rows: 1

   * - item
     - case
     - result
   * - closed-form reference, peak and ToT table
     - ``chain_model.py``
     - 24.73 ns, 38.47 to 77.50 ns, as in the plan
   * - Sallen-Key and Rf Cf elements against the fitted poles
     - hand, from ``candidate3.txt``
     - 12.05 MHz, Q 0.630, 36.26 MHz, as fitted
   * - ideal model of ``pecshaper fit``
     - ``model_gap.py``
     - 22.83 ns and -13.57 ns against the study's 22.83 ns and -13.61 ns
   * - integral of the squared pulse and the ENC of Rf
     - ``noise_jitter.py``
     - 28.9 ns and 1459 e-, against 28.8 ns and 1456 e-
   * - level sensitivity at amplitude 0.1
     - ``baseline_tot.py``
     - 0.1 % of full scale gives 0.55 ns, as in the plan
   * - swing peak factor, 2.236 ns and 4.392 ns
     - ``model_gap.py``
     - 0.496, as in the study
   * - power arithmetic at tt
     - hand
     - 657.8 uA times 3.3 V is 2.171 mW


4 Not checked
=============

The items below were not run or not read.

* The project's csa and amp cells and the chain runs themselves, which this review was not to read. The network of ``chain_model.py`` uses ideal elements with a one-pole A2.
* The crossings, the 3.0 V and 3.6 V supplies at tt, and mismatch.
* Supply rejection and the aggressor.
* Start-up. The load (420 uA) exceeds the offset current (163.5 uA) by 2.6 times at tt, which should let the CSA leave the state where the sink holds its input low, but no ramp was run.
* The corner spread of A2's gate capacitance, 1/f noise and the band edge of the ENC integration.
* The study's loop-gain measurement and the trimmed-bias hand figures (1.046 and 0.952).
