==========================================
pecshaper bias laws of the rebuilt chain
==========================================

1 Bias laws
===========

The rebuilt chain takes its bias currents from a resistor under the
calibration code. The code sets every trimmed resistor to its nominal value
divided by the MIM factor of the corner, so that R C holds its tt value, and
a current derived from such a resistor follows C instead of 1/R. Two laws
are built on it, and either can feed the CSA, A2 and the baseline holder:

* Vgs over the trimmed resistor (law vt). Its current follows Vgs times C.
* A constant-gm core on the trimmed resistor (a beta multiplier). Its unit
  device has gm R fixed by K, so gm follows 1/R, which is C. In weak
  inversion (law cw) the current follows T times C, in strong inversion
  (law cs) about C squared over the mobility.

The shaper's poles are held by the same code, so a device whose gm follows
C, loaded by a MIM capacitor, keeps its speed against the shaper's time
scale. This is what A2 needs: its unity-gain frequency gm / Cc then moves
with the poles, and the fit absorbs A2 at tt for every corner (the
architecture, section 4.6).

Until the bias cell exists, the chain bench feeds csa.ibias (10.4 uA into
the PMOS diode of the 30:1 load mirror), amp.ibias (5 uA into A2's NMOS
diode) and shaper.iblh (10 nA) from ideal bench sources, each scaled by the
ratio that a transistor-level stand-in of its law gives at the corner.

2 Stand-ins
===========

``bench/bias_laws.sp`` holds one stand-in for each law on the kit's devices
(nfet_g5v0d10v5, pfet_g5v0d10v5, res_xhigh_po, cap_mim_m3_1). Each core has
a cascoded PMOS mirror, a cascode bias and a start-up, and drives three
output legs: a probe at 1 V, an A2 input device (amp.pair, as a diode at
2.5 times the core current) and a CSA input device (csa.in, as a diode at
30 times). Every law resistor is set as the trim would set it: the bench
finds trim_scale from the chain bench's test segment and plate, and a bench
resistor beside the law resistor makes it trim_scale times its own value.
The bench repeats this once at the new operating voltage, because the
xhigh_po body depends on its voltage. The stand-ins are listed below with
their values at tt, 3.3 V and 27 C.

.. list-table::
   :header-rows: 1

   * - law
     - core
     - resistor
     - output at tt
     - core supply at tt
   * - vr
     - Vgs over R of the chain study's reference bench, resistor not trimmed
     - 86.4 kOhm (27.4 um)
     - 9.977 uA
     - 23.6 uA
   * - vt
     - the same core on the trimmed resistor
     - 86.4 kOhm (27.4 um)
     - 9.977 uA
     - 23.6 uA
   * - cw
     - beta multiplier, K = 8, m1 50 um / 1 um in weak inversion (gm/Id 17.9)
     - 7.57 kOhm (2.4 um)
     - 10.49 uA
     - 27.8 uA
   * - cs
     - beta multiplier, K = 4, m1 4 um / 8 um in strong inversion (gm/Id 2.9)
     - 25.2 kOhm (8 um)
     - 9.77 uA
     - 25.3 uA

The bodies of the beta multiplier sit at VSS, so the source of its K device
acts through the body factor and I R is Ut ln K times the ratio of the slope
factor to the body factor (79 mV at tt, 1.47 times Ut ln K), not n Ut ln K.
Its current still follows T / R.

``tclsh doc/bias_laws.tcl DIR`` runs the bench at each point of section 3
with the kit's corner files and start-up settings (ngbehavior=hsa), and
fails on an ngspice error, a missing or garbled figure, a core below 1 uA, a
device out of saturation, a start-up that still injects 1 % of the output,
or tt parameters of the bench that no longer give 1 at tt. ``make
bias-laws`` writes its output to ``doc/bias/laws.txt``, outside CI. Every
figure of sections 3 to 5 comes from that file.

ngspice drops the kit's temperature coefficient of xhigh_po, and the MIM
model has no temperature term (Channel design review, finding 15). The
trimmed laws do not lean on the resistor's drift, because the calibration
restores R C at the operating temperature and the trimmed value then
follows C alone. Law vr does lean on it, and its hot and cold figures lack
the resistor drift.

3 Currents over corners and temperature
=======================================

Each law's output against its value at tt, 3.3 V and 27 C is given below.
The capacitor column is the test plate against tt (with its perimeter term,
1.1333 at ss and 0.8755 at ff). No device of any stand-in left saturation
(smallest margin 0.103 V, ff, 3.6 V, -40 C), and the trimmed law resistors
hold R C within 0.11 % of tt.

