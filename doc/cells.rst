=====================================
pecshaper cells: csa, amp and shaper
=====================================

1 Signal chain
==============

The channel is the chain that the chain study chose (Chain model and shaper
topology study, section 4), with the changes that its review asked for
(Channel design review, section 9). The CSA's own Rf Cf is the real pole of
the shaper. The shaper cell follows it with a unity-gain Sallen-Key low-pass
whose follower is A2, and a baseline holder holds the output at a filtered
reference by moving the CSA's offset current. The output pulse falls from
the rest for positive charge.

The values in this document are those that ``./pecshaper size -peaking 25n
-charge 1p`` writes into ``sizing/default.params`` for the default design.
The shaper's real pole, f0 and Q are the ideal third-order poles times the
factors 3.0983, 0.8421 and 0.8971, which the chain model fitted with the
CSA on the trimmed Vgs over R law, A2 on the constant-gm core, the
small-signal peak at tt held at or below 25.8 ns and the largest full scale
taken within 0.1 ns of the least ToT error (run 3el of the study,
``./pecshaper chain -candidate 3 -peak 25.8n -corners tt,ss,ff,sc,fh -count
120 -bias trimmed_vgs,constant_gm -margin 0.1n``). They give a real pole of
37.37 MHz, f0 of 11.19 MHz and Q of 0.544. Cf is 0.545 pF and the CSA rests
at 1.95 V, so the full scale is about twice that of the first shaper cell
with Cf = 1 pF. A2 is still the PMOS common-source amplifier of section 3.

2 Charge-sensitive amplifier (csa)
==================================

The CSA integrates the detector charge on Cf. One NMOS input device (Min)
drives an NMOS cascode (Mcn) into a cascoded PMOS load (Mcp over Mld1 and
Mld2). Positive charge lifts the gate of Min, which then sinks several times
its bias current, so the falling output edge is set by the loop and not by a
bias current. Rf in parallel with Cf sets the real pole of the shaper.

The input sits at one Vgs of Min. The offset sink Mos draws a current from
the input to VSS that flows from the output through Rf, so the output rests
at Vgs + Ioff Rf. The gate of Mos is the port hold, which the baseline holder
of the shaper drives, so the rest of the CSA follows the shaper's reference
and not the Vgs of Min. A replica of the sink on the same gate (Mor) feeds a
PMOS mirror (Mpr, Mps) that returns the offset current into the load's node,
so Min carries the load's current whatever the holder sets. With the offset
current taken from the load instead, Min ran at 195 uA at ss and 413 uA at
ff, and the ToT error reached +2.17 ns at ss (Channel design review,
finding 34).

The ports are listed below with the values of the default design, which the
benches apply until the bias cell exists.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - default
     - function
   * - in
     - input
     - 10 pF detector
     - charge input, rests near 0.85 V
   * - out
     - output
     - the shaper's input and 0.2 pF of wiring
     - rests at the shaper's reference (1.95 V), falls by up to 0.6 Q / Cf
   * - ibias
     - current, out of the cell
     - 10.4 uA (csa.ibias)
     - diode of the 30:1 load mirror
   * - hold
     - voltage
     - about 1.16 V
     - gate of the offset sink, driven by the baseline holder
   * - vcasn
     - voltage
     - 1.43 V (csa.vcasn)
     - gate of the NMOS cascode
   * - vcasp
     - voltage
     - VDD - 1.67 V (csa.vcasp_drop)
     - gate of the PMOS cascode
   * - vdd, vss
     - supply
     - 3.3 V, 0 V
     -

The sizing rules are listed below.

* Cf is chosen from the CSA's large-signal excursion at 1.12 times the
  charge, which must leave the output 50 mV above the 0.6 V cascode floor
  from its 1.95 V rest. The excursion is the small-signal peak of a step
  decaying with Rf Cf behind the CSA's own pole, times 1.57, the ratio that
  the chain model gave at ff and 3.0 V, the worst of ff, 3.0 V and ss,
  3.0 V, -40 C (the excursion probe of the chain study). The CSA pole grows
  as Cf falls, so Cf and the input device are solved together, and Cf is
  rounded up to the 10 nm grid of a square MIM. A charge whose Cf leaves
  0.1 to 2 pF is refused, and so is a rest that leaves the PMOS cascode
  out of saturation at 3.0 V (above 2.25 V).
