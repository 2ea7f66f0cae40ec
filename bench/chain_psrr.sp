* chain supply rejection bench
* ---------------------------------------------------------------------------
* chain_psrr.sp   supply rejection of csa and shaper together
* ---------------------------------------------------------------------------

* The corner's models, .temp and the parameter vdd come from signoff or
* from a wrapper deck, and so do the cells csa and shaper.

xcsa     in    cout  ibias hold vcasn vcasp vdd vss csa
xshaper  cout  out   vref  iamp iblh  hold  vdd vss shaper

vvdd     vdd   0     dc {vdd} ac 1

.include bench/chain_supply.inc

.control

* ---------------------------------------------------------------------------
* Ripple on VDD against ripple at the output
* ---------------------------------------------------------------------------

* psrr_db is the figure at 1 MHz, the others show the slope around it.
* An output with no ripple at all gives no figure, because its rejection
* is not a number.
save v(vdd) v(out)
foreach frequency 1meg 10k 100k 10meg 40meg
  ac lin 1 $frequency $frequency
  set run = $curplot
  let supply_ripple = mag(v(vdd))
  let output_ripple = mag(v(out))
  setplot const
  let supply_ripple = {$run}.supply_ripple
  let output_ripple = {$run}.output_ripple
  destroy $run
  let rejection = 0
  if output_ripple gt 0
    let rejection = 20 * log10(supply_ripple / output_ripple)
  else
    echo "Error: no output ripple at $frequency"
    let setup_ok = 0
  end
  let psrr_{$frequency}_db = rejection
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

setplot const
if setup_ok gt 0
  let psrr_db = psrr_1meg_db
  print psrr_db psrr_10k_db psrr_100k_db psrr_10meg_db psrr_40meg_db
else
  echo "Error: chain_psrr gives no figures"
end
.endc
