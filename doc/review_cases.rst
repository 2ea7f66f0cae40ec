=====================================
Channel design review, study decks
=====================================

1 Use
=====

The decks and scripts below produced the figures of the channel design review. They
are study runs, kept here so that each figure can be made again, and they are not part
of the sign-off benches. Every deck runs with ``ngspice -b`` on one thread, with a
``.spiceinit`` holding the two lines below.

.. code-block:: text

   set num_threads=1
   set ngbehavior=hs

In each deck, ``$PDK_ROOT`` stands for the kit root and is written out before the run,
and the upper-case words are replaced by the values that the table of each section
lists. The Python scripts need numpy only.

2 Reference and input device over temperature
=============================================

The deck below is run as refvt_C_T.sp for the device corners tt, ss and ff (CORNER) at
-40, 27 and 85 C (TEMP). The reference uses ideal controlled sources, which is allowed
in a study deck and never in a signed-off cell.

.. code-block:: text

   * refvt: Vgs over xhigh_po reference and CSA input Vgs (CORNER, TEMP C)
   .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
   .temp TEMP

   * reference: diode nfet carries I, its Vgs sits across R
   XM1 g g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 nf=2
   Ebuf r 0 g 0 1
   Vsense r rs 0
   XR rs 0 0 sky130_fd_pr__res_xhigh_po_0p69 L=25
   Fcopy 0 g Vsense 1
   .nodeset v(g)=0.9

   * CSA input device at 300 uA, drain held near 0.6 V
   XMin d gin 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=400 L=0.5 nf=20
   Iin 0 d 300u
   Eg gin 0 d dref 1000
   Vdref dref 0 0.6
   .nodeset v(gin)=0.8 v(d)=0.6

   * resistor alone at 1 V
   Vr1 a 0 1
   XR1 a 0 0 sky130_fd_pr__res_xhigh_po_0p69 L=25

   .control
   op
   let iref = i(Vsense)
   let rref = v(g)/iref
   let r1 = -1/i(Vr1)
   echo "corner=CORNER temp=TEMP vgs_ref=$&v(g) i_ref=$&iref r_ref=$&rref r1=$&r1 vgs_in=$&v(gin)"
   .endc
   .end

The script below reads the figures that the nine refvt runs print, and gives the CSA
rest level, its low point for the 1.124 V step and the A3 rest level.

.. code-block:: text

   # headroom.py   CSA rest level and low point when Ioff*Rf follows the reference
   vref = {"tt": {-40: 0.993027, 27: 0.928443, 85: 0.86913},
           "ss": {-40: 1.02108, 27: 0.957387, 85: 0.898971},
           "ff": {-40: 0.964909, 27: 0.899478, 85: 0.839251}}
   vin = {"tt": {-40: 0.907036, 27: 0.827983, 85: 0.758599},
          "ss": {-40: 0.95816, 27: 0.878794, 85: 0.809587},
          "ff": {-40: 0.855342, 27: 0.776062, 85: 0.706923}}
   iref = {-40: 12.5947, 27: 11.7746, 85: 11.0241}
   step = 1.0 / 0.89
   r_kit = lambda t: 1 - 2.47e-3 * (t - 25) + 2.7e-6 * (t - 25) ** 2
   for t in (-40, 27, 85):
       rr = r_kit(t) / r_kit(27)
       print(f"T={t:4d}  vgs_ref={vref['tt'][t]:.3f}  I_ngspice={iref[t]:.2f} uA  R_kit_coeff={rr:.3f}  "
             f"I_with_kit_tc={iref[27]*vref['tt'][t]/vref['tt'][27]/rr:.2f} uA  I*R ratio={vref['tt'][t]/vref['tt'][27]:.3f}")
   for v0 in (1.072, 0.9):
       print(f"Ioff*Rf = {v0} V at tt 27 C")
       for c in ("tt", "ss", "ff"):
           for t in (-40, 27, 85):
               ratio = vref[c][t] / vref["tt"][27]
               rest = vin[c][t] + v0 * ratio
               flat = vin[c][t] + v0
               print(f"  {c} {t:4d}: vgs_in={vin[c][t]:.3f} ref ratio={ratio:.3f} rest={rest:.3f} low(1.12x)={rest-step:.3f}"
                     f"  load headroom at 3.0 V={3.0-rest:.3f}  A3 rest={2.2*ratio:.3f}   flat product: rest={flat:.3f} low={flat-step:.3f}")

