# Review runs of the changed channel

The decks in `decks/` run the committed csa, shaper and amp netlists with bench bias sources
(`decks/bench.inc`). `cells/` holds copies of those netlists whose pole resistors take a length
from the corner header, so that the trim is emulated as R = nominal / MIM factor, and a copy with
the holder on its own supply pin. `corners/make_corners.sh` writes the headers. The factor is the
area-only MIM factor (1.115, 0.89) in `ss`, `ff`, `sc`, `fh`, and the Sallen-Key plates' own factor
(1.1313, 0.8775) in the corners ending in `p`.

The runs used are listed below.

| check | command | result file |
|---|---|---|
| operating point | `./run.sh op.sp CORNER` | `out/op_CORNER/deck.log` |
| holder loop gain | `./run.sh hloop.sp CORNER` | `out/hloop_CORNER/deck.log` |
| holder opened and swept | `./run.sh hsweep.sp CORNER` | `out/hsweep_CORNER/hsweep.data` |
| ToT curve | `./run2.sh tot.sp CORNER`, then `python3 calc/tot_read.py out/tot_CORNER` | |
| feed-through lobe | `python3 calc/lobe.py out/tot_CORNER`, `./run2.sh totover.sp ssp`, `python3 calc/tot_over.py out/totover_ssp` | |
| supply rejection | `./psrr_matrix.sh psrr.sp`, `./run2.sh psrrs.sp tt _amp` | `out/matrix_psrr_*`, `out/psrrs_*` |
| aggressor | `./run.sh aggr.sp CORNER`, `./run2.sh aggrs.sp tt _amp` | `out/aggr_*`, `out/aggrs_*` |
| holder offset, 10 seeds | `./mc_offset.sh tt` | `out/mc_tt_*` |
| rate shift | `./ratetot.sh tt r100k 1e-12 10e-6 1.5e-3 0.1073 1.397664` | `out/ratetot_tt_*` |
| start-up | `./startup.sh ss r1u 1e-6 25e-3`, `python3 calc/settle.py out/startup_ss_r1u 0.0898 1e-6` | |
| trim step | `./run.sh trimstep.sp tt` | `out/trimstep_tt` |
| hand figures | `python3 calc/hand.py`, `python3 calc/pole_split.py` | `calc/*.out` |