.. list-table::
   :header-rows: 1

   * - corner
     - supply
     - temperature
     - C
     - vr
     - vt
     - cw
     - cs
   * - tt
     - 3.6 V
     - 27 C
     - 1.0000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - tt
     - 3.6 V
     - -40 C
     - 1.0000
     - 1.090
     - 1.090
     - 0.781
     - 0.650
   * - tt
     - 3.6 V
     - 85 C
     - 1.0000
     - 0.918
     - 0.918
     - 1.191
     - 1.387
   * - ss
     - 3.6 V
     - 27 C
     - 1.1333
     - 0.888
     - 1.182
     - 1.140
     - 1.331
   * - ss
     - 3.6 V
     - -40 C
     - 1.1333
     - 0.967
     - 1.280
     - 0.889
     - 0.858
   * - ss
     - 3.6 V
     - 85 C
     - 1.1333
     - 0.816
     - 1.092
     - 1.358
     - 1.863
   * - ff
     - 3.6 V
     - 27 C
     - 0.8755
     - 1.155
     - 0.838
     - 0.872
     - 0.741
   * - ff
     - 3.6 V
     - -40 C
     - 0.8755
     - 1.258
     - 0.919
     - 0.682
     - 0.485
   * - ff
     - 3.6 V
     - 85 C
     - 0.8755
     - 1.060
     - 0.763
     - 1.037
     - 1.019
   * - ss
     - 3.0 V
     - 85 C
     - 1.1333
     - 0.816
     - 1.092
     - 1.358
     - 1.863
   * - ss
     - 3.0 V
     - -40 C
     - 1.1333
     - 0.967
     - 1.280
     - 0.889
     - 0.858
   * - ff
     - 3.0 V
     - 85 C
     - 0.8755
     - 1.060
     - 0.763
     - 1.037
     - 1.019

The laws hardly move with the supply: tt at 3.6 V gives the 3.3 V currents
within 0.02 %, and 3.0 V the 3.6 V figures within 0.04 %.

The speed of A2 and of the CSA against the shaper's time scale is given
below. The A2 column is gm of the A2 input device on each law's leg over
the MIM Cc of A2 (12.92 um plate), against tt, which is its unity-gain
frequency times the trimmed R C of the poles. The CSA column is gm of the
CSA input device at 30 times the law's current, against tt. The ranges span
the twelve points above.

.. list-table::
   :header-rows: 1

   * - law
     - A2 f_u times time scale
     - CSA input gm
     - gm R of the core's unit device
   * - vr
     - 0.632 to 1.727
     - 0.705 to 1.545
     -
   * - vt
     - 0.785 to 1.349
     - 0.674 to 1.532
     -
   * - cw
     - 0.938 to 1.055
     - 0.886 to 1.125
     - 1.383 to 1.457
   * - cs
     - 0.779 to 1.178
     - 0.659 to 1.404
     - 0.696 to 0.711

Law cw keeps A2 within -6.2 and +5.5 % of its tt speed against the poles,
the lowest at ss, 85 C. Its core's gm R stays within 2.7 %, and the rest of
A2's spread comes from its pair, which runs at a gm/Id of 15 rather than in
weak inversion like the core. Law cs holds gm R within 1.2 %, but the current
then rises to 1.86 of tt at ss, 85 C, and A2's pair at that current no
longer tracks.

4 Hand figures and second runs
==============================

Each kind of figure was held once to a figure made another way, as listed
below.

.. list-table::
   :header-rows: 1

   * - figure
     - other figure
     - agreement
   * - vt at 3.6 V
     - the reference bench with its resistor set to R_nom / C by the MIM area
       factor (1.115, 0.89): 1.259 at ss, -40 C, 1.074 at ss, 85 C, 0.935 at ff,
       -40 C and 0.778 at ff, 85 C (Design review of the channel architecture,
       finding 23)
     - this bench's 1.2802, 1.0917, 0.9191 and 0.7631, times the area factor over
       the test plate's factor, give 1.2594, 1.0740, 0.9343 and 0.7757, within
       0.3 %
   * - vr
     - the chain study's reference bench (Chain model and shaper topology study,
       section 7), at 3.0 and 3.3 V: 0.816, 1.258, 0.967, 1.060, 1.090 and 0.918
     - the same to three digits at 3.6 V, at ss, 85 C, ff, -40 C, ss, -40 C, ff, 85 C
       and tt at -40 and 85 C
   * - cw
     - by hand, T / R on the trimmed resistor: T / 300.15 K times C, 1.3523 at ss,
       85 C, 0.6801 at ff, -40 C, 0.8804 at ss, -40 C, 1.0447 at ff, 85 C
     - 1.3584, 0.6816, 0.8889 and 1.0372, within 1 % at every point
   * - chain bench ratios
     - ``./pecshaper chain-bench`` at tt, ss, ff and the crossings (section 7)
     - the same as this bench to 1e-9
   * - power
     - by hand at round figures, in tests/biaslaws.test (cases 11 and 12)
     - exact

5 Power
=======