3 Resistor temperature coefficient in ngspice
=============================================

The deck below is run as rtc_T.sp at 27 and 85 C. R1 takes tc1 from its model with a
constant value, R2 from its model with a value that depends on a node voltage, and Rc
from its instance line with the same kind of value. The kit's xhigh_po sits beside them.

.. code-block:: text

   * rtc: does a model tc reach a voltage-dependent resistor (TEMP C)
   .temp TEMP
   .model rm r tc1=-2.47e-3 tnom=25
   Va a 0 1
   R1 a 0 rm r=1000
   Vb b 0 1
   R2 b 0 rm r={1000*(1+0*abs(v(b)))}
   Vc c 0 1
   Rc c 0 r={1000*(1+0*abs(v(c)))} tc1=-2.47e-3
   Vd d 0 1
   XRk d 0 0 sky130_fd_pr__res_xhigh_po_0p69 L=25
   .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
   .control
   op
   let r1=-1/i(Va)
   let r2=-1/i(Vb)
   let r3=-1/i(Vc)
   let r4=-1/i(Vd)
   echo "temp=TEMP R1=$&r1 R2_modeltc=$&r2 R3_insttc=$&r3 xhigh=$&r4"
   .endc
   .end

4 A2 as a follower
==================

The deck below is run as a2follow_C.sp at tt, 27 C and 3.3 V, ss, 85 C and 3.0 V, and
ff, -40 C and 3.6 V. It includes the amp cell netlisted by xschem from its committed
schematic, with the ``.subckt`` and ``.ends`` lines enabled.

.. code-block:: text

   * a2follow: amp cell as unity-gain follower into 1.3 pF (CORNER, TEMP C, VDD V)
   .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
   .temp TEMP
   .include amp.spice
   Vdd vdd 0 VDD
   Ib vdd ibias 10u
   Vin inp 0 dc 1.2 ac 1 pulse(1.2 1.25 10n 0.1n 0.1n 200n 400n)
   Xa inp out out ibias vdd 0 amp
   Cl out 0 1.3p
   .control
   op
   let itot = -i(Vdd)*1e6
   echo "op: vout=$&v(out) itotal=$&itot uA"
   ac dec 200 1e5 1e10
   let mag = abs(v(out))
   let ph = cph(v(out))
   meas ac f3db when mag=0.7071 fall=1
   meas ac peak max mag
   let gd = -deriv(ph)/(2*3.14159265)
   meas ac gd_low find gd at=1e6
   tran 0.01n 60n
   meas tran t50 when v(out)=1.225 rise=1
   meas tran vmax max v(out) from=10n to=60n
   let tau = t50-10n-0.05n
   echo "tau_from_t50 = $&tau"
   .endc
   .end

5 Shaper chain model
====================

The module below gives the shaper's impulse response with extra real poles, its peak,
and the ToT at the six amplitudes against the closed form.