* Rf = 1 / (2 pi f Cf), with f the fitted real pole, drawn as four equal
  xhigh_po segments in parallel, which is the shape that the trim array of
  parallel branches will take.
* Min and the load carry 300 uA. The load runs at a gm/Id of 7 with
  L = 2 um, mirrored 30:1 from the diode Mmr, which carries 10.4 uA. It is
  drawn as two equal instances, each below the kit's widest model bin of
  1.01 mm, with its finger count rounded up to whole mirror units.
* The width of Min is the narrowest one whose time constant lies within 2 %
  of the least over 4 to 60 fingers of 20 um at L = 0.5 um.
* Ioff = (1.95 V - Vgs) / Rf, about 144 uA. Mos runs at a gm/Id of 6 with
  L = 1 um, because a low gm/Id lowers the noise current that it puts on
  the input, and Mps at a gm/Id of 6 with L = 1 um, each in ten fingers. The
  replica Mor and the diode Mpr are one finger of each, so the return branch
  costs a tenth of Ioff. Rf sets Ioff, so the chain fit holds the real pole
  where Ioff stays within half the CSA current.
* The cascodes run at a gm/Id of 10. The diode current on ibias is raised by
  the ratio of the load's and the diode's output conductance terms, because
  the load sits at 0.5 V and its diode near 1.1 V.
* The cascode gate voltages hold Min at 0.4 V and the load at 0.5 V, with
  0.07 V for the body effect that the tables (Vsb = 0) leave out.

The closed-loop time constant is (Ct CL + Ct Cf + CL Cf) / (gm Cf). Ct holds
the detector, the gate of Min and the drain of Mos, CL the external load and
both cascode drains with their junctions. gm is that of Min, reduced by the share of its current lost in its own gds against the
cascode's source.

3 Shaper amplifier A2 (amp)
===========================

A2 is a two-stage Miller amplifier with a class-AB output. An NMOS pair
(Mip, Mim) drives a PMOS mirror (Mlp, Mlm), and a PMOS common-source device
(Mout) with an NMOS sink (Msink) forms the output, so the strong device pulls
the output up. The gate of Msink is coupled to the first-stage output
through Ccb and biased through Rb from the mirror diode, so the sink pulls
harder while the output falls. The three NMOS current sources share one
finger width and length and are mirrored from the diode Mbias on port ibias.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - default
     - function
   * - inp
     - input
     - 1.4 V
     - non-inverting input, the C2 node (ap) of the Sallen-Key
   * - inn
     - input
     -
     - inverting input, tied to out as a follower
   * - out
     - output
     - 1.28 pF (amp.cload)
     - C1 of the Sallen-Key and the 1 pF channel load
   * - ibias
     - current, into the cell
     - 5 uA (amp.ibias)
     - diode of the tail and sink mirrors
   * - vdd, vss
     - supply
     - 3.3 V, 0 V
     -

Of its 170 uA, 5 uA run in the bias diode, 50 uA in the pair and 115 uA in
the output. The pair has L = 0.5 um. With the pair at L = 1 um, as in the
chain study, A2's gate on C2 was 44 fF, a quarter of C2, and it does not
follow the MIM corner that the calibration tracks (Channel design review,
finding 28). At L = 0.5 um it is 11 fF (check-amp, bench/amp_input.sp at tt),
and the sizing takes it off the drawn C2 plate. The mirror load and Mout
share one finger and length, with twice the finger ratio of the output to
the tail current, so the output carries its current with no systematic
offset. The Miller capacitor Cc sets gm(pair) / 2 pi Cc at the output pole
gm(Mout) / 2 pi (CL + Cwire + Cdd), with 60 fF of output wiring, and the
nulling resistor Rz = (Cc + CL) / (gm(Mout) Cc) puts the zero on that pole.
Rz and the first-stage node then make the next pole. That node holds the
gate of Mout, Ccb in series with the gate of Msink, both drains and 63 fF of
wiring, about 0.5 pF in all, so the next pole (95 MHz) lies below
gm(pair) / 2 pi Cc (180 MHz). The tool's unity-gain frequency is the
crossing of these two terms, 115 MHz. Ccb is 2.5 times the gate capacitance
of Msink, and Rb sets a time constant of four peaking times with Ccb and
that gate, so the sink's bias does not move within a pulse.