The channel's supply current is worked out branch by branch, each branch
scaled by its own law's ratio at the point:

* CSA input device and load, 300 uA, and its load-mirror diode, 10.38 uA,
  on the CSA's law,
* the offset sink, Ioff = (1.95 V - Vgs) / Rf, with Vgs that of the CSA
  input device on the CSA's law at the point and Rf = 7.81 kOhm (twice
  today's, for Cf = 0.5 pF) trimmed to Rf / C, plus its 1:10 return branch,
* A2, 170 uA, and the holder, 10 nA in its diode and 1 nA in its tail, on
  their law,
* one core for each law in use, at the stand-in's measured supply current.

The offset current follows the holder and the trimmed Rf, not the bias law.
At tt it is 143.2 uA, and it rises to 163.6 uA at ss, 85 C, where C is high
and Vgs low. The chosen laws (section 6) give the figures below.

.. list-table::
   :header-rows: 1

   * - point
     - CSA and diode
     - offset and return
     - A2
     - cores
     - total
     - power
   * - tt, 3.3 V, 27 C
     - 310.4 uA
     - 157.5 uA
     - 170.0 uA
     - 51.3 uA
     - 689.3 uA
     - 2.275 mW
   * - tt, 3.6 V, 27 C
     - 310.4 uA
     - 157.5 uA
     - 170.0 uA
     - 51.9 uA
     - 689.9 uA
     - 2.484 mW
   * - tt, 3.6 V, -40 C
     - 338.2 uA
     - 146.4 uA
     - 132.8 uA
     - 48.9 uA
     - 666.3 uA
     - 2.399 mW
   * - tt, 3.6 V, 85 C
     - 284.8 uA
     - 167.5 uA
     - 202.4 uA
     - 54.7 uA
     - 709.4 uA
     - 2.554 mW
   * - ss, 3.6 V, 27 C
     - 366.9 uA
     - 169.0 uA
     - 193.7 uA
     - 59.4 uA
     - 789.0 uA
     - 2.840 mW
   * - ss, 3.6 V, -40 C
     - 397.3 uA
     - 156.5 uA
     - 151.1 uA
     - 55.7 uA
     - 760.7 uA
     - 2.739 mW
   * - ss, 3.6 V, 85 C
     - 338.8 uA
     - 180.0 uA
     - 230.9 uA
     - 62.8 uA
     - 812.5 uA
     - 2.925 mW
   * - ff, 3.6 V, 27 C
     - 260.1 uA
     - 145.4 uA
     - 148.2 uA
     - 45.1 uA
     - 598.8 uA
     - 2.156 mW
   * - ff, 3.6 V, -40 C
     - 285.2 uA
     - 135.4 uA
     - 115.9 uA
     - 42.8 uA
     - 579.3 uA
     - 2.085 mW
   * - ff, 3.6 V, 85 C
     - 236.8 uA
     - 154.3 uA
     - 176.3 uA
     - 47.4 uA
     - 614.9 uA
     - 2.214 mW

The power row of the rebuilt chain (at most 2.9 mW at 3.6 V at every corner
and at -40, 27 and 85 C) is met at eight of the nine points and missed at
ss, 3.6 V, 85 C by 0.025 mW (812.5 uA against 805.6 uA). The stand-in cores
run 10 uA in each core branch and take 62.8 uA together there. Cores of at
most 55.9 uA at that point, 0.89 of the stand-ins, meet the row, and cores
at 5 uA a branch (about 31 uA) leave 2.81 mW.

The total at tt is 689.3 uA against the 640 uA of the architecture,
section 5.3, and no law meets it. The branches that do not depend on the
law (CSA and diode 310.4 uA, offset and return 157.5 uA, A2 170 uA) already
take 637.9 uA, which leaves 2.1 uA for the bias cell. The 640 uA was set
with the offset sink inside 15 uA. It can be met only by taking current
from those branches, for example a 1:20 return branch (7.2 uA), A2 at
150 uA (20 uA) and cores at 2.5 uA a branch (about 38 uA), 624 uA in all.

The other assignments of ``doc/bias/laws.txt`` give the worst points below.

