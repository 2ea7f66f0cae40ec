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
factors 3.3795, 0.8239 and 0.9174, which the chain model fitted with the
small-signal peak at tt held at or below 25.8 ns (run 3b of the study,
``./pecshaper chain -candidate 3 -count 120 -peak 25.8n``). They give a real
pole of 40.76 MHz, f0 of 10.95 MHz and Q of 0.556.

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
* Ioff = (1.4 V - Vgs) / Rf, about 148 uA. Mos runs at a gm/Id of 6 with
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

A2 is a current-mirror OTA into an NMOS common-source output. The NMOS pair
(Mip, Mim) on the tail Mtail works into two PMOS diodes (Mpa, Mpb). Mpc
copies the current of the inverting half straight into the first-stage
output o1, and Mpd copies the other half into the NMOS diode Mna, whose
mirror Mnb sinks it from o1. o1 drives the gate of the output device Mout.
Its current source Mld is a PMOS whose gate (pg) is held to VDD by the MIM
plate Ccb and fed through the xhigh_po Rb from the PMOS diode Mbp, which
Mbn, a copy of the bias diode Mbias, biases. Rz and Ccc from o1 to the
output are the Miller compensation. The output therefore does not follow
VDD: Mout's source is VSS, and Mld holds its current while VDD moves. The
PMOS diodes of the first stage follow VDD by themselves, and whatever
current VDD puts into Mpc and Mpd reaches o1 once directly and once
through the NMOS mirror with the opposite sign, so it cancels.

The previous A2, a two-stage Miller amplifier with a PMOS common-source
output, passed 34.0 to 40.6 dB of supply rejection at 1 MHz and an
aggressor disturbance of 63 to 91 % of full scale, because the gate of its
output device lagged VDD (the architecture, section 4.6).

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - default
     - function
   * - inp
     - input
     - 1.4 V (shaper.vref), 1.4 to 2.1 V
     - non-inverting input, the C2 node (ap) of the Sallen-Key
   * - inn
     - input
     -
     - inverting input, tied to out as a follower
   * - out
     - output
     - 1.32 pF (amp.cload)
     - C1 of the Sallen-Key and the 1 pF channel load
   * - ibias
     - current, into the cell
     - 5 uA (amp.ibias)
     - bias diode Mbias of the tail and of Mbn
   * - vdd, vss
     - supply
     - 3.3 V, 0 V
     -

3.1 Choice of the first stage
-----------------------------

The input rests at the CSA's rest, which will rise to about 1.95 V and may
lie anywhere from 1.4 to 2.1 V. At 3.0 V, ss and -40 C a PMOS pair does not
fit above 1.95 V, so the pair is NMOS, and its output must be moved down to
drive the gate of an NMOS output device near one Vgs. Two first stages do
that. They are compared below for the same tail current I and a folded
branch of I / 2 a side.

.. list-table::
   :header-rows: 1

   * - figure
     - current-mirror OTA (chosen)
     - folded cascode
   * - current
     - 2 I, and no bias branch of its own
     - 2 I, plus the gate bias of the PMOS sources and both cascodes
   * - poles besides the Miller pair
     - PMOS diode node (both halves), NMOS mirror node (one half, a doublet)
     - folding node (both halves), NMOS mirror node (one half)
   * - systematic offset
     - set by the Vds of Mpc against Mpd (o1 against nd), 4 mV
     - set by the cascoded mirror, smaller
   * - swing at o1
     - from about 0.2 V to VDD - 0.3 V, so o1 can sit at Mout's Vgs
     - a cascoded NMOS mirror needs Vgs + Vdsat, about 1.1 V, above Mout's Vgs, or a wide-swing bias
   * - supply rejection
     - diodes follow VDD by themselves, and the share of VDD that Mpc and Mpd pass cancels through the NMOS mirror
     - the PMOS sources and the PMOS cascode need gate biases that follow VDD

The current-mirror OTA was chosen, because o1 must sit at Mout's Vgs and
the folded cascode needs three more bias voltages within the same 170 uA.
Its NMOS mirror has L = 1 um, where the tables give an nfet a seventh of
the output conductance that it has at L = 0.5 um (0.05 against 0.34 per
volt at a gm/Id of 10), so that the gain stays above 60 dB.

3.2 Sizing rules
----------------

The rules of ``lib/sizing.tcl`` (proc ``amp``) are listed below. The model
numbers are those of the tables (W = 10 um, one finger, Vds = 1 V).

