=====================================
pecshaper cells: csa and amp
=====================================

1 Charge-sensitive amplifier (csa)
==================================

The CSA integrates the detector charge on Cf. One NMOS input device (Min)
carries the whole current and drives an NMOS cascode (Mcn) into a cascoded
PMOS load (Mcp over Mld). Positive charge lifts the gate of Min, which then
sinks several times its bias current, so the falling output edge is set by
the loop and not by a bias current. Rf discharges Cf with Rf Cf = 2 us.

The input sits at one Vgs of Min. A small current drawn from the input to
VSS by Mos flows from the output through Rf, so the output rests at
Vgs + Ioff Rf, near 1.9 V. The plan fed this current from a PMOS source,
which would put the output below the input. The sink is mirrored 1:1 from
the diode Mod on port ioff.

The ports are listed below with the values that the tool writes for the
default design (sizing/default.params) and that the benches apply until the
bias cell exists.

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
     - 0.2 pF external load
     - rests near 1.92 V, falls by Q / Cf
   * - ibias
     - current, out of the cell
     - 31.2 uA (csa.ibias)
     - diode of the 10:1 load mirror
   * - ioff
     - current, into the cell
     - 0.53 uA (csa.ioff)
     - diode of the 1:1 offset sink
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

The sizing rules are:

* Cf = Q / 1.0 V, rounded up to the 10 nm grid of a square MIM, so the full
  scale step never exceeds 1.0 V. Rf = 2 us / Cf, as eight equal xhigh_po
  segments.
* Min runs at 300 uA with L = 0.5 um in fingers of 20 um. Its width is the
  narrowest one whose time constant lies within 2 % of the least over 4 to
  60 fingers.
* The cascodes run at a gm/Id of 10, the load at 7 with L = 2 um. The
  diode current on ibias is raised by the ratio of the load's and the
  diode's output conductance terms, because the load sits at 0.5 V and its
  diode near 1.1 V.
* The cascode gate voltages hold Min at 0.4 V and the load at 0.5 V, with
  0.07 V for the body effect that the tables (Vsb = 0) leave out.

The closed-loop time constant is (Ct CL + Ct Cf + CL Cf) / (gm Cf). Ct holds
the detector, the gate of Min and the drain of Mos, CL the external load and
both cascode drains with their junctions. gm is that of Min, reduced by the
share of its current lost in its own gds against the cascode's source.

2 Shaper amplifier A2 (amp)
===========================

A2 is a two-stage Miller amplifier with a class-AB output. An NMOS pair
(Mip, Mim) with its common mode at 1.55 V drives a PMOS mirror (Mlp, Mlm),
and a PMOS common-source device (Mout) with an NMOS sink (Msink) forms the
output, so the strong device pulls the output up. The gate of Msink is
coupled to the first-stage output through Ccb and biased through Rb from the
mirror diode, so the sink pulls harder while the output falls. With a fixed
sink the falling part of the full-scale pulse was limited by the sink and
lengthened the ToT by 1.85 ns at tt (design review, finding 16). The three
NMOS current sources share one finger width and length and are mirrored
from the diode Mbias on port ibias.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - default
     - function
   * - inp
     - input
     - 1.55 V
     - non-inverting input (the C2 node of the Sallen-Key)
   * - inn
     - input
     -
     - inverting input (tied to out, as a follower)
   * - out
     - output
     - 1.3 pF load (amp.cload)
     - C1 of the Sallen-Key and the 1 pF channel load
   * - ibias
     - current, into the cell
     - 10 uA (amp.ibias)
     - diode of the 1:3 tail and 1:6 sink
   * - vdd, vss
     - supply
     - 3.3 V, 0 V
     -

Of its 100 uA, 10 uA run in the bias diode, 30 uA in the pair and 60 uA in
the output. The mirror load and Mout share one finger and length, with
twice the finger ratio of the output to the tail current, so the output
carries its current with no systematic offset. The unity-gain frequency is
set at the output pole gm(Mout) / 2 pi (CL + Cwire + Cdd), with 60 fF of
output wiring, and the nulling
resistor Rz = (Cc + CL) / (gm(Mout) Cc) puts the zero on that pole. Ccb is
2.5 times the gate capacitance of Msink, and Rb sets a time constant of four
peaking times with Ccb and that gate, so the sink's bias does not move
within a pulse.

3 Measured figures
==================

The figures below were made at tt, 27 C and 3.3 V on the schematic netlists
by ``./pecshaper check-csa`` and ``./pecshaper check-amp``, against the
values that the tool computed. The CSA runs use the 10 pF detector and a
0.2 pF load, the amplifier run a 1.3 pF load at unity feedback.

.. list-table::
   :header-rows: 1

   * - figure
     - tool
     - ngspice
     - limit of the check
   * - CSA time constant, 5 fC
     - 2.98 ns
     - 3.04 ns
     - within 10 %
   * - CSA time constant, 1 pC edge
     -
     - 2.52 ns
     - within 15 % of the 5 fC value (missed)
   * - CSA output rest
     - 1.9 V
     - 1.92 V
     -
   * - CSA step at 1 pC
     - 1.0 V
     - 0.98 V
     -
   * - A2 unity-gain frequency
     - 95.2 MHz
     - 92.1 MHz
     - within 15 %
   * - A2 phase margin
     -
     - 58 degrees
     - at least 45 degrees
   * - A2 gain at 1 kHz
     -
     - 64.4 dB
     - at least 60 dB

The tool's time constant is a tt figure. ``./pecshaper check-csa -corner ss
-temp 85 -vdd 3.0`` gives 3.65 ns (1 pC edge 3.10 ns) and ``-corner ff -temp
-40 -vdd 3.6`` gives 2.41 ns (1.91 ns), so the CSA pole spreads by about
+23 % and -19 % over the corners, with nominal R and C.

The same checks were run on the netlists that ``signoff extract
signoff/channel.toml csa amp`` writes from the layouts, with
``-netlist build/extracted/CELL.spice``. The figures that move are listed
below.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic
     - extracted
   * - CSA time constant, 5 fC
     - 3.04 ns
     - 3.14 ns (+5.3 % from the tool)
   * - CSA step at 1 pC
     - 0.98 V
     - 0.94 V
   * - CSA time constant, 1 pC edge
     - 2.52 ns
     - 2.60 ns
   * - A2 unity-gain frequency
     - 92.1 MHz
     - 81.8 MHz (-14.1 % from the tool)
   * - A2 phase margin
     - 58 degrees
     - 54 degrees

The wiring of the amp cell (about 0.26 pF in all) loads its output and
first-stage nodes. The sizing counts the 60 fF that the extraction of the
first amp layout put on the output node, and nothing on the first-stage
node, which has about 63 fF. The smaller CSA
step shows about 4 % of wiring capacitance between in and out in parallel
with Cf.

The 1 pC edge is faster than the small-signal pole, not slower. The charge
lifts the gate of Min by about 95 mV before the loop responds, which raises
its current several times at the start of the edge. The edge is not slew
limited, but the CSA pole depends on the amplitude, which the chain model
must carry. The chain study measures it as the amplitude term (pending row
``pecshaper:model:amplitude``).

4 Layout
========

Each cell is drawn whole by its Magic script (``layout/csa.tcl``,
``layout/amp.tcl``) from the parameter file, with the kit's device
generators and the shared procedures of ``layout/lib.tcl``. Every port is
labelled on metal in the top cell. The cell areas are those that
``signoff run signoff/channel.toml`` reports as ``csa.area_um2`` and
``amp.area_um2``.
