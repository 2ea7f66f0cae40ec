* aggressor bench at a finer step and a tighter tolerance
* ---------------------------------------------------------------------------
* aggressor_fine.sp   chain_aggressor at 10 ps and reltol 1e-6
* ---------------------------------------------------------------------------

.include bench/chain_aggressor.sp

.param sample   = 10p
.param max_step = 10p
.options reltol=1e-6