* Mbias runs 5 uA at a gm/Id of 8 with L = 2 um (one finger of 3.5 um).
  Mtail and Mbn repeat its finger: the tail takes 0.25 of the 160 uA left
  beside Mbias and Mbn, eight fingers (40 uA), and Mbn one.
* The pair runs at a gm/Id of 13.5 with L = 0.5 um, and the PMOS diodes and
  mirrors at a gm/Id of 8 with L = 0.5 um, all four alike. Mpc and Mpd sit
  at VDD - Vgs(Mout) against the diodes' own Vgs, and the tables' output
  conductance gives them 26.8 uA for the pair's 20 uA. The NMOS mirror
  (Mna, Mnb) carries that current at a gm/Id of 6 with L = 1 um.
* Mbp and the fingers of Mld are equal, at least 7 um wide at L = 2 um,
  where the kit gives a one-finger and a many-finger pfet the same current
  per finger. At L = 1 um a 2.5 um finger carries 14 % less in a
  sixteen-finger device than alone (``doc/amp_study/bins.sh``). Mld takes
  as many whole fingers as the budget leaves, each at the current of Mbp
  at its own Vds (12 at 5.22 uA), and Mout runs their current at a
  gm/Id of 12.5 with L = 0.5 um.
* The Miller frequency gm / 2 pi Cc is 1.9 times the output pole
  gm(Mout) / 2 pi Cout, where gm is the pair's times the mirror's current
  ratio and its share of the diode node, and Cout holds the load, 60 fF of
  wiring and both drains. Rz = 1 / gm(Mout) + 1 / (2 pi 1.2 fp Cc), with fp
  that pole, puts the zero at 1.2 fp, a little above it, because at -40 C the
  pair's gm and so the crossing rise by half while Rz, and the pole that
  it makes with o1, do not move.
* Ccb is 2.5 times the gate of Mld, and Rb with Ccb and that gate holds
  four peaking times, so that the noise of Mbp and Mbn stays out of the
  pulse.