.. list-table::
   :header-rows: 1

   * - CSA, A2 and holder
     - total at tt
     - worst at 3.6 V
   * - vr, vr, vr (today's bench)
     - 661.5 uA
     - 2.765 mW at ff, -40 C
   * - vt, vt, vt
     - 661.5 uA
     - 2.887 mW at ss, -40 C
   * - vt, cw, cw (chosen)
     - 689.3 uA
     - 2.925 mW at ss, 85 C
   * - cw, cw, cw
     - 665.3 uA
     - 3.120 mW at ss, 85 C
   * - vt, cs, cs
     - 686.8 uA
     - 3.266 mW at ss, 85 C

6 Choice
========

A2 and the holder take law cw, and the CSA takes law vt.

* A2 on cw is the only law that keeps its speed against the poles, within
  -6.2 and +5.5 % (section 3), against 0.785 to 1.349 on vt, so the fit can
  absorb A2 at tt for every corner. Its loop gain below 10 then stays a
  reported figure, not a reason to reject the chain.
* The holder shares A2's core at no cost. Its transconductor runs in weak
  inversion, so its gm follows C like the hold plates and its crossing does
  not move with the corner.
* The CSA carries the largest current, and on cw it alone would put the
  chain at 3.12 mW at ss, 85 C. On vt its current is lowest where A2's is
  highest.

The cost is the CSA's own speed. Its input gm spans 0.674 to 1.532 of tt on
vt, against 0.886 to 1.125 on cw, and its slowest point moves to the
crossing ff, 3.0 V, 85 C (section 7). A CSA law of Vgs over R with a weak
inversion part added (a PTAT share, as the architecture, section 7, plans
for the references) would narrow that spread, and was not run.

The ratios that the chain model takes at its corners are listed below
(ss at 3.0 V and 85 C, ff at 3.6 V and -40 C).

.. list-table::
   :header-rows: 1

   * - branch
     - tt
     - ss
     - ff
     - ss, 3.0 V, -40 C
     - ff, 3.0 V, 85 C
   * - CSA (vt)
     - 1.0
     - 1.0916
     - 0.9191
     - 1.2800
     - 0.7630
   * - A2 and holder (cw)
     - 1.0
     - 1.3581
     - 0.6816
     - 0.8886
     - 1.0369

7 Chain bench on the laws
=========================

``bench/chain.sp`` holds the stand-ins of vt and cw without their device
legs, on their own supplies. Its control section trims both law resistors
by the test pair's trim_scale in two passes, sets csa_ratio from vt and
amp_ratio and holder_ratio from cw, and prints the three. The figures below
were made by ``./pecshaper chain-bench -corner C`` (with ``-vdd 3.0 -temp
-40`` and ``-vdd 3.0 -temp 85`` at the crossings) on the schematic netlists
of ``make size``, against those of the Vgs over R reference in the
pecshaper cells document, section 5.2. The bench as it was before this
change gave that document's tt figures on the same netlists (peak
23.997 ns, ToT error -5.159 ns), and it was not run again at the other
points.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - ss, 3.0 V, -40 C
     - ff, 3.0 V, 85 C
   * - bias ratios, CSA / A2
     - 1 / 1
     - 1.092 / 1.358
     - 0.919 / 0.682
     - 1.280 / 0.889
     - 0.763 / 1.037
   * - 1 pC peak, laws
     - 24.00 ns
     - 24.50 ns
     - 23.47 ns
     - 23.17 ns
     - 25.21 ns
   * - 1 pC peak, reference
     - 24.00 ns
     - 26.45 ns
     - 22.11 ns
     - 23.32 ns
     - 24.43 ns
   * - largest ToT error at 1.0, laws
     - -5.16 ns
     - -4.76 ns
     - -5.49 ns
     - -5.55 ns
     - -4.29 ns
   * - largest ToT error at 1.0, reference
     - -5.16 ns
     - -3.97 ns
     - -5.37 ns
     - -5.38 ns
     - -4.80 ns
   * - full scale, laws
     - 0.098 V
     - 0.085 V
     - 0.115 V
     - 0.088 V
     - 0.109 V
   * - amplitude term, laws
     - -0.39 ns
     - -0.30 ns
     - -0.30 ns
     - -0.17 ns
     - -0.51 ns
   * - output rest against vref, laws
     - -2.46 mV
     - -3.32 mV
     - -1.69 mV
     - -1.79 mV
     - -3.40 mV

No pulse crossed the threshold more than twice, and trim_rc was 1 at every
point. The schematic lacks the wiring that the sizing counts, so its ToT
error sits near -5 ns everywhere (the pecshaper cells document, section
5.2), and only its spread over the corners compares. On the laws the peaks
span 23.17 to 25.21 ns, against 22.11 to 26.45 ns, and the ToT error at
ss moves from +1.19 to +0.40 ns of tt. At ff, 3.0 V, 85 C it moves from
+0.36 to +0.87 ns of tt, where the CSA runs at 0.763 of its current. The
tt run gives today's figures within 0.003 ns, because the ratios are 1
there.

8 Not run
=========

The extracted netlists were not run with the laws, nor any pulse of the
rebuilt chain (Cf = 0.5 pF, CSA rest 1.95 V, new A2), whose offset current
and Vgs are taken here from the CSA input device as sized today. The
stand-ins were not started from a VDD ramp (the bias cell's own bench must
do that), and no mismatch was run. The references (vcasn, vcasp and vref)
and their currents are not in the power figures. The CSA and A2 input
devices on the legs are diodes, so their gm is that at Vds = Vgs.
