=====================================
Channel design review, rebuilt cells
=====================================

1 Design under review
=====================

The cells were rebuilt for the chosen shaper. The CSA's Rf Cf (4487 Ohm,
1 pF) is the real pole. A baseline holder of about 1 nA drives the gate of
the CSA's offset sink and holds the output at a 1.4 V reference. A2 has an
input pair of L = 0.5 um and is the follower of a unity-gain Sallen-Key
(R1 = R2 = 60 kOhm, C1 = 283 fF, C2 = 210 fF). Full scale is 107.3 mV at tt,
so the threshold is 5.4 mV. This review read only the locked limits, the
plan, the pecshaper cells document and the chain study, and ran the
committed netlists of the cells at commit e7bfcee (the cells before the
changes of section 3).

Its decks and scripts are kept in ``doc/review_shaper`` with the index of
the review (``index.md``). They were written for the review's own run
folder, and their include paths were made relative to that folder when they
were copied. They expect a link ``models`` to the kit's combined model
folder. They were not run again from ``doc/review_shaper``. The trim is
emulated by resistor lengths that set R to its nominal value divided by the
MIM factor, either the area-only factor (1.115 and 0.89) or the Sallen-Key
plates' own factor (1.1313 and 0.8775).

2 Findings
==========

The findings are listed below with their failing cases. Each figure names
the case that prints it.