The unity-gain frequency and the phase margin of the sizing come from the
nodal equations of o1, z and the output, with the first stage as gm times
the mirror (the diode pole on both halves, the NMOS mirror's pole on one).
The model counts the wiring that the sizing allows until the new layout is
extracted: 30 fF on o1, 15 fF on z, 60 fF on the output and 10 fF on each
mirror node (da, db, nd). The phase margin is most sensitive to o1 and z.
A2's gate on C2 is 5.5 fF (check-amp, bench/amp_input.sp at tt), and the
sizing takes it off the drawn C2 plate.

The currents of every branch are listed below, from the sizing and from
``doc/amp_study/op.sp`` at tt, 3.3 V, 27 C, 1.95 V.

.. list-table::
   :header-rows: 1

   * - branch
     - devices
     - sizing
     - ngspice
   * - bias diode
     - Mbias
     - 5.0 uA
     - 5.0 uA
   * - tail (pair)
     - Mtail, Mip, Mim
     - 40.0 uA
     - 40.2 uA
   * - diode of the load's gate
     - Mbn, Mbp
     - 5.1 uA
     - 5.1 uA
   * - direct mirror
     - Mpc
     - 26.8 uA
     - 25.7 uA
   * - mirror through the NMOS diode
     - Mpd, Mna
     - 26.8 uA
     - 25.9 uA
   * - output
     - Mld, Mout
     - 62.6 uA
     - 61.4 uA
   * - total
     -
     - 166.3 uA
     - 163.4 uA

The supply current grows with VDD, through the output conductance of Mpc,
Mpd and Mld at a fixed ibias, to 165.5 to 171.5 uA at 3.6 V with the input
at 1.95 V (table below), and to 174.4 uA at ff, 3.6 V, 85 C with the input
at 1.4 V.

3.3 Figures over the supply matrix
----------------------------------

The figures below were made by ``doc/amp_study/matrix.sh 1.95 wired``,
which runs ``loop.sp``, ``aggressor.sp``, ``op.sp`` and ``swing.sp`` of
``doc/amp_study`` on ``build/netlist/amp.spice`` with the sizing's wiring
allowance added, the corner's xhigh_po and MIM with its devices, ibias at
5 uA and the input at 1.95 V. The Sallen-Key is the drawn network of the
default design with ideal elements (R1 84.0 kOhm, R2 36.0 kOhm, C1 and C2
with their wiring) and the 1 pF channel load. The open loop carries C1
and the load (1.32 pF). The supply rejection is the output's ripple for an
AC source on VDD, the input held by an ideal source behind R1. The
aggressor disturbance is the largest deviation of the output from its
value just before the 100 mV, 40 MHz square wave starts, over 2 us.

The figures at every point are listed below.

.. list-table::
   :header-rows: 1

   * - corner, VDD, temperature
     - unity-gain frequency
     - phase margin
     - gain at 1 kHz
     - loop gain at f0
     - supply rejection at 1 MHz
     - aggressor disturbance
     - supply current
     - follower range
   * - tt, 3.3 V, 27 C
     - 115.7 MHz
     - 54.7 degrees
     - 66.4 dB
     - 6.21
     - 53.4 dB
     - 1.88 mV
     - 163.4 uA
     - 0.93 to 3.15 V
   * - tt, 3.0 V, -40 C
     - 156.4 MHz
     - 54.0 degrees
     - 68.2 dB
     - 7.37
     - 53.1 dB
     - 1.68 mV
     - 158.3 uA
     - 0.96 to 2.85 V
   * - tt, 3.0 V, 85 C
     - 87.3 MHz
     - 54.2 degrees
     - 64.0 dB
     - 5.02
     - 52.6 dB
     - 2.23 mV
     - 160.6 uA
     - 0.93 to 2.81 V
   * - tt, 3.6 V, -40 C
     - 175.9 MHz
     - 50.7 degrees
     - 69.1 dB
     - 8.23
     - 54.0 dB
     - 1.43 mV
     - 166.7 uA
     - 0.94 to 3.49 V
   * - tt, 3.6 V, 85 C
     - 95.6 MHz
     - 53.2 degrees
     - 64.9 dB
     - 5.53
     - 53.7 dB
     - 1.98 mV
     - 168.0 uA
     - 0.90 to 3.44 V
   * - ss, 3.0 V, -40 C
     - 167.3 MHz
     - 54.3 degrees
     - 69.2 dB
     - 6.42
     - 53.5 dB
     - 1.65 mV
     - 157.7 uA
     - 1.01 to 2.85 V
   * - ss, 3.0 V, 85 C
     - 87.8 MHz
     - 60.6 degrees
     - 65.1 dB
     - 4.38
     - 52.8 dB
     - 2.22 mV
     - 159.5 uA
     - 0.97 to 2.82 V
   * - ss, 3.6 V, -40 C
     - 187.4 MHz
     - 50.0 degrees
     - 70.2 dB
     - 7.12
     - 54.3 dB
     - 1.45 mV
     - 165.5 uA
     - 0.99 to 3.50 V
   * - ss, 3.6 V, 85 C
     - 96.8 MHz
     - 59.1 degrees
     - 66.2 dB
     - 4.81
     - 54.0 dB
     - 1.97 mV
     - 166.4 uA
     - 0.94 to 3.45 V
   * - ff, 3.0 V, -40 C
     - 148.3 MHz
     - 50.1 degrees
     - 66.6 dB
     - 8.52
     - 52.7 dB
     - 1.74 mV
     - 158.8 uA
     - 0.92 to 2.85 V
   * - ff, 3.0 V, 85 C
     - 89.1 MHz
     - 46.6 degrees
     - 62.2 dB
     - 5.79
     - 52.3 dB
     - 2.27 mV
     - 162.0 uA
     - 0.89 to 2.81 V
   * - ff, 3.6 V, -40 C
     - 168.6 MHz
     - 48.2 degrees
     - 66.5 dB
     - 9.59
     - 53.5 dB
     - 1.53 mV
     - 169.6 uA
     - 0.90 to 3.48 V
   * - ff, 3.6 V, 85 C
     - 97.8 MHz
     - 46.3 degrees
     - 62.0 dB
     - 6.39
     - 53.1 dB
     - 2.07 mV
     - 171.5 uA
     - 0.86 to 3.43 V

Every point holds at least 46 dB of supply rejection and an aggressor
disturbance below 4.5 mV, 2.5 % of a 0.18 V full scale. With the input at
1.4 V and at 2.1 V (``matrix.sh 1.4 wired``, ``matrix.sh 2.1 wired``) every
point keeps at least 46.0 degrees of phase margin, 52.0 dB of supply
rejection and an aggressor disturbance of at most 2.32 mV. Without the
wiring allowance (``matrix.sh 1.95 bare``) the phase margin is 54.5 to
69.9 degrees, the crossing 93 to 210 MHz, and the aggressor disturbance
reaches 2.60 mV (ff, 3.0 V, 85 C), more than with the allowance. The
supply rejection of ``loop.sp`` at tt without the allowance (53.37 dB) was
read again from a 10 mV, 1 MHz ripple in the time domain (``ripple.sp``,
53.37 dB).

A2's loop gain at f0 stays below the 10 that the check asks for (4.4 to
9.6 over the matrix, 6.15 in check-amp at tt). It follows the crossing,
which the pair's gm moves with temperature at a fixed ibias (87 to
188 MHz). That is listed in ``tests/misses``, and section 4.6 of the
architecture takes the ToT error over the corners as the criterion.

