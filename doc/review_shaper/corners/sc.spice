* models of review corner sc
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include "models/continuous/parameters_fet_ss.spice"
.include "models/continuous/parameters_res_high.spice"
.include "models/continuous/parameters_cap_high.spice"
.include "models/continuous/models_global.spice"
.include "corners/../fet5v.spice"
.include "models/continuous/models_resistors.spice"
.include "models/continuous/models_capacitors.spice"
.include "models/rescap/res_high__cap_high.spice"
.temp -40
.param vdd=3.0 ratio=0.967 cscale=1.115
.nodeset v(in)=0.978 v(cout)=1.4 v(out)=1.4 v(hold)=1.139 v(holdc)=1.139

* trim emulated: pole resistors at their nominal value over the MIM factor
.param weff=0.634 rhead={188.2*sw_poly_head_res/(weff+1.41)}
.param lrf={0.0592+(17946.9/cscale-2*rhead)*weff/sw_sky130_fd_pr__res_xhigh_po_rs}
.param lsk={0.0592+(15013.2/cscale-2*rhead)*weff/sw_sky130_fd_pr__res_xhigh_po_rs}