4 Shaper (shaper)
=================

The shaper holds A2 (instance xa2), the passives of the Sallen-Key and the
baseline holder. R1 runs from in to node m and R2 from m to ap, each as four
equal xhigh_po segments in series. C1 runs from m to the output and C2 from
ap to VSS. With a unity-gain follower, C2 = 1 / (Q w0 (R1 + R2)) and
C1 = Q (R1 + R2) / (w0 R1 R2), of which A2's gate (11 fF) takes its share, and so does the wiring that the
extracted cell puts beside each plate (13.4 fF from m to the output and
15 fF from ap to VSS). R1 is 84 kOhm and R2 36 kOhm (0.7 and 0.3 of
120 kOhm). The CSA's fast edge reaches the output through R1 and C1 ahead of
the pulse, where A2's output impedance rises, and with R1 = R2 = 60 kOhm it
made a lobe of 4.95 % of full scale at ss, on the threshold, so that a pulse
just above 1 pC crossed it four times (Channel design review, finding 35).
The lobe falls as R1 grows. At 0.7 of the sum no 1 pC pulse of the chain
model shows a maximum before its peak at tt, ss or ff (run 3b of the chain
study). A shunt capacitor at the middle of R1 removed the lobe as well, but
its pole left a larger ToT error after the fit (Chain model and shaper
topology study, section 10). The unequal split lowers
A2's loop gain at f0, because C1 carries more of the feedback. The segments
are placed as two straight chains with their joints reachable, so that the
trim array can take their place.

The baseline holder is a transconductor of about 1 nA (Mbp1, Mbp2 over the
mirror Mbl1, Mbl2, with the tail Mbt mirrored 10:1 from Mbd on port iblh).
It compares the output with vref and integrates the difference on four
30 um MIM plates (Ch1 to Ch4, 7.3 pF in all) at hold, the gate of the CSA's
offset sink. A low output raises hold, which raises the offset current and
so the CSA level. The loop holds the output at vref within the
transconductor's offset, whatever the temperature and the trim of Rf do to
Vgs + Ioff Rf. Its gain crosses unity near 1 kHz: gm of 13 nS, times gm of
Mos and Rf (about 3.5), over 7.3 pF. The plates also filter the offset
sink's gate, which in the chain study carried 26 ke- of the ENC through the
diode of the old offset mirror.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - default
     - function
   * - in
     - input
     - the CSA output
     - input of the Sallen-Key
   * - out
     - output
     - 1 pF channel load
     - channel output, rests at vref, falls by full scale
   * - vref
     - voltage
     - 1.95 V (shaper.vref)
     - filtered, ground-referenced rest of the output
   * - iamp
     - current, into the cell
     - 5 uA (amp.ibias)
     - bias of A2
   * - iblh
     - current, out of the cell
     - 10 nA (shaper.iblh)
     - diode of the baseline holder's 10:1 tail mirror
   * - hold
     - output
     - about 1.16 V
     - to the CSA's hold port
   * - vdd, vss
     - supply
     - 3.3 V, 0 V
     -

The holder acts as a high-pass at its crossing. A pulse of charge Q leaves an
undershoot of about w Q Rf, where w is the crossing in rad/s, and at a mean
rate r of charges Q the baseline moves by about r Q Rf. In the default
design Rf is 7.82 kOhm and the full scale 0.190 V at tt (section 5.2). Its
output starts from a discharged plate at about 1 nA into 7.3 pF, so the CSA
settles some milliseconds after power-up.

5 Measured figures
==================

5.1 Cell checks
---------------

The figures of this section, the table and the holder run after it, belong
to the first shaper cell (Cf 1 pF, a 1.4 V rest and the PMOS-input holder).
They were made at tt, 27 C and 3.3 V by ``./pecshaper
check-csa`` and ``./pecshaper check-amp`` on the schematic netlists and on
the netlists that ``signoff extract signoff/channel.toml csa amp shaper``
writes from the layouts (``-netlist build/extracted/CELL.spice``), against
the values that the tool computed. The CSA runs use the 10 pF detector and a
0.2 pF load, with the offset sink's gate set by a bench diode, and the A2 run
holds a 1.32 pF load at unity feedback and, for the loop gain, the drawn
Sallen-Key.

