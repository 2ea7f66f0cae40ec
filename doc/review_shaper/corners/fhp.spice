* models of review corner fhp
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include "models/continuous/parameters_fet_ff.spice"
.include "models/continuous/parameters_res_low.spice"
.include "models/continuous/parameters_cap_low.spice"
.include "models/continuous/models_global.spice"
.include "corners/../fet5v.spice"
.include "models/continuous/models_resistors.spice"
.include "models/continuous/models_capacitors.spice"
.include "models/rescap/res_low__cap_low.spice"
.temp 85
.param vdd=3.0 ratio=1.060 cscale=0.8775
.nodeset v(in)=0.731 v(cout)=1.4 v(out)=1.4 v(hold)=1.047 v(holdc)=1.047

* trim emulated: pole resistors at their nominal value over the MIM factor
.param weff=0.634 rhead={188.2*sw_poly_head_res/(weff+1.41)}
.param lrf={0.0592+(17946.9/cscale-2*rhead)*weff/sw_sky130_fd_pr__res_xhigh_po_rs}
.param lsk={0.0592+(15013.2/cscale-2*rhead)*weff/sw_sky130_fd_pr__res_xhigh_po_rs}