.. code-block:: text

   # chain.py   third-order shaper with extra real poles, peak and ToT
   import numpy as np

   TP = 25e-9
   AMPS = [0.1, 0.2, 0.3, 0.5, 0.7, 1.0]
   t = np.arange(0, 400e-9, 5e-12)

   def poles(k=1.0):
       a = k * TP / 1.5
       return [-1.263 / a, complex(-1.149, 0.786) / a, complex(-1.149, -0.786) / a]

   def response(k, taus):
       p = poles(k) + [-1.0 / x for x in taus]
       h = np.zeros_like(t)
       for i, pi in enumerate(p):
           r = 1.0 / np.prod([pi - pj for j, pj in enumerate(p) if j != i])
           h = h + (r * np.exp(pi * t)).real
       return h / h.max()

   def crossing(h, level, rising):
       i = int(np.argmax(h))
       if rising:
           j = np.nonzero(h[:i] >= level)[0][0]
       else:
           j = i + np.nonzero(h[i:] <= level)[0][0]
       return t[j - 1] + (level - h[j - 1]) * (t[j] - t[j - 1]) / (h[j] - h[j - 1])

   def tot(h):
       return np.array([crossing(h, 0.05 / a, False) - crossing(h, 0.05 / a, True) for a in AMPS])

   def peak(h):
       return t[int(np.argmax(h))]

   reference = tot(response(1.0, []))

   def report(name, k, taus):
       h = response(k, taus)
       error = tot(h) - reference
       worst = error[np.argmax(abs(error))]
       print(f"{name:34s} k={k:.3f} peak={peak(h)*1e9:6.2f} ns  tot_err: " +
             " ".join(f"{e*1e9:+.2f}" for e in error) + f"  worst={worst*1e9:+.2f} ns")
       return peak(h), worst

   def best_k(taus, kmin=0.80, kmax=1.02):
       ks = np.arange(kmin, kmax, 0.0025)
       worst = [max(abs(tot(response(k, taus)) - reference)) for k in ks]
       return ks[int(np.argmin(worst))]

   def k_for_peak(taus, target):
       lo, hi = 0.6, 1.0
       for _ in range(40):
           mid = (lo + hi) / 2
           if peak(response(mid, taus)) > target:
               hi = mid
           else:
               lo = mid
       return lo

   if __name__ == "__main__":
       print("reference ToT (ns):", " ".join(f"{x*1e9:.2f}" for x in reference))
       report("ideal", 1.0, [])
       report("plan check, one 2.5 ns pole", 0.985, [2.5e-9])
       report("plan check, 2.0 ns", 0.985, [2.0e-9])
       report("plan check, 3.0 ns", 0.985, [3.0e-9])

The script below evaluates the chain at tt, slow and fast, without predistortion, with
one scale and with the real pole and the pair scaled apart.

.. code-block:: text

   # cases.py   chain of CSA, A2 and A3 poles against the two rows
   import numpy as np
   import chain

   CORNERS = {"tt": [2.8e-9, 3.0e-9, 4.0e-9],
              "slow": [3.4e-9, 3.6e-9, 5.0e-9],
              "fast": [2.33e-9, 2.4e-9, 3.33e-9]}

   def general(kr, kc, taus):
       a = chain.TP / 1.5
       p = [-1.263 / (kr * a), complex(-1.149, 0.786) / (kc * a), complex(-1.149, -0.786) / (kc * a)]
       p += [-1.0 / x for x in taus]
       h = np.zeros_like(chain.t)
       for i, pi in enumerate(p):
           r = 1.0 / np.prod([pi - pj for j, pj in enumerate(p) if j != i])
           h = h + (r * np.exp(pi * chain.t)).real
       return h / h.max()

   def evaluate(kr, kc):
       out = {}
       for name, taus in CORNERS.items():
           h = general(kr, kc, taus)
           error = chain.tot(h) - chain.reference
           out[name] = (chain.peak(h), error)
       return out

   def show(label, kr, kc):
       print(f"{label}  k_real={kr:.3f} k_pair={kc:.3f}")
       for name, (pk, error) in evaluate(kr, kc).items():
           print(f"   {name:5s} peak={pk*1e9:6.2f} ns  tot_err " +
                 " ".join(f"{e*1e9:+.2f}" for e in error) +
                 f"  worst={max(abs(error))*1e9:.2f} ns")

   if __name__ == "__main__":
       show("no predistortion", 1.0, 1.0)

       # one scale, best ToT over the three corners
       best = None
       for k in np.arange(0.80, 1.01, 0.005):
           result = evaluate(k, k)
           worst = max(max(abs(e)) for _, e in result.values())
           peakmax = max(p for p, _ in result.values())
           if best is None or worst < best[0]:
               best = (worst, k, peakmax)
       show("one scale, least ToT error", best[1], best[1])

       # one scale, slow peak at 28 ns
       k28 = chain.k_for_peak(CORNERS["slow"], 28e-9)
       show("one scale, slow peak 28 ns", k28, k28)

       # two scales, least worst ToT error with every peak at most 28 ns
       best = None
       for kr in np.arange(0.60, 1.21, 0.02):
           for kc in np.arange(0.60, 1.01, 0.01):
               result = evaluate(kr, kc)
               peakmax = max(p for p, _ in result.values())
               if peakmax > 28e-9:
                   continue
               worst = max(max(abs(e)) for _, e in result.values())
               if best is None or worst < best[0]:
                   best = (worst, kr, kc)
       if best:
           show("two scales, peak at most 28 ns", best[1], best[2])