.. list-table::
   :header-rows: 1

   * - figure
     - tool
     - schematic
     - extracted
     - limit of the check
   * - CSA time constant, 5 fC
     - 2.98 ns
     - 3.18 ns
     - 3.05 ns
     - within 10 %
   * - CSA 1 pC leading edge against the 5 fC edge
     -
     - -24.7 %
     - -23.5 %
     - within 15 % (missed, csacheck-25 and -26)
   * - CSA input device current
     - 300 uA
     - 283 uA
     - 304 uA
     -
   * - CSA output rest
     - 1.4 V
     - 1.41 V
     - 1.36 V
     -
   * - A2 unity-gain frequency
     - 113 MHz
     - 127 MHz
     - 115 MHz
     - within 15 %
   * - A2 phase margin
     -
     - 50.3 degrees
     - 44.2 degrees
     - at least 45 degrees (missed on the extracted amp, ampcheck-21)
   * - A2 gain at 1 kHz
     -
     - 59.0 dB
     - 58.7 dB
     - at least 60 dB (missed, ampcheck-20 and -21)
   * - A2 loop gain at f0 in the Sallen-Key
     -
     - 5.96
     - 5.76
     - at least 10 (missed, ampcheck-24 and -25)
   * - A2 input capacitance as a follower
     - 11 fF
     - 11.0 fF
     - 14.7 fF
     -

The holder was run on the schematic netlists at tt by bench/holder.sp
through a plain wrapper (the tt models, 3.3 V). Its output rests 2.36 mV
below vref, its crossing is 926 Hz (about 1 kHz by hand from 13 nS, 3.5 and
7.3 pF), and the undershoot after 1 pC is 29 uV, 0.029 % of full scale
(23 uV by hand from w Q Rf at the measured crossing).

5.2 Chain bench
---------------

