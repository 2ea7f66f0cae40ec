* ---------------------------------------------------------------------------
* benchs.inc  bench with the csa, A2 and holder on their own supply pins
* ---------------------------------------------------------------------------
.include "cells/csa_t.spice"
.include "cells/shaperh_noccb_t.spice"
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 chgtol=1e-18 gminsteps=0

* supply
Vdd vdd 0 {vdd} ac {acmain}
Vdda vdda 0 {vdd} ac {acamp}
Vddh vddh 0 {vdd} ac {acholder}

* cells; the hold node is split so that a deck can break the holder loop
Xcsa in cout cib holdc vcasn vcasp vdd 0 csa
Xsh  cout out vref aib iblh hold vdda 0 vddh shaperh
Cdet  in  0 10p
Cload out 0 1p

* bias currents following the reference law of the corner
Icib cib  0   {14.55u*ratio}
Iaib vdd  aib {5u*ratio}
Iblh iblh 0   {10n*ratio}

* filtered references, as in the chain model
Vs_vref  vref_s  0   1.4
Rs_vref  vref_s  vref_r  100k
Rl_vref  vref_r  vref    100k
Cl_vref  vref    0       10p
Vs_vcasn vcasn_s 0   1.427
Rs_vcasn vcasn_s vcasn_r 100k
Rl_vcasn vcasn_r vcasn   100k
Cl_vcasn vcasn   0       10p
Vs_vcasp vcasp_s vdd -1.673
Rs_vcasp vcasp_s vcasp_r 100k
Rl_vcasp vcasp_r vcasp   100k
Cl_vcasp vcasp   vdd     10p