The sizing takes the output's rest from the CSA's rest target, 1.4 V in
the default design. At 1.95 V it gives Mld 13 fingers (169.8 uA by its
estimate), a Cc plate of 12.13 um and Rz of 1.90 um. That A2 was run
ahead of the change with ``NETLIST=FILE doc/amp_study/matrix.sh 1.95
wired`` on ``build/netlist/amp.spice`` with those three values set in
it: 168.5 uA at tt, 3.3 V, 27 C (176.8 uA at ff, 3.6 V, 85 C), a phase
margin of 45.6 to 59.7 degrees, 52.2 dB or more of supply rejection, an
aggressor disturbance of at most 2.52 mV, a crossing of 121 MHz and a
loop gain of 6.51 at tt. The matrix must be run again on the sizing's own
netlist once the rest changes.

3.4 Output range
----------------

The follower holds a slope of at least 0.99 (40 dB of open-loop gain)
over the input range of the table above, from ``swing.sp``, which sweeps
the input from 0.3 V to VDD and reads the first point on either side of
the rest where the slope falls below 0.99. At 3.0 V the range covers at
least 1.01 to 2.81 V at every corner and temperature, so a rest anywhere
from 1.4 to 2.1 V has room for the pulse of 0.25 V below it, and the
output stays 0.4 V from either rail. The upper end lies near VDD less the
Vdsat of Mld (0.23 V at tt, ``op.sp``), the lower one where the tail
runs out of headroom below the pair's Vgs. The follower's offset is
-4.0 mV at tt, from the Vds of Mpc (at o1, 0.90 V) against Mpd (at nd,
1.12 V).

3.5 Limits of the design
------------------------

* The phase margin falls at the corners where the resistor and the
  crossing move apart: at ff the xhigh_po is 15 % low and Rz undercuts the
  output pole, at ss and -40 C it is 15 % high while the crossing is at
  its highest. The worst point is ff, 3.6 V, 85 C, at 46.3 degrees with
  the wiring allowance (46.0 with the input at 2.1 V).
* More wiring than the sizing allows costs phase margin. With 1.5 times
  the allowance on every node (``matrix.sh 1.95 heavy``) it falls to 42.7
  to 56.5 degrees, below 45 at ff (3.0 V and 85 C, 3.6 V at both
  temperatures) and at ss, 3.6 V, -40 C.
* The pair's gate-drain capacitance to the diode node da, which follows
  VDD, sets the supply rejection at 1 MHz, because inp is the
  high-impedance C2 node of the Sallen-Key. A wider pair and any wiring
  from inp to a net that follows VDD lower it.
* Some widths and finger counts stop ngspice with a negative pclm, for
  example an nfet of 16 um in four fingers at L = 0.5 um or of 6 um in two
  fingers at L = 1 um, while 8 um in two and 5 um in two run
  (``bins.sh``). The default sizes avoid them, and every bench fails on
  such an error.

4 Shaper (shaper)
=================

The shaper holds A2 (instance xa2), the passives of the Sallen-Key and the
baseline holder. R1 runs from in to node m and R2 from m to ap, each as four
equal xhigh_po segments in series. C1 runs from m to the output and C2 from
ap to VSS. With a unity-gain follower, C2 = 1 / (Q w0 (R1 + R2)) and
C1 = Q (R1 + R2) / (w0 R1 R2), of which A2's gate (5.5 fF) takes its share, and so does the wiring that the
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
undershoot of about w Q Rf, where w is the crossing in rad/s: 23 uV for 1 pC
at tt against a full scale near 0.09 V (29 uV in bench/holder.sp). The review measured
79 to 95 uV at ff (Channel design review, finding 44). At a mean rate r of
charges Q the baseline moves by about r Q Rf, 39 uV at 10 kHz of 1 pC. Its
output starts from a discharged plate at about 1 nA into 7.3 pF, so the CSA
settles some milliseconds after power-up.

