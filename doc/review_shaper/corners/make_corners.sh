#!/bin/sh
# ---------------------------------------------------------------------------
# make_corners.sh   model headers of the review corners
# ---------------------------------------------------------------------------
kit=$PDK_ROOT/sky130A/libs.tech/combined
here=$(cd "$(dirname "$0")" && pwd)

# name process res cap temp vdd bias-ratio mim-factor
while read name process res cap temp vdd ratio cscale hold0 in0; do
  files_res=$res; files_cap=$cap
  [ "$res" = typical ] && files_res=nom
  [ "$cap" = typical ] && files_cap=nom
  cat > "$here/$name.spice" <<END
* models of review corner $name
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include "$kit/continuous/parameters_fet_$process.spice"
.include "$kit/continuous/parameters_res_$files_res.spice"
.include "$kit/continuous/parameters_cap_$files_cap.spice"
.include "$kit/continuous/models_global.spice"
.include "$here/../fet5v.spice"
.include "$kit/continuous/models_resistors.spice"
.include "$kit/continuous/models_capacitors.spice"
.include "$kit/rescap/res_${res}__cap_${cap}.spice"
.temp $temp
.param vdd=$vdd ratio=$ratio cscale=$cscale
.nodeset v(in)=$in0 v(cout)=1.4 v(out)=1.4 v(hold)=$hold0 v(holdc)=$hold0

* trim emulated: pole resistors at their nominal value over the MIM factor
.param weff=0.634 rhead={188.2*sw_poly_head_res/(weff+1.41)}
.param lrf={0.0592+(17946.9/cscale-2*rhead)*weff/sw_sky130_fd_pr__res_xhigh_po_rs}
.param lsk={0.0592+(15013.2/cscale-2*rhead)*weff/sw_sky130_fd_pr__res_xhigh_po_rs}
END
done <<LIST
tt tt typical typical 27 3.3 1.0 1.0 1.094 0.848
ss ss high high 85 3.0 0.816 1.115 1.143 0.803
ff ff low low -40 3.6 1.258 0.89 1.065 0.890
sc ss high high -40 3.0 0.967 1.115 1.139 0.978
fh ff low low 85 3.0 1.060 0.89 1.047 0.731
tt3 tt typical typical 27 3.0 1.0 1.0 1.094 0.848
fh36 ff low low 85 3.6 1.060 0.89 1.047 0.731
ssp ss high high 85 3.0 0.816 1.1313 1.143 0.803
ss36p ss high high 85 3.6 0.816 1.1313 1.143 0.803
ss33p ss high high 85 3.3 0.816 1.1313 1.143 0.803
ffp ff low low -40 3.6 1.258 0.8775 1.065 0.890
scp ss high high -40 3.0 0.967 1.1313 1.139 0.978
fhp ff low low 85 3.0 1.060 0.8775 1.047 0.731
ss36 ss high high 85 3.6 0.816 1.115 1.143 0.803
LIST