.. list-table::
   :header-rows: 1
   :widths: 4 46 8 42

   * - No.
     - failing case
     - severity
     - fix proposed by the review
   * - 33
     - A2 fails the supply rejection and aggressor rows. ``psrr_matrix.sh
       psrr.sp`` gives 34.0 dB (ss, 3.6 V, 85 C) to 40.6 dB (ff, 3.0 V,
       -40 C) against 40 dB, with 24 of 27 points failing and 36.9 dB at tt.
       ``run.sh aggr.sp`` gives 81.6 mV at tt (76 % of full scale), 91 % at
       ss and 63 % at ff against 5 %. By supply pin at tt, A2 gives 36.9 dB
       and 81.6 mV, the CSA 66.2 dB and 0.33 mV, the holder 65.0 dB and
       0.47 mV. The PMOS common-source output lags each supply edge, and Ccb
       makes it worse (41.4 dB and 49.5 mV without it).
     - high
     - An A2 whose output is not a VDD-referenced PMOS with a lagging gate,
       such as a folded-cascode OTA compensated by its load with PMOS gates
       decoupled to VDD, or a filtered or regulated A2 supply.
   * - 34
     - The ToT error over the corners exceeds the budget. With the
       area-only trim, ``run2.sh tot.sp`` and ``calc/tot_read.py`` give
       -0.66 / +2.17 / -1.42 ns at tt / ss / ff (the row allows 2.0 ns). With
       the plates' own trim, +1.22 ns at ss and -0.90 ns at ff. The input
       device runs at 195 uA at ss and 413 uA at ff (``op.sp``), because the
       offset current that the holder sets ((vref - Vgs) / Rf, 148 uA hot
       with the trimmed Rf) is taken from a load that falls to 343 uA.
     - high
     - Keep the input device's current fixed: supply the offset current from
       its own branch into the CSA output, with the load cut to hold the
       power, and refit.
   * - 35
     - The Sallen-Key feed-through lobe sits on the threshold at ss. At
       1 pC the early lobe reaches 4.95 to 4.99 % of full scale at 8.95 ns
       (``calc/lobe.py``). At 1.02 pC the pulse crosses the threshold four
       times and its ToT jumps by 2.8 ns (``run2.sh totover.sp ssp``,
       ``calc/tot_over.py``).
     - high
     - Take the CSA's fast edge off before the Sallen-Key, for example with
       a shunt capacitor at a joint of R1, counted in the fit, and hold the
       lobe below about 3 % at ss.
   * - 36
     - The holder's random offset is larger than the threshold.
       ``mc_offset.sh tt`` with seeds 1 to 10 gives out - vref of +6.0,
       -15.8, +9.8, -2.3, -1.9, +0.8, +4.0, -1.7, -1.4 and -16.5 mV (sigma
       8.5 mV, 7.9 % of full scale; 7.3 mV by hand in ``calc/hand.py``). Its
       drift is -12.7 uV per C.
     - high where the threshold is referenced to vref
     - Trim the threshold of each channel against its held baseline at
       calibration, or reference the discriminator to the channel's own
       baseline.
   * - 37
     - The baseline moves with the rate. A 1 pC train at 20 kHz moves it by
       127 uV (0.12 % of full scale) and shortens the ToT of a 0.1 pC test
       charge by 0.66 ns; at 100 kHz by 632 uV and 3.25 ns
       (``ratetot.sh``). A 1 pC train gives 1.41 times the linear r Q Rf,
       because the holder's tail node injects charge at each edge.
     - medium
     - State a rate limit, or make the holder blind to pulses.
   * - 38
     - The peaking time at ss has almost no margin: 27.55 to 27.85 ns on the
       schematic and 27.92 ns with the 44 fF beside Cf and 0.2 pF on the CSA
       output (``tot_ssp_x``), against 28 ns.
     - medium
     - As finding 34.
   * - 39
     - The three pole capacitors are different plates, so no replica fits
       all of them. The kit's factors are 1.1245 / 0.8825 for Cf, 1.1329 /
       0.8758 for C1 and 1.1358 / 0.8736 for C2 (``calc/hand.py``). A replica
       that follows Cf leaves the pair 0.6 % off at ss, 0.31 ns at amplitude
       1 (``calc/pole_split.py``).
     - medium
     - Build C1, C2 and the replica from one unit plate, with the replica
       following the pair.
   * - 40
     - At ss and -40 C the operating point with the generic nodeset (hold
       1.09 V) fails source stepping, and the transient operating point then
       lands on hold = 1.8 mV with the output 396 mV below vref (``op.sp`` at
       ``sc``). The true equilibrium (hold 1.139 V) exists.
     - medium
     - A nodeset of hold and in for each corner in every bench, and a check
       of the output's rest against vref before a bench measures.
   * - 41
     - A2's loop gain at f0 is 9.50 / 6.20 / 16.0 at tt / ss / ff in the
       chain model, below 10 at tt and ss.
     - medium
     - As finding 33.
   * - 42
     - A trim step of 0.6 % of Rf moves the baseline by -3.28 mV (3.1 % of
       full scale), which settles within 0.1 % of full scale only after
       0.59 ms (``run.sh trimstep.sp tt``).
     - low
     - A fast-settling mode of the holder, or a code change in dead time,
       stated in the datasheet.
   * - 43
     - Start-up takes milliseconds: 5.1 ms (ff) to 12.2 ms (ss) to settle
       within 0.1 % of full scale after a 1 us ramp, and 19.2 ms after a
       10 ms ramp at ss (``startup.sh``, ``calc/settle.py``). It always
       reaches the right state.
     - low
     - The power bench runs at least 25 ms.
   * - 44
     - The undershoot at ff is 79 to 95 uV (0.06 to 0.08 % of full scale),
       three times the figure that the cells document gives for tt
       (``single.sp ff``).
     - low
     - none
   * - 45
     - The chain model used Rf = 4693 Ohm where 4486.7 Ohm is drawn, because
       it left out the 44 fF beside Cf, and it leaves out the 0.2 pF on the
       CSA output that the sizing's time constant assumes.
     - low
     - none

The review found these parts sound: the holder's loop (crossing at 449 Hz
at ss to 2.18 kHz at ff with about 90 degrees of margin, ``hloop.sp``, and
one equilibrium at every corner, ``hsweep.sp``), the leakage on hold at 85 C
(1.1 to 2.6 pA, ``leak.sp``), the supply path through the holder (59 to
70 dB), the holder's effect on a single pulse's ToT (at most 0.02 ns,
``tot.sp`` against ``totf.sp``), A2's gate on C2 (8.77 to 9.03 fF,
``ampcin.sp``), the CSA swing at 1.12 times full scale (0.84 V at the
slowest and coldest point) and the power (2.84 mW at ff and 3.6 V). It did
not check the noise, mismatch other than the holder's offset, the extracted
netlists, a real bias cell, the trim and its replica, or the hot power
point with the kit's resistor coefficient.