The rebuilt default design (Cf 0.545 pF, CSA rest 1.95 V, the NMOS-input
holder, today's A2 and the bias sources on the chosen laws) gave the
figures below on the extracted netlists, made by ``./pecshaper chain-bench
-corner tt|ss|ff -netlist build/extracted`` on the deck of commit 17efc7f. The crossings
were not run on them. The tables after this one are those of the first
shaper cell, with Cf = 1 pF and a 1.4 V rest.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - full scale
     - 0.190 V
     - 0.166 V
     - 0.218 V
   * - 1 pC peak
     - 25.12 ns
     - 25.55 ns
     - 24.69 ns
   * - largest ToT error, at amplitude 1.0
     - +0.97 ns
     - +0.64 ns
     - +1.65 ns
   * - amplitude term
     - -0.32 ns
     - -0.35 ns
     - -0.27 ns
   * - output rest against vref
     - -0.58 mV
     - -0.72 mV
     - -0.41 mV

Full scale meets 0.18 V at tt and 0.15 V at these corners, and the peak
lies within 23 to 27.5 ns. The ToT error misses 0.7 ns at tt and ff
(``pecshaper:model:chain_corners``).

The chain bench holds no wiring on the CSA output. With the 0.2 pF of
section 2 the ToT error at tt is negative and largest at 0.1 of full scale,
close to the 2 ns of the tot_error row; ss and ff were not run with it.

The chain bench (bench/chain.sp) holds the csa and the shaper with the 10 pF
detector, the 1 pF load and bench bias sources that follow a Vgs over R
reference in the bench. Until the calibration exists, it sets each pole
resistor to the value that the trim would reach: a bench resistor beside Rf,
beside R1 and beside R2 brings R C of a test pair (a segment and an
11.45 um plate) back to its tt value. The bench prints the scale as
trim_scale, and as trim_rc the R C of the test segment with its own bench
resistor after the change, which must come back to 1. A2's Rz and Rb keep
the corner's values, as under the trim. The resistors sit across the whole
chains, because the extracted shaper names m and ap but not the chains'
joints. The
figures below were made by ``./pecshaper chain-bench`` at each corner, on the
schematic netlists and on the extracted netlists (``-netlist
build/extracted``), against the chain model at the same factors (run 3b of
the chain study).

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - chain model
     - schematic
     - extracted
   * - 1 pC peak
     - tt / ss / ff
     - 25.09 / 27.69 / 23.13 ns
     - 24.00 / 26.45 / 22.11 ns
     - 25.31 / 27.77 / 23.49 ns
   * - largest ToT error, at amplitude
     - tt
     - -0.63 ns at 0.1
     - -5.16 ns at 1.0
     - +0.95 ns at 0.7
   * - largest ToT error, at amplitude
     - ss
     - +1.45 ns at 0.3
     - -3.97 ns at 1.0
     - +1.58 ns at 0.3
   * - largest ToT error, at amplitude
     - ff
     - -1.32 ns at 0.1
     - -5.37 ns at 1.0
     - +1.86 ns at 1.0
   * - full scale
     - tt / ss / ff
     - 0.093 / 0.079 / 0.108 V
     - 0.098 / 0.082 / 0.116 V
     - 0.092 / 0.077 / 0.107 V
   * - amplitude term
     - tt / ss / ff
     - -0.34 / -0.52 / -0.17 ns
     - -0.39 / -0.44 / -0.19 ns
     - -0.42 / -0.36 / -0.23 ns
   * - output rest against vref
     - tt / ss / ff
     - 0 (ideal holder)
     - -2.46 / -3.61 / -1.56 mV
     - -2.46 / -3.62 / -1.54 mV
   * - pulses crossing the threshold more than twice
     - every corner
     - none
     - none
     - none

``signoff sim signoff/channel.toml chain`` ran the same deck on the
extracted netlists and on the schematic at tt, ss and ff, and printed
the same figures to its five digits, with trim_rc at 1 at every corner.

The differences over 0.3 ns and their causes are listed below.

* Schematic against the model, every figure. The sizing draws Cf, C1 and C2
  smaller by the wiring that the extracted cells put beside them (44, 13.4
  and 15 fF), and the model holds that wiring. The schematic has none of
  it, so its poles are faster: its peaks are 1.0 to 1.2 ns earlier and its
  ToT 4 to 5.4 ns shorter. The schematic alone is not the design.
* Extracted against the model, the largest ToT error at tt (+1.58 ns) and
  at ff (+3.18 ns), and the peak at ff (+0.36 ns). The extraction puts more
  on the nodes than the sizing counts, such as 95 fF on the CSA output, of
  which 42 fF lie beside Cf and the rest is not in the model, and 14.7 fF
  at A2's input against 11 fF. The wiring beside the plates does not follow
  the MIM corner, which the model scales with the plates, and the bench
  trims by the test plate's own corner factor (1.1333 at ss and 0.8755 at
  ff, with the perimeter term) where the model scales by the area factor
  (1.115 and 0.89). At ff both raise R C above nominal, which lengthens the
  pulse. The share of each cause was not separated.

The bench was also run at the crossings on the same netlists. Its figures
are listed below.

.. list-table::
   :header-rows: 1

   * - crossing
     - netlist
     - 1 pC peak
     - largest ToT error
     - full scale
   * - ss, 3.0 V, -40 C
     - schematic
     - 23.32 ns
     - -5.38 ns at 1.0
     - 0.088 V
   * - ss, 3.0 V, -40 C
     - extracted
     - 24.48 ns
     - -0.68 ns at 0.1
     - 0.082 V
   * - ff, 3.0 V, 85 C
     - schematic
     - 24.43 ns
     - -4.80 ns at 1.0
     - 0.112 V
   * - ff, 3.0 V, 85 C
     - extracted
     - 25.92 ns
     - +2.24 ns at 1.0
     - 0.103 V

At ff, 3.0 V and 85 C the extracted chain's ToT error (+2.24 ns) is above the
2 ns of the tot_error row, before the calibration residual, mismatch and the
level terms. It is listed in ``pecshaper:crossings``. Every output rested
within 3.7 mV of vref, and no pulse crossed the threshold more than twice.

