# Recorded trim bench sessions

Each log is the output of one ngspice session of `benches/trim.sp` at tt without mismatch, standard output followed by standard error as `benches/trim.py` reads them. In each session one operating point was forced off its normal solution. The deck was copied and `optran` lines were placed around that point's `op`, and the line `optran 1 1 1 0 10u 0` after the `op` restores the deck's own setting.

The logs are listed below.

| Log | Deck | Point | Line before the `op` | Result | ngspice exit |
|---|---|---|---|---|---|
| `failed_op.log` | normal mode only | `cold_n` | `optran 1 0 0 0 10u 0` | gmin and source stepping off, so the operating point fails and `op_cold_n_solved` reads 0 | 0 |
| `dead_reference.log` | normal mode only | `cold_p` | `optran 1 0 0 100n 10u 10u` | the transient fall-back runs with the supply ramped over its 10 us, and `op_cold_p_tref_ratio` reads 0.262 | 0 |
| `failed_op_lp.log` | both modes | `cold_n_lp` | `optran 1 0 0 0 10u 0` | the operating point fails and `op_cold_n_lp_solved` reads 0 | 0 |
| `dead_reference_lp.log` | both modes | `cold_p_lp` | `optran 1 0 0 100n 10u 10u` | the ramped fall-back leaves `op_cold_p_lp_tref_ratio` at 0.517 | 0 |
| `failed_mid_lp.log` | both modes | `mid_p_lp` | `optran 1 0 0 0 10u 0` | the mid-code point fails, the trim routine refuses `vos_p_lp_mv = -1e+09`, and the session ends at `source codes.cir` | 1 |
| `failed_first_lp.log` | low-power correction | `first_n_lp` | `optran 1 0 0 0 10u 0` | the first-pass point fails, the correction refuses `trimmed_n_lp_mv = -1e+09`, and the session ends at `source` of `corrected.cir` | 1 |

The first two logs come from the deck before the low-power mode was added. They ran on the schematic blocks with the extracted input core, and they hold none of the 24 points that the low-power mode added, so the bench must report those as missing as well. The next three logs ran on the schematic of every block, because the drawn core has no `lp` port yet. The first five logs predate the low-power correction and lack its two points (`first_n_lp` and `first_p_lp`), which the bench also reports as missing.

The last log ran on the schematic of every block, from a scratch folder whose path appears in the `source` error. Its nominal offsets leave both first low-power codes at 16, so the refusal comes from the range check on the preset offset rather than from the sample step.

The dead-reference logs show the hazard that the point checks guard against. The fall-back returns a point with the output within 0.02 mV of VDDA/2, while the trim reference, which sets the unit current of both DACs, carries a quarter to a half of its current.

The logs keep only the lines that the wrapper reads: every `name = value` line, the analysis notes, and the error and fall-back notes of standard error. The node-voltage dumps, the model-scale notes, the gmin-stepping notes and the notes on the dc value of `vcm` were removed.