5 Measured figures
==================

5.1 Cell checks
---------------

The figures below were made at tt, 27 C and 3.3 V by ``./pecshaper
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
     - 126 MHz
     - 124 MHz
     - not run
     - within 15 %
   * - A2 phase margin
     -
     - 65.4 degrees
     - not run
     - at least 45 degrees
   * - A2 gain at 1 kHz
     -
     - 65.6 dB
     - not run
     - at least 60 dB
   * - A2 loop gain at f0 in the Sallen-Key
     -
     - 6.15
     - not run
     - at least 10 (missed, ampcheck-24 and -25)
   * - A2 supply current
     - 166 uA
     - 163 uA
     - not run
     - at most 170 uA
   * - A2 input capacitance as a follower
     - 5.5 fF
     - 5.5 fF
     - not run
     -

The A2 rows are those of the A2 of section 3, whose open loop check-amp
runs at the shaper's rest (1.4 V). Its layout is not drawn yet, so there is
no extracted netlist of it (ampcheck-21 and -25 in ``tests/misses``). The
tool's figure counts the wiring that the sizing allows, the schematic has
none, and the two happen to agree. At ss and ff (``./pecshaper check-amp
-corner ss`` and ``-corner ff``, the kit's device corners with nominal
passives, 27 C, 3.3 V) the schematic gave 119 and
132 MHz, 65.4 and 66.1 degrees, 66.7 and 62.6 dB, a loop gain of 5.96 and
6.33, and 162 and 168 uA.

The holder was run on the schematic netlists at tt by bench/holder.sp
through a plain wrapper (the tt models, 3.3 V). Its output rests 2.36 mV
below vref, its crossing is 926 Hz (about 1 kHz by hand from 13 nS, 3.5 and
7.3 pF), and the undershoot after 1 pC is 29 uV, 0.029 % of full scale
(23 uV by hand from w Q Rf at the measured crossing).

5.2 Chain bench
---------------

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
the chain study). They were made with the previous A2, the two-stage
amplifier with the PMOS output.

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

With the A2 of section 3 the bench was run again on the schematic
netlists only (``./pecshaper chain-bench -corner tt``, ``ss``, ``ff``).
Its figures are listed below. The extracted chain and the chain model
were not run with it.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - 1 pC peak
     - 24.08 ns
     - 26.81 ns
     - 22.06 ns
   * - largest ToT error, at amplitude
     - -4.48 ns at 1.0
     - -2.27 ns at 0.85
     - -5.25 ns at 1.0
   * - full scale
     - 0.098 V
     - 0.081 V
     - 0.116 V
   * - amplitude term
     - -0.23 ns
     - -0.01 ns
     - -0.17 ns
   * - output rest against vref
     - -2.47 mV
     - -3.61 mV
     - -1.56 mV
   * - pulses crossing the threshold more than twice
     - none
     - none
     - none

As with the previous A2, the schematic's ToT is short because the sizing
draws Cf, C1 and C2 smaller by the wiring that only the extracted cells
add.

6 Layout
========

Each cell is drawn whole by its Magic script (``layout/csa.tcl``,
``layout/amp.tcl``, ``layout/shaper.tcl``) from the parameter file, with the
kit's device generators and the shared procedures of ``layout/lib.tcl``. The
shaper draws A2 as a subcell from the amp's script. Every port is labelled
on metal in the top cell. The Sallen-Key's resistors are two straight
chains of four segments with their joints reachable, and Rf is four
parallel branches joined by a bar at each end, so that the trim arrays can
take their place. The figures of ``signoff run signoff/channel.toml --only
drc,lvs,pex`` are listed below.

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - wiring capacitance
     - drc, lvs, pex
   * - csa
     - 5473 um2
     - 759 fF
     - pass
   * - amp
     - 5773 um2
     - 511 fF
     - pass
   * - shaper
     - 10242 um2
     - 1216 fF
     - pass

The amp and shaper rows are those of the previous A2. ``layout/amp.tcl``
still draws that amplifier and reads parameters that the sizing no longer
writes, so the amp and the shaper (which draws A2 from the amp's script)
are not built until it is redrawn for the A2 of section 3.