Each kind of figure that the bench prints was compared once by hand. On a
plain ngspice deck of the same circuit at tt, before the return branch and
the unequal R1 and R2, the waveforms of the 1 pC and 0.01 pC pulses were read
with the chain model's own procedures (deviation, crest, ToT width) and gave
the bench's peak (24.553152 ns), ToT at 1.0 (72.981396 ns), full scale
(0.1132022 V) and amplitude term (-0.340605 against -0.340601 ns). The
bench's bias ratios (0.8155 at ss, 1.2582 at ff, 0.967 and 1.060 at the
crossings) are those of bench/reference_corners.sp in the chain study.

The planted fault (tests/faults/c1_doubled.patch, C1 of the Sallen-Key at
twice its value) is applied by tests/fault.test to a copy of the tool, whose
sizing then writes the netlists that chain-bench runs. Its 1 pC peak must lie
above 28 ns at tt, ss and ff, and it passes in ``tclsh tests/all.tcl``.

5.3 Supply rejection and aggressor
----------------------------------

Two benches measure the csa and the shaper together on VDD:
bench/chain_psrr.sp and bench/chain_aggressor.sp. Both hold the channel as
the chain bench does, with the 10 pF detector, the 1 pF load, the bench
bias sources scaled by the Vgs over R reference, the filtered
ground-referenced vcasn and vref, vcasp referred to VDD, and the pole
resistors trimmed by bench resistors. That part is shared by the two decks
in bench/chain_supply.inc, which repeats the bias, reference and trim of the
chain bench, so a change of the sizing must be made in both. The bias
sources are ideal and the reference runs on its own supply, so the ripple
reaches the channel only through the cells' vdd pins and through vcasp,
which follows VDD as the bias cell's output must. The decks use the ports of
the cells and the nodes m and ap of the shaper, so a new A2 inside the
shaper runs in them unchanged.

The figures that the decks print are listed below. Each deck also prints
trim_scale, cap_ratio, bias_ratio, trim_rc, rest_v and rest_offset_mv as the
chain bench does.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - definition
   * - psrr_db
     - chain_psrr
     - 20 log10 of the VDD ripple over the output ripple, AC at 1 MHz
   * - psrr_10k_db, psrr_100k_db, psrr_10meg_db, psrr_40meg_db
     - chain_psrr
     - the same at 10 kHz, 100 kHz, 10 MHz and 40 MHz
   * - full_scale_v
     - chain_aggressor
     - largest deviation of the output from the quiet run, in either sense,
       within 400 ns of a 1 pC charge
   * - deviation_mv
     - chain_aggressor
     - largest deviation of the output from the quiet run, in either sense,
       within 2 us of the start of the square
   * - disturbance_pct
     - chain_aggressor
     - deviation_mv over full_scale_v, in percent
   * - quiet_drift_mv
     - chain_aggressor
     - largest departure of the quiet run from the operating point

The square is added to VDD 50 ns after the operating point. It rises first,
from VDD to VDD + 100 mV, with 0.5 ns edges and a 25 ns period, so its mean
steps by 50 mV at the start as well. The 1 pC charge starts at the same time
in a run of its own. The baseline of both is a third run with neither,
compared sample by sample on a common 20 ps grid, and not the level just
before the start. A channel that still drifts would otherwise count its own
drift as disturbance (supplybench-13). On today's cells the quiet run moves
by less than 1 uV, and the deviation from the level before the start
differs by 0.02 mV.

A deck prints a line beginning with "Error:" and no figures when the
trimmed test pair lies more than 1e-4 from its tt product, the output rests
more than 20 mV from vref, a transient stops before its end, the output
carries no ripple, or the 1 pC pulse moves the output by less than 1 mV.
signoff voids a run on such a line (``signoff sim signoff/channel.toml
chain_psrr --corner tt --at rest_limit_mv=1`` reported the error and no
figure). ``tests/supplybench.test`` runs each deck on stand-in cells of
known answer: a divider of 1/1001 from VDD to the output must give 60.009 dB
at 1 MHz and 60.274 dB at 40 MHz, where its 1 pF pole adds 0.265 dB, a
coupling of 0.1 must give 10 mV and 10 % of a 0.1 V full scale, the larger
deviation must be taken whether it comes first or last and in either sense,
a common drift must not count, and rests of 20.1 mV, a missing ripple, a
pulse of 0.99 mV, an open output, a missing shaper and a transient that
stops short must fail.