The script below scales the three poles together and finds, for each sum, the one
predistortion scale with the least ToT error that keeps every peak inside 22 to 28 ns.

.. code-block:: text

   # budget.py   largest amplifier pole sum that lets both rows close
   import numpy as np
   import chain
   import cases

   base = dict(cases.CORNERS)
   print("two poles only (CSA 2.8, A3 4.0):", f"{chain.peak(chain.response(1.0, [2.8e-9, 4.0e-9]))*1e9:.2f} ns")
   print("CSA alone 2.8:", f"{chain.peak(chain.response(1.0, [2.8e-9]))*1e9:.2f} ns")
   for f in [0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8]:
       cases.CORNERS = {name: [x * f for x in taus] for name, taus in base.items()}
       best = None
       for k in np.arange(0.80, 1.01, 0.0025):
           result = cases.evaluate(k, k)
           peaks = [p for p, _ in result.values()]
           if max(peaks) > 28e-9 or min(peaks) < 22e-9:
               continue
           worst = max(max(abs(e)) for _, e in result.values())
           if best is None or worst < best[0]:
               best = (worst, k, max(peaks))
       total = sum(cases.CORNERS["tt"]) * 1e9
       if best:
           print(f"pole sum at tt {total:5.2f} ns: k={best[1]:.4f} worst ToT {best[0]*1e9:.2f} ns, slow peak {best[2]*1e9:.2f} ns")
       else:
           print(f"pole sum at tt {total:5.2f} ns: no single scale keeps every peak in 22..28 ns")

6 Mismatch across reset
=======================

The deck below is run as mmreset_optseed.sp with SEED = 11 and as mmreset_optseed12.sp
with SEED = 12. Without the ``.option seed`` line it is mmreset.sp, and with the
``tt_mm`` library changed to ``tt`` it is the run without mismatch.

.. code-block:: text

   * mmreset: does plain ngspice redraw mismatch at reset
   .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
   .param vgate=0.9
   .option seed=SEED

   XM1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
   Vd d 0 1.0
   Vg g 0 {vgate}

   .control
   setseed 11
   op
   let idr = -i(vd)*1e6
   echo "first run   id = $&idr uA"
   op
   let idr = -i(vd)*1e6
   echo "second op   id = $&idr uA"
   reset
   op
   let idr = -i(vd)*1e6
   echo "after reset id = $&idr uA"
   alterparam vgate=0.9
   reset
   op
   let idr = -i(vd)*1e6
   echo "after alterparam and reset id = $&idr uA"
   alterparam vgate=0.9
   reset
   op
   let idr = -i(vd)*1e6
   echo "after second alterparam and reset id = $&idr uA"
   setseed 11
   alterparam vgate=0.9
   reset
   op
   let idr = -i(vd)*1e6
   echo "after setseed 11, alterparam and reset id = $&idr uA"
   .endc
   .end

7 Mismatch across reset under the sign-off tool
===============================================

The deck below was given to ``signoff sim CONFIG mm --corner tt --schematic
--samples 3`` through a configuration that lists the csa cell and this deck as the
bench ``mm``. Each sample printed the same input level three times.

.. code-block:: text

   * mismatch kept across reset
   xdut in out ibias ioff vcasn vcasp vdd vss csa
   vvdd vdd 0 {vdd}
   vvss vss 0 0
   ibias ibias 0 31.15u
   ioff 0 ioff 0.5388u
   vcasn vcasn 0 1.428
   vcasp vcasp 0 {vdd-1.674}
   .param scale=1
   .control
   op
   let first = v(in)
   echo "in_first = $&first"
   reset
   op
   let second = v(in)
   echo "in_second = $&second"
   alterparam scale=2
   reset
   op
   let third = v(in)
   echo "in_third = $&third"
   .endc
   .end
