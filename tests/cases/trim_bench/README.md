# Recorded trim bench sessions

Each log is the output of one ngspice session of `benches/trim.sp` at tt without mismatch, standard output followed by standard error as `benches/trim.py` reads them. The sessions ran on the schematic blocks with the extracted input core, and ngspice exited with 0 in both.

The deck was copied and one operating point was forced off its normal solution by `optran` lines placed around its `op` in the loop over the held codes. The line `optran 1 1 1 0 10u 0` after the `op` restores the deck's own setting.

| Log | Point | Line before the `op` | Result |
|---|---|---|---|
| `failed_op.log` | `cold_n` | `optran 1 0 0 0 10u 0` | gmin and source stepping off, so the operating point fails and `op_cold_n_solved` reads 0 |
| `dead_reference.log` | `cold_p` | `optran 1 0 0 100n 10u 10u` | the transient fall-back runs with the supply ramped over its 10 us, and `op_cold_p_tref_ratio` reads 0.262 |

The second log shows the hazard that the point checks guard against. The fall-back returns a point with the output 0.011 mV from VDDA/2, while the trim reference has not started and the held codes have no effect.

The logs keep only the lines that the wrapper reads: every `name = value` line, the analysis notes, and the error and fall-back notes of standard error. The node-voltage dumps, the model-scale notes and the gmin-stepping notes were removed.