The supply rejection at 1 MHz is listed below at 3.3 V, on the extracted
netlists and on the schematic. Between 3.0 and 3.6 V it moves by at most
0.35 dB. It was made by ``signoff sim signoff/channel.toml chain_psrr`` and
the same with ``--schematic``, which run the 27 points of the row
chain_supply_rejection.

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C
     - 27 C
     - 85 C
   * - tt, extracted / schematic
     - 38.8 / 41.0 dB
     - 36.2 / 37.8 dB
     - 34.3 / 35.6 dB
   * - ss, extracted / schematic
     - 38.5 / 40.5 dB
     - 35.8 / 37.2 dB
     - 33.7 / 35.0 dB
   * - ff, extracted / schematic
     - 38.7 / 41.2 dB
     - 36.5 / 38.4 dB
     - 34.8 / 36.3 dB

Over all 27 points the extracted chain gives 33.7 dB (ss, 3.6 V, 85 C) to
38.9 dB (tt, 3.0 V, -40 C), and the schematic 34.9 to 41.3 dB. At tt, 3.3 V
and 27 C the extracted chain gives 46.6, 43.6, 36.2, 15.0 and 8.5 dB at
10 kHz, 100 kHz, 1 MHz, 10 MHz and 40 MHz. The rejection falls with
temperature, by 4.5 dB from -40 to 85 C at tt, as the bias currents fall
(bias_ratio 1.09 to 0.92).

The aggressor figures are listed below for the 12 points of the row
chain_disturbance (``signoff sim signoff/channel.toml chain_aggressor`` and
the same with ``--schematic``), and for tt at 3.3 V and 27 C.

.. list-table::
   :header-rows: 1

   * - corner, supply, temperature
     - full scale, extracted
     - deviation, extracted
     - disturbance, extracted
     - disturbance, schematic
   * - tt, 3.3 V, 27 C
     - 0.0917 V
     - 71.4 mV
     - 77.9 %
     - 73.1 %
   * - tt, 3.0 V, -40 C
     - 0.0937 V
     - 69.1 mV
     - 73.7 %
     - 68.9 %
   * - tt, 3.6 V, -40 C
     - 0.0939 V
     - 69.5 mV
     - 74.1 %
     - 69.3 %
   * - tt, 3.0 V, 85 C
     - 0.0894 V
     - 71.8 mV
     - 80.3 %
     - 75.5 %
   * - tt, 3.6 V, 85 C
     - 0.0896 V
     - 72.2 mV
     - 80.5 %
     - 75.8 %
   * - ss, 3.0 V, -40 C
     - 0.0822 V
     - 69.6 mV
     - 84.6 %
     - 80.1 %
   * - ss, 3.6 V, -40 C
     - 0.0823 V
     - 70.0 mV
     - 85.1 %
     - 80.6 %
   * - ss, 3.0 V, 85 C
     - 0.0773 V
     - 71.7 mV
     - 92.7 %
     - 88.3 %
   * - ss, 3.6 V, 85 C
     - 0.0776 V
     - 72.0 mV
     - 92.8 %
     - 88.5 %
   * - ff, 3.0 V, -40 C
     - 0.1069 V
     - 68.4 mV
     - 64.0 %
     - 59.0 %
   * - ff, 3.6 V, -40 C
     - 0.1071 V
     - 68.8 mV
     - 64.3 %
     - 59.3 %
   * - ff, 3.0 V, 85 C
     - 0.1031 V
     - 71.9 mV
     - 69.7 %
     - 64.6 %
   * - ff, 3.6 V, 85 C
     - 0.1033 V
     - 72.3 mV
     - 70.0 %
     - 64.8 %

The output follows about 70 % of the 100 mV step at every point, and the
spread of the percentage comes from the full scale. The full scale of the
1 pC pulse agrees with the chain bench's (0.091717 V at tt, 0.077349 V at
ss and 0.10705 V at ff on the extracted cells).

