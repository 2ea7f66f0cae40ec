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
factors 2.9392, 0.8021 and 0.9376, which the chain model fitted with the
small-signal peak at tt held at or below 25.8 ns (run 3b of the study,
``./pecshaper chain -candidate 3 -count 120 -peak 25.8n``). They give a real
pole of 35.45 MHz, f0 of 10.66 MHz and Q of 0.568.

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
     - rests at the shaper's reference (1.4 V), falls by up to Q / Cf
   * - ibias
     - current, out of the cell
     - 10.4 uA (csa.ibias)
     - diode of the 30:1 load mirror
   * - hold
     - voltage
     - about 1.09 V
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

* Cf = Q / 1.0 V, rounded up to the 10 nm grid of a square MIM, so the full
  scale step never exceeds 1.0 V. Rf = 1 / (2 pi f Cf), with f the fitted
  real pole, drawn as four equal xhigh_po segments in parallel, which is the
  shape that the trim array of parallel branches will take.
* Min and the load carry 300 uA. The load runs at a gm/Id of 7 with
  L = 2 um, mirrored 30:1 from the diode Mmr, which carries 10.4 uA. It is
  drawn as two equal instances, each below the kit's widest model bin of
  1.01 mm, with its finger count rounded up to whole mirror units.
* The width of Min is the narrowest one whose time constant lies within 2 %
  of the least over 4 to 60 fingers of 20 um at L = 0.5 um.
* Ioff = (1.4 V - Vgs) / Rf, about 143 uA. Mos runs at a gm/Id of 6 with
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
     - 1.4 V (shaper.vref)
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
     - about 1.09 V
     - to the CSA's hold port
   * - vdd, vss
     - supply
     - 3.3 V, 0 V
     -

The holder acts as a high-pass at its crossing. A pulse of charge Q leaves an
undershoot of about w Q Rf, where w is the crossing in rad/s: 28 uV for 1 pC
at tt against a full scale near 0.11 V, or 0.03 % of it. The review measured
79 to 95 uV at ff (Channel design review, finding 44). At a mean rate r of
charges Q the baseline moves by about r Q Rf, 45 uV at 10 kHz of 1 pC. Its
output starts from a discharged plate at about 1 nA into 7.3 pF, so the CSA
settles some milliseconds after power-up.
