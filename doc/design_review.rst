========================================
BOARAIL opamp_rrio: design review record
========================================

1. Findings
===========

The plan of the amplifier was reviewed against the specification before design work started, and a second set of cases was raised later from the plan alone. The findings F1 to F10 were raised on the first cut of the whole circuit, run at the five corners and at seven crossings. G1 to G4 were raised on the evidence of the signed-off build, with its core drawn, H1 to H5 in the review of the plan's later work, and E1, E2, J3, J6 and J7 in the review of the evidence repairs and the plan's modes. The table below keeps each finding with its failing case, its severity, the fix taken, and the test or run that covers it. A finding marked pending has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The square-law 1:3 handover peak is +15.5 % in gm, and moderate inversion with the ``sf`` mobility skew raises it towards +23 %, beyond the +/-20 % UGF limit.
     - Serious
     - Input pairs at L = 2 um with split source degeneration (about 2.9 kOhm a side), NMOS pair in an isolated p-well with its body at the common source, peak budgeted as the main term. Since G1 the pairs run in strong inversion with 0.58 kOhm a side.
     - ``ugf_flatness`` at five corners with the common mode in steps under 20 mV. Since the core was drawn the row simulates its extraction (clean-clone CI run of commit f49fe2d).
   * - R2
     - A follower at 0 V or VDDA rails its output into 50 kOhm to VDDA/2, so every small-signal row would read a railed stage.
     - Serious
     - One fixture for ``ac_cm``, ``idd`` and ``trim``: a source of (V_CM - VDDA/2) in the feedback path holds the output at VDDA/2, and the loop is broken for AC with 1 GH and 1 F.
     - Each of those benches prints ``out_dev_mv`` and withholds its figures when the output strays by more than 50 mV.
   * - R3
     - At ``ss``, -40 C, 3.0 V both current switches conduct, the loop through the two 1:3 mirrors has a gain up to 9, and the tail currents latch.
     - Serious
     - Switch references from rail-referred replicas of the switches, the supply guard on the PMOS-switch gate, and a cross inhibit that lifts the PMOS-switch gate whenever the NMOS switch conducts (design notes, section 2).
     - Project rows ``no_latch`` and ``no_switch_overlap`` at every corner, and ``ugf_flatness`` at ``ss_cold``.
   * - R4
     - A dead bias gives a follower error of 0 mV when the input sits at VDDA/2.
     - Serious
     - The start-up bench ramps followers at VDDA/4 and 3 VDDA/4 and prints the bias-resistor voltage.
     - ``startup`` at every corner, and the planted fault ``no_startup``, which fails it at ``ss_cold``.
   * - R5
     - The phase-margin budget did not close at ``ff_hot`` with Rz = 1/gm2.
     - Serious
     - Rz of about 3.9 kOhm in ``res_high_po`` (left-half-plane zero), gm2 about 1.1 mS, folding and mirror poles above 5 UGF. Since G1 and H5, Cc is about 2.2 pF and Rz about 5.1 kOhm (l = 15 um), and the larger top mirror has its pole nearer the UGF.
     - ``phase_margin`` at five corners, and the crossings recorded in ``doc/crossings.md`` (lowest 65.6 deg at ``sf_cold_3v6``).
   * - R6
     - A configuration of kind models has no DRC, LVS or extraction.
     - Serious
     - The drawn input stage gets its own configuration of kind analog.
     - ``signoff run signoff/input_core.toml`` in CI: DRC in KLayout and Magic, LVS, capacitance extraction, the row ``core_gm_flatness`` and the planted layout fault ``mirror_copy_on_unit``, which fails LVS. Every row of ``signoff/opamp_rrio.toml`` simulates the extracted core (clean-clone CI run of commit f49fe2d, ``SIGNOFF PASS`` on both configurations).
   * - R7
     - The trim span was one step short on the positive side.
     - Minor
     - 0.65 mV nominal steps, span -10.4 mV to +9.75 mV.
     - The trim bench prints both nominal steps, and the trim routine's tests cover the span edges.
   * - R8
     - 3.6 MHz less 17 % misses the 3 MHz limit.
     - Minor
     - About 5.5 MHz at tt mid-supply, 5.1 MHz since G1.
     - ``ugf_min`` at five corners.
   * - R9
     - The supply-current budget left out branches and the load current at a rail.
     - Minor
     - Quiescent current taken with the output held at VDDA/2, worst of three common modes.
     - ``supply_current``.
   * - R10
     - The skewed corners are the reverse of their labels in this kit.
     - Minor
     - Corners are named by their effect, the gm/ID script notes the skew.
     - The crossings run recorded in ``doc/crossings.md``.
   * - R11
     - Several model loads per mismatch sample could exceed the CI time.
     - Minor
     - One ngspice session per sample, codes through ``shell`` and ``source``, operating points and one DC sweep only.
     - CI run time, recorded in the README.
   * - S1
     - At 3.0 V and 125 C the switch centres are closer than the overlap rule at fast process, and a guard that acts at 3.0 V halves the UGF at the VDDA end.
     - Serious
     - Pairs and switches at L = 2 um near gm/ID = 10, switch references that follow each rail, the cross inhibit, and a guard trip below 3.0 V at every corner. Since G1 the pairs run in strong inversion and the headroom row holds the switches apart.
     - Project row ``ugf_flatness_3v0``, ``ac_cm`` at 3.0 V at tt and ``ff_hot`` (the other corners run at 3.0 V already). It read 18.2 % at ``ff_hot`` at 3.0 V in the clean-clone CI run of commit f49fe2d, and 18.2 % at the crossing ``ff_hot_3v0``.
   * - S2
     - The trim bench used each sample's own DAC step, which a part on a tester does not have.
     - Serious
     - The bench measures one nominal step per DAC with mismatch switched off in the same session and passes it to the trim routine for every sample. The DAC gain error then counts against the 0.5 mV limit.
     - ``offset_trimmed`` over 30 samples.
   * - F1
     - A 1 mV step on one top-mirror device moved the offset by 3.93 mV at VDDA, and the first cut's worst sample needed -11.2 mV, outside the trim span.
     - Serious
     - Top mirror at 200/1.5 with 3.16 kOhm of ``res_high_po_5p73`` degeneration a side (0.32 V at ``ff_hot``), fold sources degenerated by 6 kOhm, pairs at twice their area. ``make offset-budget`` gives a sigma of 1.53 mV, 1.55 mV and 1.73 mV at 0 V, VDDA/2 and VDDA, of which the top mirror is 1.14 mV at most (design notes, section 28). Since H5 the top mirror is 300/2.25, and the sigma is as given there.
     - ``offset_untrimmed`` and ``offset_trimmed`` over 30 samples, ``make offset-budget`` outside CI.
   * - F2
     - A unit current copied from the pair gives a trim step that follows the overdrive, +46 % at 125 C.
     - Serious
     - New block ``trim_reference``, a current-mode bandgap on ``pnp_05v5`` giving V0/R with V0 within 1 % from -40 C to 125 C, and push-pull DACs into each pair's source degeneration.
     - ``offset_over_temperature`` over 30 samples and the project row ``trim_step_drift``.
   * - F3
     - One narrow degeneration cell a side adds about 2.5 mV of offset that follows the drain current over temperature.
     - Serious
     - Four ``res_high_po_5p73`` cells of l = 36 um a side, written in common-centroid order. Their share is 0.07 mV at either end in ``make offset-budget``. Since G1 the cells are l = 9 um, and their share is 0.04 mV.
     - ``offset_untrimmed`` and ``offset_over_temperature``.
   * - F4
     - The push-pull step is 2 n I R_deg, so a unit sized from I R_deg gives steps of about 0.97 mV.
     - Serious
     - The unit is sized from the simulated step by one value, ``segment_length`` of ``trim_reference``. The step error of one sample was 0.92 % (NMOS pair) and 1.24 % (PMOS pair) sigma over 25 seeds of ``benches/blocks/trim_block_mismatch.sp``, at most 2.1 % and 3.8 %, in ``make blocks`` on the design of commit 7ee6678 with the DAC units and trim reference of design note 40.
     - The trim bench's nominal steps, ``trim_step_drift``, and ``make blocks`` outside CI.
   * - F5
     - The ``ac_cm`` fixture railed at 12 of 153 points at ``ss_cold``, and its 50 mV check read another solve than the AC analysis.
     - Serious
     - Continuation from mid-supply with dead-zone seed clamps, and the output level read from the AC analysis's own operating point (design notes, sections 14 and 15).
     - ``ugf_flatness``, ``ugf_min``, ``phase_margin`` and ``dc_gain`` with a figure at every corner.
   * - F6
     - A rail-to-rail follower step settled in 2.2 us at tt and moved again 2 us later.
     - Serious
     - The pair-current replicas that fed the DACs were the slow node (design notes, section 16). They were removed, and the DACs take a static current from ``trim_reference``.
     - Project row ``large_step`` at every corner.
   * - F7
     - The DC gain read 75.1 dB at ``ff_hot``.
     - Minor
     - Degenerated fold sources, wider cascodes and a degenerated top mirror raise the first-stage output resistance.
     - ``dc_gain`` at every corner.
   * - F8
     - With +/-12 % of step drift the temperature budget closed at 2.05 mV.
     - Minor
     - The step is held within +/-10 % of its 27 C value.
     - Project row ``trim_step_drift``.
   * - F9
     - Generic ``res_high_po`` at w = 1 um has no drawn counterpart.
     - Minor
     - Every resistor of ``input_core`` is a ``res_high_po_5p73`` cell.
     - LVS of ``input_core`` in ``signoff run signoff/input_core.toml``, which matches every resistor as a ``res_high_po_5p73`` cell (clean-clone CI run of commit f49fe2d, ``SIGNOFF PASS`` on both configurations).
   * - F10
     - A dead trim reference leaves the follower error unchanged at mid code.
     - Minor
     - The start-up bench prints the reference current after the ramp over its operating-point value.
     - Project row ``trim_reference_start`` at every corner, and the planted fault ``trim_reference_no_startup``.
   * - G1
     - The input pairs ran near weak inversion (gm/ID 17.8 /V NMOS and 16.6 /V PMOS at 27 C, 22.7 /V and 19.0 /V at -40 C), so four times the tail current gave about three times the gm, and 2.6 kOhm of source degeneration held the end plateaus within the UGF limit with 1.6 points of margin at ``ff_hot``.
     - Serious
     - Pairs resized from the gm/ID table at L = 8 um to 13.6/8.2 (NMOS) and 33/7 (PMOS), degeneration cut to 0.58 kOhm a side, Miller capacitor cut to 2.2 pF, switch references moved towards the rails, trim DAC units and trim reference rescaled for the same step, core redrawn (design notes, sections 39 and 40).
     - Project rows ``pair_gmid`` and ``pair_gmid_p`` (gm/ID at most 10 /V at every corner) and ``stage_headroom`` (at most 2.75 V at ``ss_cold``) from ``benches/pair_op.sp`` on the extracted core, with ``ugf_flatness`` and ``core_gm_flatness``. In the sign-off run of design note 44 they read 9.51 /V and 9.67 /V at ``ss_cold`` (7.34 /V and 7.96 /V at tt) and 2.726 V, with ``ugf_flatness`` at 18.6 % (``fs_hot``) and ``core_gm_flatness`` at 19.5 % (``ss_cold``). The aim of 15 % is listed in ``signoff/pending``, and so are the pair rows at the crossings, where the tail current follows the resistor corner (``doc/crossings.md``, section 5).
   * - G2
     - The model bench fitted Cc so that the model's loop crossed unity at the transistors' mid-supply UGF from the same run that judged it, and solved the pair gm exactly at the three common modes compared, so a wrong Cc in the netlist moved both sides and ``model_agreement`` could not fail.
     - Serious
     - Every parameter from block benches at the bench's corner: the pair gm by a least-squares fit over the whole common-mode sweep of ``input_core`` with its loads, r1 and c1 from the admittance at x, Cc, Rz, gm2 and r2 from the output stage with its compensation network. The macro's loop feeds no parameter (design notes, section 36).
     - ``model_agreement`` at five corners, worst 6.07 % at ``ff_hot`` in ``make test`` on a fresh clone of commit 3632121. The planted fault ``model_miller_to_ground`` fails it with 83 % to 125 % in the same run. A halved MIM area in a copied netlist moved the fitted Cc from 3.735 pF to 1.877 pF (stage bench run alone).
   * - G3
     - The trim bench's operating points had no guard against ngspice's silent fall-back to a transient, which can leave the trim reference without current, so the held codes do nothing and -40 C and 125 C read the untrimmed offset. ``meas`` results were not preset, and the CMRR span was floored at 1 uV.
     - Serious
     - The fall-back is off, every point prints whether it solved, its output shift and the trim reference's current over its nominal value, and ``benches/trim.py`` prints no figure when a point is missing, unsolved, more than 50 mV off or outside 0.9 to 1.1 of the reference. It prints ``op_failed`` and ``tref_ratio_min``. Every ``meas`` is preset and no figure is floored. ``idd`` and every other deck that reads an operating point or a measure follow the same pattern (design notes, section 34).
     - Tests of the wrapper on two recorded sessions in ``tests/cases/trim_bench`` (a failed point, and a point reached by the fall-back with the reference at 0.262 of its current), both refused. In ``make test`` on a fresh clone of commit 3632121, ``op_failed`` read 0 in all 31 trim runs and ``tref_ratio_min`` 0.984 at the lowest.
   * - G4
     - The datasheet lacked the figures that microcontroller users compare: noise density, supply rejection, slew rate, short-circuit current, recovery from an ADC sampling capacitor, power-down and the macro's area.
     - Minor
     - Characterization benches in ``benches/characterize/``, plain decks run by ``make characterize`` outside CI, with an area estimate from ``benches/characterize/area.py``. ``doc/characterization.md`` gives every figure for the class-A stage and for the class-AB stage that replaced it, each with its run, and the datasheet states them. The follower distortion became a sign-off row (``follower_thd``). There is no power-down pin yet, so the datasheet states no off current.
     - ``doc/characterization.md`` and the datasheet's section 7, each figure naming its run.
   * - H1
     - Holding gm/ID at 10 /V at a quarter of the current needs W/L of about 0.48 at -40 C, which doubles the normal-mode overdrive, so the two switches would overlap at 3.0 V ``ss_cold``.
     - Serious
     - The pairs keep their normal-mode sizes. In low-power mode each tail mirror loses part of its copies instead, the PMOS mirror a whole copy (1:2.33) and the NMOS mirror half of one (1:2.92), the ratios that put the end plateaus nearest mid-supply (design notes, section 54).
     - ``stage_headroom`` at ``ss_cold``, ``ugf_flatness`` and ``ugf_flatness_lp`` at every corner, ``core_gm_flatness`` on the core, in the sign-off run of design note 60.
   * - H2
     - The class-AB gates sit inside the summing circuit's stacks at ``ff_hot``: with the output devices near threshold, xn idles about 0.69 V above ground and xp 0.75 V below VDDA, and the output branch's bottom cascode read V_DS - V_Dsat = -0.17 V there, with ``dc_gain`` at 30.5 dB.
     - Serious
     - Fold sources 216/2 over 3 kOhm a side (half the degeneration drop, four times the area), wider output-branch cascodes (72/1 and 180/1), cascode bias stacks that hold the fold source and the top mirror just clear of triode, and output devices at L = 0.8 um for the second stage's gain. The control holds the idle device at about 0.85 of its quiescent current while the other drives (design notes, section 49).
     - Project rows ``output_cascode_margin`` (every corner) and ``output_cascode_margin_3v0`` (3.0 V ``ff_hot``) from ``benches/output_op.sp``, which reads the cascodes from replicas of the drawn fingers with the follower output at 0.15 V and at VDDA - 0.15 V, and ``dc_gain`` at every corner on the extracted core.
   * - H3
     - At a quarter of the current the UGF halves while gm2 falls more, Rz set for the normal gm2 moves the zero out and the folding and mirror poles fall, for about 28 deg to 47 deg of phase margin.
     - Serious
     - The output stage runs at half its current in low-power mode, Rz is three times longer, 15 % of each Miller capacitor is switched out, and the cascode bias and the summing circuit's degeneration scale with the mode so the folding nodes stay clear of triode (design notes, section 54).
     - ``phase_margin_lp``, ``dc_gain_lp`` and ``ugf_min_lp`` at every corner on the extracted core, in the sign-off run of design note 60.
   * - H4
     - One set of trim codes cannot hold 0.5 mV in both modes, because each sample's offset moves between modes.
     - Serious
     - The trim bench measures both modes in one session per sample and the routine returns four codes. The low-power codes get one correction pass from the sample's own step (design notes, section 56).
     - ``offset_trimmed_lp`` and ``offset_over_temperature_lp`` over 30 samples, the mode-change rows with the codes switched with ``lp``, and the stretch rows ``offset_other_codes`` and ``offset_other_codes_lp``, which print the offset with the other mode's codes (sign-off run of design note 60).
   * - H5
     - With the pair gm about halved, the summing circuit's offset shares double, and the untrimmed sigma would pass 2.6 mV at VDDA, beyond what keeps the worst of 30 samples inside the trim span's shorter side of 9.75 mV.
     - Serious
     - Top mirror redrawn at 300/2.25 (same W/L, 2.25 times the area) instead of more degeneration, which would take headroom from the output branch. ``make offset-budget`` on the resized pairs gave 3.15 mV at VDDA before and 2.26 mV, 2.10 mV and 2.56 mV at 0 V, VDDA/2 and VDDA after (design notes, section 41).
     - ``offset_untrimmed``, ``offset_trimmed`` and ``offset_over_temperature`` over 30 samples, and ``make offset-budget`` outside CI. The untrimmed offset reached 5.99 mV over the 30 samples in the run of design note 44, inside the trim span, and ``offset_trimmed`` read 0.404 mV.
   * - J3
     - Scaling the multiplier's output ratios leaves the multiplier and ``input_bias`` at full current, and switching Rb alone still gave about 101 uA to 103 uA with the guard string unscaled.
     - Serious
     - Rb is switched, the guard string is scaled with ``lp``, and the trim DACs were redesigned as sign-magnitude DACs with gated cells, which cut the trim path from 67 uA to 7 uA in both modes (design notes, sections 54 and 55).
     - ``supply_current_lp`` from a transient at tt, and ``supply_blocks_lp``, whose bench ``benches/idd_blocks.sp`` prints every block's own supply current (sign-off run of design note 60).
   * - J6
     - The summing circuit's share of the offset doubles in low-power mode, so the untrimmed sigma could reach 4.9 mV and the worst of 30 samples fall outside the trim span.
     - Minor
     - The fold, fold-reference and top-mirror degeneration is four times longer in low-power mode, with the cascode bias alike (design notes, section 54).
     - ``offset_untrimmed_sigma_n``, ``offset_untrimmed_sigma_p``, ``offset_untrimmed_sigma_n_lp`` and ``offset_untrimmed_sigma_p_lp``, the sigma over 30 samples at each end in each mode, at most 2.6 mV (sign-off run of design note 60).
   * - J7
     - An NMOS Rz switch on the PMOS-gate side has about 1.15 V of gate drive against 1.56 V of threshold at ``ss_cold`` and 3.0 V, and stays open.
     - Minor
     - The switches on the xp side are PMOS (gate ``lp``), those on the xn side NMOS (gate ``lpb``). The PMOS Rz switch is 40/0.5 um, about 0.24 kOhm at tt, and the fixed Rz segment is shortened by its on-resistance.
     - ``phase_margin`` and ``phase_margin_lp`` at ``ss_cold`` on the extracted core (sign-off run of design note 60).
   * - E1
     - The model bench carried its own Levenberg-Marquardt solver.
     - Minor
     - ``scipy.optimize.least_squares`` with bounds, SciPy pinned in ``requirements.txt`` (design notes, section 57).
     - The model bench's tests and ``model_agreement`` and ``model_agreement_lp`` at every corner (sign-off run of design note 60).
   * - E2
     - The model's records, defaults and plots predated its block-bench parameters.
     - Minor
     - The model's defaults in both modes are the fitted values of the model bench at tt, with the command named in the model file, and the records and plots are redrawn from the sign-off run of design note 60.
     - ``doc/records.md`` and the datasheet's plots, each naming its run.