Today's cells fail both targets of the rebuilt chain at every point: the
supply rejection is 7.1 to 12.3 dB short of 46 dB and the disturbance is 26
to 37 times the 2.5 % allowed. They also fail the specification's own rows
(40 dB and 5 %) at every point on the extracted cells, and the rejection
fails 40 dB at 18 of the 27 points on the schematic. The cause is A2's PMOS common-source
output (Channel design review, finding 33).

Each kind of figure was compared once with a second method at tt, 3.3 V
and 27 C on the extracted cells. The decks are in doc/supply_checks and
run through ``tclsh doc/supply_checks/run.tcl DECK -corner tt``, which
wraps them as signoff does. The comparisons are listed below.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - second method
     - result
   * - psrr_db at tt / ss / ff
     - 36.235 / 33.739 / 38.595 dB
     - 50 mV ripple at 1 MHz in a 10 us transient, the 1 MHz part of the
       last four cycles by correlation (psrr_transient.sp)
     - 36.229 / 33.734 / 38.585 dB, and 36.220 / 33.728 / 38.562 dB from
       half the swing
   * - deviation_mv, disturbance_pct, full_scale_v
     - 71.416 mV, 77.866 %, 0.091716 V
     - the same deck at a 10 ps step and reltol 1e-6 (aggressor_fine.sp)
     - 71.429 mV, 77.882 %, 0.091714 V
   * - steady ripple of the aggressor, peak to peak
     - 120.87 mV over the last period of the transient
     - sum of the AC transfer at the 25 odd harmonics below 2 GHz, each
       weighted by the square's edge term (aggressor_harmonics.sp)
     - 120.49 mV, with a transfer of 0.377 at 40 MHz
   * - deviation from the level before the start
     - 71.416 mV from the quiet run
     - the same transient read against the level 1 ns before the start
       (aggressor_harmonics.sp)
     - 71.434 mV

The bench's step was also checked alone with ``signoff sim
signoff/channel.toml chain_aggressor --corner tt --at max_step=10p`` and
``--at max_step=100p``, which gave 71.430 and 71.415 mV, so the default of
50 ps is not the limit of the figure on today's cells. These runs and the
tt, 3.3 V and 27 C run on the extracted cells were made before the rows
existed, when signoff sim ran a bench without a row at each corner's own
supply and temperature.

signoff runs a bench under ``signoff run`` only for a [[spec]] row that
names one of its figures. A [[goal]] on a figure of a bench that no row
uses fails with "this run measured no figure". The two benches are therefore
held by rows of the project in signoff/channel.toml, chain_supply_rejection
(at least 46 dB, at 3.0, 3.3 and 3.6 V and at -40, 27 and 85 C at each
corner) and chain_disturbance (below 2.5 %, at 3.0 and 3.6 V and at -40 and
85 C at each corner). Both are listed in signoff/pending with the figures
above until A2 is rebuilt. The locked rows supply_rejection and aggressor
keep their benches psrr and aggressor, which need the channel cell.

6 Layout
========

Each cell is drawn whole by its Magic script (``layout/csa.tcl``,
``layout/amp.tcl``, ``layout/shaper.tcl``) from the parameter file, with the
kit's device generators and the shared procedures of ``layout/lib.tcl``. The
shaper draws A2 as a subcell from the amp's script. Every port is labelled
on metal in the top cell. The Sallen-Key's resistors are two straight
chains of four segments with their joints reachable, and Rf is four
parallel branches joined by a bar at each end, so that the trim arrays can
take their place. The baseline holder is placed in three rows beside C2, partly under Ch3
and Ch4. The PMOS mirrors (Mbu1, Mbu2, Mbw1, Mbw2) form the bottom row as
translated copies, the cascodes, the bias stack and Mbd the second row,
and every NMOS the third, with the pairs Mbi1, Mbi2 and Mbl2, Mbl1 side by
side in the same orientation. The rows are wider than the two plates, so
the cell reaches beyond Ch4. The figures of ``signoff run signoff/channel.toml --only
drc,lvs,pex`` are listed below.

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - wiring capacitance
     - drc, lvs, pex
   * - csa
     - 5473 um2
     - 762 fF
     - pass
   * - amp
     - 5773 um2
     - 511 fF
     - pass
   * - shaper
     - 15288 um2
     - 1478 fF
     - pass
