* junction and gate currents on the hold node
.include "corner.spice"
.include "decks/bench.inc"
Vbrk holdc hold dc 0

.control
set numdgt=6
op
let bp2_ibd = @m.xsh.xmbp2.msky130_fd_pr__pfet_g5v0d10v5[ibd]
let bl2_ibd = @m.xsh.xmbl2.msky130_fd_pr__nfet_g5v0d10v5[ibd]
let os_ig   = @m.xcsa.xmos.msky130_fd_pr__nfet_g5v0d10v5[igb]
let bp2_id  = @m.xsh.xmbp2.msky130_fd_pr__pfet_g5v0d10v5[id]
let bl2_id  = @m.xsh.xmbl2.msky130_fd_pr__nfet_g5v0d10v5[id]
let gm_bp2  = @m.xsh.xmbp2.msky130_fd_pr__pfet_g5v0d10v5[gm]
let offset_mv = 1e3*(v(out)-v(vref))
print bp2_ibd bl2_ibd os_ig bp2_id bl2_id gm_bp2 offset_mv v(hold)
.endc
.end
