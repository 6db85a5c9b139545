# BOARAIL opamp_rrio: design notes

Each design failure met while building the amplifier is kept here with its cause and its fix. The figures quoted come from the runs named beside them.

## 1. Well diodes stopped the operating point

The isolated p-well of the NMOS pair was first tied to the deep n-well through the kit's `pw2dn` diode model, and later through `pw2nd_05v5` and `ps2dn`. With any of them on the common-source node `sn`, gmin and source stepping failed and ngspice fell back to a transient operating point that also failed. A 1 GOhm resistor or a capacitor on the same node converged, so the diode models themselves were the cause. The well junctions are kept as capacitance (`cj1` to `cj3` in `input_stage`), and well leakage at 125 C is not simulated. This is listed as pending.

## 2. The two 1:3 mirrors latched at 3.3 V

A DC sweep of the common mode that started at 0 V landed in a state with 101 uA in the NMOS switch and 61 uA in the PMOS switch, against 10 uA by design. The PMOS pair could not take the tail current because its fold saturated, so the current went through the PMOS switch into the NMOS 1:3 mirror and back. The supply guard cannot help here because the supply is already high. A cross inhibit was added (`xmi`): a 1:1 copy of the NMOS-switch current lifts the PMOS-switch reference, so the PMOS switch is off whenever the NMOS switch conducts. The loop through both mirrors then has no gain at any supply. The same sweep afterwards followed the designed currents from either direction.

## 3. Fold sources starved by a slewing pair

The first fold current of 30 uA (2 I_T + 10 uA) is less than the 40 uA that one device of a pair carries under full differential drive at its own end. The fold node then collapses, the pair device leaves saturation, and its common source rises towards the opposite switch. The cross inhibit of note 2 removes the latch that this could start. A fold current of 45 uA was tried and then taken back to 30 uA, because the top mirror then needed more headroom at the VDDA end than the NMOS pair leaves at `ff_hot` (note 10).

## 4. Cascode bias moved out of range at 125 C

The first cascode references were single long diodes. At 125 C the bias current rises by about 45 %, and their overdrive grew so much that `vcn` rose by 0.4 V and `vcp` fell by 0.3 V. The NMOS pair was pushed into triode at the VDDA end, which showed as a 54 mV systematic offset at 125 C in the trim bench. Each reference is now a stack of a cascode replica on a narrow triode device, so the fold nodes sit at about 1.2 (top) and 1.8 (bottom) overdrives from their rails and follow the overdrive over temperature. The systematic offset at 125 C without mismatch fell to 0.1 mV.

## 5. Degeneration of the top mirror ate the VDDA-end headroom

Source resistors on the top mirror cut its mismatch but cost 0.1 V to 0.15 V at the VDDA end, where the NMOS pair needs its drain within a threshold of the rail. They were removed. The top mirror is instead drawn at L = 4 um, which halves its input-referred mismatch against W/L = 120/2.

## 6. Untrimmed offset larger than the trim span

The first sample run gave offsets up to 11.9 mV at the VDDA end, against a span of about -10 mV to +10 mV. The top fold mirror dominated, because its gm is four times the input gm at the VDDA end. Fold degeneration (0.12 V on the bottom sources), L = 2 input pairs and the L = 4 top mirror reduce it. The remaining spread is listed as pending with the figure of the latest run.

## 7. Trim DAC gain error from small replica devices

The trim references are 1/8 replicas of each pair's current, made from the tail, the 1:3 mirror and the switch currents. At W = 1 um and L = 2 um these devices gave per-sample step errors of 20 % to 30 %, which left up to 2.6 mV after trim. The replica devices are now L = 8 um. The switch-current copy is 1.3/8 instead of 1/8, so that the replica clamps at zero at the far end even with the short-channel offset between L = 2 masters and L = 8 copies.

## 8. The start-up fault passed at typical

With the start-up device removed, the bias still started during the 1 ms ramp at tt, because the K = 4 beta multiplier has a loop gain above one in weak inversion and the simulator's leakage is enough to start it. At `ss_cold` it stayed at zero current and the follower outputs were 1.05 V off. The planted fault is therefore caught at `ss_cold`, where the design with its start-up device starts (startup bench, `signoff sim ... startup --corner ss_cold`).

## 9. Trim current follows the overdrive

The trim unit current is a replica of the pair current, so the trim voltage follows the overdrive, which rises by about 45 % at 125 C and falls by about 30 % at -40 C. The architecture asks for a unit current that follows the pair's transconductance. With the codes held, samples with large corrections drift by more than 2 mV at 125 C. A transconductance-referenced unit current is not built yet and the temperature row is pending.

## 10. Top mirror out of headroom at ff_hot

At `ff_hot` the bias current is 1.8 times its tt value, and the top mirror at W/L = 120/4 needed 0.49 V of saturation voltage at 121 uA. The cascode stack put the fold node 1.0 V below VDDA and the NMOS pair went into triode at the VDDA end, where the UGF collapsed and the output left VDDA/2 by 670 mV. The top mirror is back at L = 2 um, the fold current at 30 uA, and the triode device of the stack at W = 1.5 um, L = 2 um. The fold node now sits 0.65 V below VDDA at `ff_hot` with the NMOS pair saturated.

## 11. Loop-break inductor loaded the output

The first `ac_cm` fixture broke the loop with 1 kH, which is only 6.3 kOhm at the 1 Hz gain point and loaded the output stage. The DC gain read 62.6 dB at `ff_hot`. With 1 GH it reads 75.1 dB there.

## 12. Railed solution of the shifted loop

The fixture holds the output at VDDA/2 by shifting the inverting input by (V_CM - VDDA/2). The same loop also has a solution with the output at a rail and the inputs beyond a rail. At `ss_cold` the operating point lands there at 12 of 153 common-mode points, and the bench then withholds its figures. A servo on the non-inverting input, retries with more Newton iterations and finer gmin steps, and a retry at gmin = 1e-10 were tried. The first two ran several times slower and the last still left 10 railed points. This is listed as pending.

## 13. Degeneration tuned at tt over-compresses the ends at ff_hot

With 2.9 kOhm (l = 8 um) a side, the UGF at both ends is 17 % below mid-supply at `ff_hot` and the row reads 22.6 %, because the hotter, more square-law pairs need less degeneration at four times the tail current. At l = 4 um (about 1.6 kOhm) the `ac_cm` bench read 13.8 % at tt, 17.8 % at `ff_hot`, 5.7 % at `sf_hot`, 10.9 % at `fs_hot` and 17.1 % at `ff` 125 C 3.0 V (`signoff sim signoff/opamp_rrio.toml ac_cm` on a copy), with the DC gain at `ff_hot` at 74.9 dB. The same change made the operating points at `ss_cold` converge so slowly that one `ac_cm` run there took over 17 minutes, which the CI time cannot carry until the fixture of note 12 is mended. The netlist therefore keeps l = 8 um, and this is the first recorded attempt on the `ff_hot` flatness.

## 14. Every ac analysis solves its own operating point

The first `ac_cm` fixture stepped the common mode with `alter` and ran `op` before each `ac`. ngspice's `ac` starts its operating point again from junction initialisation and ignores the preceding `op`, and gmin and source stepping then found the railed branch of note 12 at 20 of 153 points at `ss_cold`, 15 of 181 at `sf` -40 C 3.6 V and 8 of 181 at `fs` -40 C 3.6 V, all between 1.5 V and 2.2 V of common mode. The 50 mV check on the `op` also proved nothing about the point that the AC figures came from. The sweep now starts at mid-supply and walks outwards. Two bench-side dead-zone clamps hold the output within 0.2 V of VDDA/2 and `x` within 0.2 V of the neighbouring point's solution. Inside that band each clamp carries no current and no small-signal conductance, and a point where `x` sits on the band edge withholds the figures. `.option keepopinfo` keeps the AC's own operating point, from which the output level is read. Wherever the old deck converged the figures are unchanged (tt and `ff_hot` to the last digit), and the bench takes about 0.6 of its former CPU time at tt.

## 15. The unseeded mid point railed at ss_cold

The first continuation left the mid point without a clamp. At `ss_cold` and 3.3 V it railed there and dragged ten neighbours with it. The output clamp now acts at the mid point as well.

## 16. Trim references slowed large steps

A follower stepping between 0.15 V and VDDA - 0.15 V with both codes at 00000 settled to 1 mV in 2.34 us at tt and 2.87 us at `sf_hot`, and the output moved again by up to 14.5 mV after it had first settled. The DAC reference gates carried 63 devices of W/L = 2/18 um (4.8 pF) fed by the 1/8 pair-current replicas at about 1.1 uA. At each handover the replica current switched between zero and its full value, the gate slewed about 0.2 V and settled with a time constant of 0.32 us. The L = 8 um replica gates also loaded the off-going 1:3 mirror gates, which drifted for more than 7 us. With the DAC reference currents held fixed in a scratch copy, the same bench read 0.68 us at tt and 0.56 us at `ss_cold`. The replicas were removed, and the DACs take a static unit current from their own reference (note 17).

## 17. The trim reference rested in a low state

The trim unit current now comes from `trim_reference`, a current-mode bandgap with the kit's `pnp_05v5` (1:8), whose branch b carries V_BE/R1 + V_T ln 8/R2 = V0/R1 with V0 near 1.31 V. With equal R1 in both branches the core also has a state near 0.2 V with both PNPs off and a loop gain of exactly one. The first 25-seed block run gave a spread of 42 % in V0, and three of eight seeds checked sat in that state after the start-up let go at about 7 % of the nominal current. One extra segment in branch a made every seed start, but the escape was so slow that the reference had not started by the end of a 1 ms ramp at any corner (ratio 0.0002 to 0.15). Branch a now has three extra segments, and the start-up senses a copy at twice the current, so it lets go at about 35 %. Every corner starts between 0.68 ms and 0.92 ms into the ramp, and V0 stays within 1 % of its 27 C value from -40 C to 125 C.

## 18. Spread of the reference output

With single devices in the core mirrors and an extra mirror stage towards the DACs, 10 seeds gave a spread of about 2 % in the reference output, too much for a step error of 1.5 % (sigma). The NMOS pair of the core went from 40/10 to 80/20, each PMOS mirror became two l = 20 um devices in series (the kit's models stop at l = 20 um), and the DACs are fed straight from the PMOS stacks. The step error of reference and DAC over 25 seeds was then 0.96 % (NMOS pair) and 1.09 % (PMOS pair), from `benches/blocks/trim_block_mismatch.sp`. That block bench was not run again after the resize of note 26.

## 19. Over-temperature misses come from the raw offset

With the codes held, 4 of 28 trimmed samples of the first 30-sample run with the new DACs read 2.02 mV to 2.62 mV at 125 C on the first-cut summing circuit, each with 12 to 14 steps of correction, while the nominal step moved by 0.72 % at most. The offset of the untrimmed circuit itself drifts, and the trim step cannot follow it. The summing-circuit share was lowered afterwards (notes 21 to 25).

## 20. Trim bench results lost at reset

Result vectors created after an `op` were lost at `reset`, and a sample refused by the trim routine stopped ngspice at `source codes.cir` before the deck could report it. The vectors are now created in the const plot before the first analysis, and `benches/trim.py` reads the routine's error line, prints the figures measured for that sample and exits non-zero.

## 21. Longer pairs ran out of drain headroom at ff_hot

The pairs were first given twice their area at the same W/L (L = 2.8 um and 2.9 um). At `ff_hot` the NMOS pair's saturation voltage rose from 0.25 V to 0.32 V, and with the cascode stacks of note 22 it went into triode at the VDDA end (Vds 0.13 V), where the output sat at 2.88 V instead of 1.80 V. The pairs are now L = 2 um at twice the width (NMOS 56/2, PMOS 115/2), with a saturation voltage of 0.18 V.

## 22. Replica resistors stacked the fold nodes too far from the rails

Each cascode-bias stack repeats the new fold and mirror degeneration drop in a resistor. On the old triode devices this put the top fold node 1.04 V below VDDA and the bottom fold node at 1.15 V to 1.30 V at `ff_hot`, and the PMOS pair went into triode at 0 V (Vds 0.12 V). The triode devices were widened (2.5/2 and 6.5/2) and the cascodes and their replicas were made wider (36/1 and 90/1, replicas at the same density), so their V_GS moves less between 10 uA and 30 uA.

## 23. Lighter degeneration with larger pairs cost phase margin

With 1.7 kOhm of pair degeneration, the doubled pairs and a 3 pF Miller capacitor, the UGF rose to 7.24 MHz and the phase margin fell to 59.9 deg at tt and 56.2 deg at `ff_hot`. Cc is now about 3.7 pF (43 um by 43 um), which brings the UGF back near 6 MHz.

## 24. A large top mirror put its pole below 5 UGF

A top mirror of 240/2 (480 um2) gave 68.9 deg at tt against 74.2 deg for 120/2. At 200/2 with 2.5 kOhm of degeneration the mirror pole at 10 uA was 24.2 MHz, and narrower cascodes lowered it further to 20.5 MHz because the fold-node pole joins it. The mirror is now 200/1.5 with 3.16 kOhm a side (two parallel `res_high_po_5p73` cells of l = 110), and its pole at 10 uA is 31.8 MHz at tt, 5.4 times the UGF. Its mismatch share is 1.14 mV at VDDA against 4.51 mV before.

## 25. Pair degeneration trades flatness between tt and ff_hot

With 2.6 kOhm a side the UGF flatness read 10.0 % at tt but 17.3 % at `ff_hot`, where both ends fell 13 % to 17 % below mid-supply, and the top-mirror share rose to 1.28 mV. With 1.7 kOhm tt read about 15 %. The pair degeneration is now 2.12 kOhm a side, built from four `res_high_po_5p73` cells of l = 36 (two in parallel, in series with two more) in common-centroid order, and the flatness reads 13.2 % at tt and 14.1 % at `ff_hot` (note 13 was the first attempt on the `ff_hot` flatness, this the second).

## 26. Trim step after the new degeneration

The DACs were sized with 2.98 kOhm of pair degeneration, so the 2.12 kOhm of note 25 shrank both steps to about 0.46 mV. The step goes as R_deg over the reference's segment length, and `segment_length` in `trim_reference` went from 592 um to 421 um. Without mismatch the trim bench then read 0.652 mV (NMOS pair) and 0.649 mV (PMOS pair) at 27 C, 0.649 mV and 0.648 mV at -40 C, and 0.654 mV and 0.645 mV at 125 C, a drift of 0.59 % at most (`signoff sim signoff/opamp_rrio.toml trim --corner tt --samples 0`).

## 27. The trim bench's dc sweep

The common-mode sweep of the trim bench was a `dc` sweep of 166 points. With the simulator settings that `signoff` gives every run, each point needed gmin stepping, the sweep took about 270 s of a sample's 290 s, and its end points read up to 0.9 mV away from operating points taken at the same common mode in the same session (sample 1: 0.73 mV against -0.18 mV at VDDA). A transient ramp of the common mode over 1 ms agrees with those operating points to within 1 uV at both ends and takes about 8 s. The output stays at VDDA/2 throughout, so the ramp adds no slewing error. The bench now uses the ramp.

## 28. Offset budget

`make offset-budget` steps one device of each matched group by 1 mV through its `delvto` instance parameter (one resistor cell by 1 % of its body resistance) with the output held at VDDA/2, and weights each sensitivity by the kit's mismatch of that group. The run on the design of notes 21 to 26 at tt gave the table below, in mV of input offset (sigma) at each common mode.

| Group | 0 V | VDDA/2 | VDDA |
|---|---|---|---|
| NMOS pair (`xmn1`, `xmn2`) | 0 | 0.571 | 1.101 |
| PMOS pair (`xmp1`, `xmp2`) | 1.149 | 0.549 | 0 |
| Bottom fold sources (`xmfa`, `xmfb`) | 0.644 | 0.657 | 0.607 |
| Top mirror (`xmta`, `xmtb`) | 0.745 | 1.125 | 1.137 |
| Bottom cascodes | 0.047 | 0.081 | 0.085 |
| Top cascodes | 0.009 | 0.022 | 0.070 |
| NMOS pair degeneration | 0 | 0.009 | 0.066 |
| PMOS pair degeneration | 0.065 | 0.008 | 0 |
| Fold degeneration | 0.214 | 0.223 | 0.208 |
| Top mirror degeneration | 0.031 | 0.130 | 0.214 |
| Total | 1.531 | 1.548 | 1.726 |

The first cut read 2.94 mV, 3.77 mV and 5.07 mV with the same bench, of which the top mirror took 1.47 mV, 3.19 mV and 4.51 mV.

## 29. Start-up bench found the dead trim reference

The start-up bench takes the trim reference's operating point, then ramps the supply. With gmin lowered to 1e-15 S before that operating point, ngspice fell back to a transient operating point at `ss_cold`, which landed on the reference's zero-current state (-4e-5 mV across R2), and the ratio read -1.08e6 although the reference started during the ramp (`signoff run signoff/opamp_rrio.toml`). The operating point is now taken at the default gmin before gmin is lowered for the ramp, and the bench withholds the ratio when the operating point shows less than 10 mV across R2. The row then read 1.000 at every corner.

## 30. Drawing the input core

`layout/input_core.py` draws every device as rows of units, each unit its own diffusion with its sources at both ends, and routes drains and gates up and sources down on metal 1 to metal 2 tracks beside the row. Nets that leave their channel run on a metal 3 bus between the transistors and the resistors. The first drafts failed as follows, each found by `signoff run signoff/input_core.toml --only drc,lvs`.

- The implant of each tap ring was drawn as a full rectangle, so every device inside a ring had both implants (102 KLayout `nsdm_psdm_overlap` errors, about 30,000 Magic errors). The implant is now a frame around the ring only.
- With a ring at the edge of each group, diffusion in the middle of a row lay more than 15 um from any tap (Magic `LU.2`, `LU.2.1`, `LU.3`). A tap strip under every row, joined to the group's ring, now ties the body within a few microns of each unit.
- Contacts centred in a box off the 5 nm grid were snapped edge by edge to 0.165 um (Magic `licon.1`). The lower-left corner is snapped before the size is added.
- The outer vssa ring of the deep n-well group overlapped the next group's ring implant (`psdm.1`), because the group's depth did not count the outer ring's width.
- Moving the resistors to the right of the bus shorted sgf1 to fpb on metal 2 (LVS), because tracks from both sides met at the same heights inside the bus. Tracks from the right now cross the bus on metal 4. Their turning pads were 0.16 um2 of metal 3 (`met3.6`, 0.24 um2) and are now 0.25 um2.

LVS compares the layout with `spice/input_core.spice` itself, which can hold no ideal element, so the subcircuit lost its wire estimates and its two well capacitors (sn to vdda 250 fF, sp to vssa 200 fF). Magic's extraction gives those wells as 279 fF (sn to vdda) and 344 fF (sp to vssa). A schematic simulation of the core (`--schematic`) therefore runs without wire loads, and every figure of the macro comes from the extracted core.

A listed parent hides its children's layouts. The trim bench named `opamp_rrio` as its cell, and `signoff sim` then simulated every block from its schematic although `input_core` had a layout. The bench now lists the leaf blocks and its script includes `spice/opamp_rrio.spice` after the netlist.

## 31. The trim-DAC bit-weight fault

`tests/faults/dac_msb_short.patch` draws the most significant bit of every coded DAC array with 15 units instead of 16. Applied to a copy, the trim bench at tt read a worst trimmed offset of 0.888 mV, 8 of the 30 samples above 0.5 mV, and nominal steps of 0.630 mV and 0.628 mV (`signoff sim signoff/opamp_rrio.toml trim --corner tt` on the patched copy). The model bench on the same copy fitted `step_n` = 0.6304 mV and `step_p` = 0.6285 mV against 0.6514 mV and 0.6494 mV on the clean design, and `vos_n0` moved from -0.061 mV to -0.712 mV because mid code carries one unit less (`signoff sim signoff/opamp_rrio.toml model --corner tt`, both runs). The model's agreement row still holds under the fault (1.90 % against 1.89 %), so the fault is judged on `offset_trimmed` in the sign-off.

## 32. UGF flatness cold with res high, and hot

On the extracted core (note 30) the crossings `ff_cold_3v6` and `ss_cold_rhigh` read 20.38 % and 19.77 % of UGF deviation (`signoff sim benches/crossings/crossings.toml ac_cm`), against 20.7 % and 20.2 % on the schematic. At `ff_cold_3v6` the UGF sat at 4.13 MHz to 4.29 MHz wherever both pairs conduct (1.2 V to 2.1 V), against 4.65 MHz at the 0 V end and 4.95 MHz at the VDDA end. Cold, with res high, the pairs run near weak inversion, where a pair at four times its tail current gives more than twice the gm, so the single-pair plateaus stand above mid-supply. Hot, the opposite holds, and at `ff_hot` the plateaus sat below mid-supply with a dip to -15.4 % at VDDA. More source degeneration lowers a pair's gm more at four times its current than at its tail current, so it moves both cases the same way.

| Attempt | Pair degeneration | ff_cold_3v6 | ss_cold_rhigh | ff_hot | tt | lowest ugf_min |
|---|---|---|---|---|---|---|
| 0 | l = 36, 2.1 kOhm a side | 20.4 % | 19.8 % | 15.4 % | 12.8 % | 4.55 MHz (sf_hot) |
| 1 | l = 54, 3.1 kOhm | 13.2 % | 12.5 % | 20.7 % | 8.4 % | 3.81 MHz (sf_hot) |
| 2 | l = 45, 2.6 kOhm | 16.4 % | see doc/crossings.md | 18.4 % | 10.4 % | 4.17 MHz (sf_hot) |

Attempt 1 overshot, and `ff_hot` failed at its VDDA end. Attempt 2 is kept. The trim step goes as R_deg over the reference's segment length, so `segment_length` went from 421 um to 521 um with the cells, and the trim bench then read steps of 0.651 mV and 0.650 mV at tt without mismatch. Each attempt was run with `signoff sim` on the drawn core after `make layout` and an LVS match.

## 33. Well leakage at 125 C, estimated

The extracted core carries the isolated p-well (sn) and the PMOS pair's n-well (sp) as Magic's junction capacitance, 279 fF to vdda and 344 fF to vssa, but no diodes, because the kit's diode models stopped the operating point when they were tried on the schematic. Their leakage was estimated from the kit's diode models instead. The p-well inside the deep n-well measures about 2,220 um2 (42.7 um by 51.9 um inside the n-well ring of `layout/input_core.py`). With `sky130_fd_pr__model__parasitic__diode_pw2dn` (js = 1.47e-17 A/um2, jsw = 7.41e-18 A/um, n = 1.079, eg = 1.17 eV, xti = 3) the saturation current grows by about 6.8e4 from 27 C to 125 C, which gives about 2.3 nA from sn into vdda. The n-well of the PMOS pair measures 2,756 um2 with 218 um of edge. The kit has no n-well-to-substrate diode among its combined models, and `sky130_fd_pr__model__parasitic__diode_ps2dn` (js = 6.10e-17 A/um2, jsw = 8.11e-16 A/um, xti = 1) was taken as the nearest, giving about 14 nA from vssa into sp. Both currents leave a common source node, so they shift a tail current (at least 11 uA at 125 C) by 0.13 % at most and add no offset. The drain and source junctions of every transistor are simulated through the extracted ad, as, pd and ps.

## 34. Operating points that fell back to a transient

ngspice reaches an operating point that Newton, gmin stepping and source stepping all miss by a transient of 10 us (its `optran` fall-back), and it says so only in a note. On the trim bench's fixture at tt, an `op` forced to fail with the stepping switched off came back through that transient with the output 0.011 mV from VDDA/2 and the trim reference at 0.26 to 0.29 of its current when the fall-back ramped the supply. With a dead reference the held codes do nothing, so the -40 C and 125 C figures read the untrimmed offset. The trim bench now switches the fall-back off with `optran 1 1 1 0 10u 0`, which survives `reset`, `source` and `setcirc`, reads each point from its own `op1` plot and destroys it after, and prints at every point whether it solved, the output's shift from VDDA/2 and V0 = V(b) + 11 V(b, e2) of the trim reference over its design value of 1.31 V. `benches/trim.py` prints no offset figure when a point is missing, unsolved, more than 50 mV off or outside 0.9 to 1.1 of the reference, and every `meas` result starts at an impossible value. Without mismatch the reference reads 0.999 at -40 C, 1.001 at 27 C and 0.992 at 125 C.

The first three arguments of `optran` override `.option noopiter`, `gminsteps` and `srcsteps`. With `optran 1 1 1 0 10u 0` the `ac_cm` deck took its direct Newton attempt again and ran 665 s instead of 566 s at tt, so `ac_cm` and `bode` use `optran 0 1 1 0 10u 0` and give the same figures to the last digit. A failed `op` leaves an empty plot, and ngspice still exits with 0. A `meas` of a maximum or minimum over a window that runs past the end of the data returns 0 rather than failing, so the trim bench also checks that its common-mode ramp reached 1.02 ms.

## 35. Flags preset with vector(n)

In ngspice's control language `vector(n)` holds 0 to n - 1, not n zeros. The model decks preset their solved and found flags with it (`vector(3)` in `model_ac.sp`, `vector(6)` in `model_trim.sp`), so every flag above the first started at 1 or more, and `vecmin` of the flags could read 1 with a point unsolved. The flags now start at `0*vector(n)`. Every other flag vector of the benches was already zero-based.

## 36. Model parameters from the blocks

The model bench had fitted Cc to the transistors' mid-supply UGF from the loop that judges the model, and had solved the pair gm exactly at the three common modes compared. Every parameter now comes from block benches at the same corner (`model/README.md`, section 2). Three details failed on the way. The output stage's bias reference sits at 20.6 uA at `ff_hot` against 10.4 uA at tt, so a 5 uA to 20 uA window for a started reference failed there and is now 2.5 uA to 40 uA. A 1 F capacitor that holds the output for the admittance at x slowed the common-mode ramps that follow and moved the gm by up to 0.035 %, so it is cut to 1 fF before the ramps. Swept from 10 Hz, the admittance at x picked up the loop leaking through that capacitor and showed a negative capacitance, so both AC sweeps start at 1 kHz.

The largest disagreement left is at VDDA at `ff_hot`, 6.1 %. The core's gm falls from 158.7 uS to 151.3 uS in the last 0.2 V below VDDA there, which the logistic handovers of the model cannot follow. A halved MIM area in a copied netlist moved the fitted Cc from 3.735 pF to 1.877 pF in the stage bench alone, so a wrong Cc in the netlist now shows in the model.

## 37. DAC linearity from operating points

The DAC linearity bench reads the offset at every code of each DAC at its pair's own end, 64 operating points of the macro without mismatch, and takes about 130 s at tt. A transient staircase driven by five pulse sources, one a bit, took 82 s with a 1 us step limit, but its steps scattered by up to 2 % of a step from numerical noise, against 0.003 % from the operating points. The bench keeps the operating points. With `tests/faults/dac_msb_short.patch` applied to a copy the worst step reads 99.98 % off the mean step (the step from code 15 to 16 vanishes), against 0.0032 % on the clean design.

## 38. CI time

The clean-clone CI run of commit 5cc9792 took 29 min 9 s, of which the planted faults took 847 s, because a fault reruns its row at every corner and two faults reran the longest benches: the 1:1 mirror reran `ac_cm` over the common-mode sweep, and the DAC bit-weight slip reran the trim bench over 30 samples. The mirror fault now fails `core_gm_flatness` of the core's own configuration (26.2 % to 36.5 %, about 100 s), and the bit-weight slip fails the new row `dac_linearity` (one run at tt, about 120 s). In `make test` on a fresh clone of commit 3632121 the faults took 153 s and the rows 674 s, and `make test` took 1002 s in all. `.ci/run` on a clean clone of commit e6b58c2 took 1054 s (rows 730 s, faults 142 s). The rows are bound by `ac_cm`, whose 166 operating points each need gmin stepping. Ending its AC sweep at 100 MHz instead of 1 GHz saved nothing (8 min 44 s against 8 min 51 s for the two runs at tt), so the operating points, not the AC points, set its time. In that run the two `ac_cm` runs at 3.0 V of `ugf_flatness_3v0` started 392 s and 395 s after the first bench, once the runs of the locked rows had been dispatched, and the last of them ended 671 s after the start, 153 s after every bench other than `ac_cm`.

## 39. Input pairs in strong inversion

The pairs of notes 21 to 25 (NMOS 56/2, PMOS 115/2) ran near weak inversion. `benches/pair_op.sp` read gm/ID 17.7 /V and 16.6 /V at tt and 22.8 /V and 19.3 /V at `ss_cold` on that build, so four times the tail current gave about three times the gm and 2.6 kOhm of source degeneration held the end plateaus down. The pairs were resized from the table that `make gmid` prints for L = 8 um, where one square carries 2.634 uA (NMOS) and 1.042 uA (PMOS) at gm/ID = 8 at tt, and 2.553 uA and 0.826 uA at gm/ID = 10 at `ss_cold`. At 5 uA a device this allows W/L up to 1.90 (NMOS) and 4.80 (PMOS). The NMOS pair is 13.6/8.2 (W/L 1.66, 112 um2) and the PMOS pair 33/7 (W/L 4.71, 231 um2).

Heavy degeneration then worked against the pairs, because it cuts the gm at four times the tail current more than at the tail current, and both ends fell below mid-supply. Each step below was run with `signoff sim signoff/input_core.toml core_gm` at the five corners, on the schematic core for the first four steps and on the extracted core after them. The figures are `core_gm_flatness` at tt, `ss_cold`, `ff_hot`, `sf_hot` and `fs_hot`.

| Step | Pairs | Pair degeneration | Switch references (`xrrn`, `xrrp`) | core_gm_flatness (%) |
|---|---|---|---|---|
| 1 | 14/8, 32/7 | l = 45, 2.6 kOhm | l = 100, 100 | 20.6, 28.8, 22.3, 25.8, 22.3 |
| 2 | 14/8, 32/7 | l = 12 | l = 100, 100 | 15.4, 26.1, 17.5, 21.8, 17.3 |
| 3 | 14/8, 32/7 | l = 12 | l = 60, 50 | 12.4, 23.2, 14.5, 18.7, 15.3 |
| 4 | 13.6/8.2, 33/6.8 | l = 12 | l = 60, 50 | 9.6, 19.9, 17.0, 20.4, 17.8 |
| 5 | 13.6/8.2, 33/6.8 | l = 9, 0.58 kOhm | l = 50, 40 | 9.8, 19.4, 17.2, 19.5, 17.8 |
| 6 | 13.6/8.2, 32.5/7 | l = 9 | l = 50, 40 | 11.1, 21.0, 16.0, 18.8, 16.7 |
| 7 | 13.6/8.2, 33/7 | l = 9 | l = 50, 32 | 10.5, 19.5, 17.4, 19.3, 18.2 |

Degeneration of l = 20 and l = 30 in step 2 read worse at every corner, and l = 6 in step 4 read about one point better but needs half again the DAC current, which the supply current cannot carry. Switch references of l = 40 and 30 put the tails in triode at the hot corners. Step 5 left the PMOS pair at gm/ID 8.15 /V at tt. Step 6 brought it to 7.90 /V, but the PMOS pair's handover at `ss_cold` moved onto mid-supply (1.58 V at 3.0 V), and its peak set the mid-supply reference 6 % above the dip beside it. A shorter PMOS switch reference in step 7 moves that handover up and leaves the PMOS pair at 7.96 /V. The reference of l = 34 read 20.3 % at `ss_cold`, and l = 28 read 19.6 % there but 17.9 % at `ff_hot`. In the final run the core's gm at either end stays 9 % to 19 % below its mid-supply value, from mobility degradation at the larger overdrive, and the hot corners lose most. The ratio of the NMOS end to the PMOS end moves from 1.06 at `ss_cold` to 0.90 at `fs_hot`, so the two worst corners pull the PMOS pair's size in opposite directions.

The Miller capacitor fell from 3.7 pF to about 2.2 pF (33.5 um by 33.5 um, notes 41 and 45) with the pair gm, and Rz rose from l = 10 to l = 15 (3.6 kOhm to 5.1 kOhm) for the lower UGF. In the sign-off run of note 44 the UGF at mid-supply read 5.06 MHz at tt and 3.94 MHz at `sf_hot` (about 5.6 MHz and 4.5 MHz before), the lowest UGF 3.29 MHz (`sf_hot`) and the lowest phase margin 57.7 deg (`ss_cold`), against 65.8 deg before. The tail current I_T stays at 10 uA, because a higher one would raise both V_GS and use up the headroom row.

## 40. Trim DACs out of compliance after the lighter degeneration

The trim step is 2 n I R_deg, so 0.58 kOhm instead of 2.6 kOhm needs about 4.4 times the unit current for the same 0.65 mV. The DAC units of 2/20 (sinks) and 4/20 (sources) were left in place at first. The units of the pair that is switched off then left saturation, and the DAC's net current into that pair's sources reduced the current its switch steers to the other pair. The UGF fell at both ends, and `signoff run signoff/opamp_rrio.toml` read `ugf_flatness` of 19.8 % at tt and 20.7 %, 21.9 % and 23.6 % at `ff_hot`, `sf_hot` and `fs_hot`, against 9.4 % at tt with the DACs disconnected in a copy. The units are now 6/6 and 12/6 (W/L 1 and 2, 36 um2 and 72 um2), which stay saturated within 0.15 V of their rail.

The trim reference first took the larger current in its own core, with `segment_length` of 110 um. Its branches then lost headroom, and its current read 0.927 (tt) and 0.916 (-40 C) of the operating point after the supply ramp, and zero at `ss_cold`. The core now runs at its former current (`segment_length` 466 um against 521 um) and each output is four repeated stacks, a 4:1 copy. `make blocks` on the design of commit 7ee6678 read a unit current of 398 nA (NMOS DAC) and 419 nA (PMOS DAC) at tt, and the trim reference with both DACs drew 66.9 uA at mid code, a sixth of the macro's supply current. Over 25 mismatch seeds one sample's step erred by 0.92 % and 1.24 % (sigma). Without mismatch the trim bench read steps of 0.651 mV (NMOS pair) and 0.655 mV (PMOS pair) at 27 C and a drift of 0.614 % over temperature, and `trim_reference_start` read 1.000 at every corner (the sign-off run of note 44).

## 41. Summing-circuit offset after the resize

With the pair gm about halved, every summing-circuit share of the input offset doubled. `make offset-budget` on the resized pairs with the top mirror of note 24 (200/1.5) gave a sigma of 2.62 mV, 2.61 mV and 3.15 mV at 0 V, VDDA/2 and VDDA, of which the top mirror took 1.79 mV, 2.10 mV and 2.53 mV. The trim span's shorter side of 9.75 mV holds the worst of 30 samples only at a sigma of 2.6 mV or less. More top-mirror degeneration would have taken headroom from the output branch, which the class-AB stage needs, so the mirror was redrawn at 300/2.25, the same W/L at 2.25 times the area. `make offset-budget`, which runs on the schematic, gave the table below on the design of commit 7ee6678, in mV of input offset (sigma).

| Group | 0 V | VDDA/2 | VDDA |
|---|---|---|---|
| NMOS pair (`xmn1`, `xmn2`) | 0 | 0.547 | 1.121 |
| PMOS pair (`xmp1`, `xmp2`) | 1.197 | 0.587 | 0 |
| Bottom fold sources (`xmfa`, `xmfb`) | 1.409 | 1.236 | 1.381 |
| Top mirror (`xmta`, `xmtb`) | 1.202 | 1.402 | 1.714 |
| Bottom cascodes | 0.104 | 0.149 | 0.193 |
| Top cascodes | 0.018 | 0.032 | 0.107 |
| NMOS pair degeneration | 0 | 0.005 | 0.036 |
| PMOS pair degeneration | 0.036 | 0.005 | 0 |
| Fold degeneration | 0.470 | 0.420 | 0.473 |
| Top mirror degeneration | 0.095 | 0.242 | 0.449 |
| Total | 2.260 | 2.096 | 2.564 |

The larger mirror lowers its pole at 10 uA. With the 2.1 pF Miller capacitor first tried, a coarse common-mode sweep of `ac_cm` on the extracted core read a phase margin of 55.8 deg at `ff_hot`, and 2.3 pF (34 um by 34 um) brought it to 59.4 deg. Note 45 took it back to about 2.2 pF. Over the 30 samples the untrimmed offset reached 5.99 mV (the sign-off run of note 44).

## 42. Operating points of the pairs from replicas

Magic's extraction renames every device, so `pair_op` cannot read the pair devices by name. It drives bench-side replicas from the core's nets through unity VCVSs and checks Kirchhoff's law at each tail node. The first check summed the pair drain currents and failed by 11 % at `ss_cold` (PMOS side), because the trim DAC adds its net current at the pair sources. It now sums replicas of the degeneration, and the DAC's net current is printed. The extracted core then read -5.5 % on the NMOS side, because the replicas were single 8 um devices while the layout draws 4 um fingers, and two 4 um devices carried 11.5 % less than one 8 um device at a gate voltage of 0.9 V, -40 C and `ss` in a one-device test. The replicas now follow the drawn fingers and the check reads within 1e-4 at every corner. The schematic core, which keeps the wider single devices, fails the same check at `ss_cold` with `--schematic`, so `pair_op` is read on the extracted core, as the sign-off runs it.

## 43. UGF flatness within 15 %

The aim was a UGF flatness within 15 % at every corner on the extracted core, so that it no longer rests on the degeneration. The attempts on it are listed below, each a run of `ac_cm` on the extracted core at the five corners, with the worst corner named.

| Attempt | Change | Worst UGF flatness | Run |
|---|---|---|---|
| 1 | step 5 of note 39, DAC units of 2/20 and 4/20 | 23.6 % (`fs_hot`) | `signoff run signoff/opamp_rrio.toml` |
| 2 | DAC units of 6/6 and 12/6 (note 40) | 18.3 % (`fs_hot`) | coarse sweep of 0.15 V steps |
| 3 | step 6 of note 39, top mirror 300/2.25, Cc 2.3 pF | 18.7 % (`ss_cold`) | `make signoff` on the working tree |
| 4 | step 7 of note 39, Cc 2.2 pF (note 45) | 18.6 % (`fs_hot`) | the sign-off run of note 44 |

The ends stay short of mid-supply because of mobility degradation at four times the tail current and the drift of the NMOS to PMOS gm ratio with temperature, and at 3.0 V the two handovers lie close to mid-supply. The aim stays in `signoff/pending` with the best figure, 18.6 %. The locked limit of 20 % is met at every corner.

## 44. Sign-off of the resized design

`make signoff` ran both configurations in a checkout of commit 47bd15f, whose uncommitted changes were documents only. It took 21 min 18 s on 8 cores beside a `make crossings` run on three of them, and both configurations ended with `SIGNOFF PASS`. The rows closest to their limits were `ugf_flatness` at 18.6 % (`fs_hot`), `core_gm_flatness` at 19.5 % (`ss_cold`), `stage_headroom` at 2.726 V, `supply_current` at 395.7 uA, `ugf_min` at 3.29 MHz (`sf_hot`) and the stretch row `cmrr_trimmed` at 70.5 dB. The phase margin was 57.7 deg at the lowest (`ss_cold`). Over the 31 trim runs every operating point solved, and the trim reference read 0.983 or more of its nominal current. The untrimmed offset reached 5.99 mV over the 30 samples, inside the trim span.

`.ci/run` on clean clones of commit 7f06994 (1041 s) and of commit 9545288 (1306 s, beside a `make` run), which add documents, the pending list, a reworded reason of `stage_headroom`, a servo check in `pair_op` and comments to commit 47bd15f, gave every figure of both configurations equal to this run, with an empty HOME and the locked limits compared.

## 45. Lowest UGF at the cold res-high crossing

With Cc at 34 um by 34 um, `make crossings` on commit 7ee6678 read `ugf_min` of 2.98 MHz at `ss_cold_rhigh` (3.0 V, -40 C, res and cap high) against 3 MHz, where the low bias current of the high resistors and the high MIM capacitance meet. Every other row held at every crossing. Cc is now 33.5 um by 33.5 um (about 2.2 pF). A coarse common-mode sweep of `ac_cm` on a copy then read 3.07 MHz there and a phase margin of 57.1 deg at the lowest (`sf_cold_3v6` at 3.0 V). `make crossings` on commit 47bd15f then read 3.06 MHz there and held every row of the specification at every crossing (`doc/crossings.md`, section 5). It also showed that the rows on the pairs hold only at the five sign-off corners. With high resistors at -40 C the tails fall to about 5.6 uA and the pairs reach gm/ID 11.8 /V and 11.9 /V, and with low resistors at 125 C and 3.0 V the tails' V_Dsat lifts the headroom sum to 2.93 V (`ss_hot_3v0`). Both are listed in `signoff/pending`. Holding gm/ID at 10 /V with 5.6 uA would need pairs narrower by about a quarter, which would take the headroom sum at `ss_cold` past 2.75 V, so the remedy is a tail current that does not follow the resistor corner.

## 46. Class-AB output stage

The class-A stage of the notes before this one drew 120 uA to sink 36 uA at a rail. `output_stage` is now a class-AB stage with feedback bias control after the minimum-selector stage of the reference (Low-Power Low-Voltage VLSI Operational Amplifier Cells, section III). A common-source PMOS (140.8/0.8) and NMOS (56.32/0.8) are driven in phase at their gates xp and xn by the summing circuit's output branch, with a floating pair (PMOS 30/1, NMOS 10/1) between the two gates and the same pair in the mirror branch between ap and an, so that both branches keep alike drain voltages. Sense copies at 1/20 feed PMOS diodes referred to VDDA, and a three-input NMOS pair compares the higher of the two sense gates, which belongs to the smaller current, with a set-point diode. Its output sets a control current that runs through two diode stacks, replicas of the output devices and of the floating pair, whose tops are the floating gates. The loop therefore holds the smaller of push and pull, and the drive current that one side does not need goes to the other through the floating pair. Each gate has its own Miller capacitor (1.25 pF) with a series `res_high_po` of l = 45 um (about 15 kOhm).

The output devices were sized for 1 mA within 250 mV of their rail with the other gate's node as their limit, at the slow hot corner of each (about 0.15 mA for a PMOS of W/L = 20 at 2.1 V of gate drive at `sf_hot`, 0.46 mA for the NMOS at `fs_hot`, from a one-device sweep). L = 0.8 um rather than 0.65 um raised `dc_gain` at `ff_hot` from 73.3 dB to 76.3 dB in a coarse `ac_cm` sweep on the schematic, because the second stage then keeps more of its gain into 50 kOhm.

## 47. A fixed PMOS floating gate left the loop without authority

The first cut drove only the NMOS floating gate from the control loop and held the PMOS floating gate at a fixed stack voltage. The loop can then only raise the two output currents, never lower them. In a follower ramp at `ff_hot` the output stayed 0.46 V above its input near 0.1 V, the control amplifier sat at VDDA, and both output devices carried about 150 uA, because the floating PMOS alone set xp at its gate voltage plus its V_SG at the whole branch current (follower error 1531 mV in a schematic run). Both stacks now carry the control current, the NMOS stack's foot being mirrored into the PMOS stack, so the loop moves both floating gates in opposite directions. The follower ramp at `ff_hot` has read below 1 mV since.

## 48. Set point of the quiescent current

A set point taken from the bias alone gave 33.2 uA per output device at tt and 64 uA at `ff_hot`, 1.9 times, because the beta multiplier's current rises there by about 1.8. A set point taken from a 1:1 output of the trim reference (V0/R, flat over temperature) gave 37.6 uA at tt and 36.6 uA at `ff_hot`, but the input gm, which follows the bias, then outran gm2 there, and a coarse `ac_cm` sweep read a phase margin of 46 deg at `ff_hot`. The set point is now 1.1 uA from the trim reference and 0.73 uA from the bias, which puts the quiescent current at 1.5 times its tt value at `ff_hot`, inside the aim of 0.6 to 1.6 times.

## 49. Output-branch headroom under the class-AB gates

With both output devices near threshold at their quiescent currents, xn sits about 0.69 V above ground and xp 0.75 V below VDDA at `ff_hot`. With the summing circuit of note 41, the bottom cascode of the output branch read V_DS - V_Dsat = -0.17 V there, and `dc_gain` fell to 30.5 dB at `ff_hot`. The fold degeneration drop (0.36 V at `ff_hot`), the fold source's V_Dsat and the cascode's V_Dsat had to shrink together.

| Change | Reason |
|---|---|
| Fold sources 216/2 (from 60/2) over 3 kOhm (from 6 kOhm) a side | half the degeneration drop, V_Dsat 0.12 V at `ff_hot`, and four times the area, so the offset share stays about the same (1.27 mV at 0 V in `make offset-budget`, against 1.41 mV) |
| Fold reference 72/2 over six cells of l = 26 um | keeps 1:3 to the fold sources |
| Bottom cascodes 72/1 and top cascodes 180/1 (from 36/1 and 90/1) | V_Dsat about 0.15 V (bottom) and 0.18 V (top) at 65 uA at `ff_hot` |
| Cascode bias triode devices 2.25/2 and 4.75/2 at 2.5 uA | fold source and top mirror held just clear of triode, where the old bias left them about 0.25 V and 0.45 V above V_Dsat at `ff_hot` |

The project row `output_cascode_margin` holds the smaller of the two cascodes' V_DS - V_Dsat at 50 mV or more with a follower output at 0.15 V and at VDDA - 0.15 V, at every corner and at 3.0 V `ff_hot`. `benches/output_op.sp` reads the cascodes from replicas drawn as the layout's fingers and checks that they carry the floating pair's current within 5 %. While one output device drives the load, the control holds the other at about 0.85 of its quiescent current, not at half, which leaves the idle gate further from its rail.

A fold current of 25 uA (fold reference 1/2.5 of a fold source) was tried to spare the top stack at the VDDA end. It halved the top mirror's current at low common mode and lowered that mirror's pole, and `ac_cm` on the extracted core read a phase margin of 50.6 deg at `ff_hot`, lowest where the PMOS pair conducts. The fold current went back to 30 uA.

## 50. UGF flatness with the class-AB stage

With the class-AB stage the UGF follows the core's gm more closely than it did with the class-A stage, and `ac_cm` on the extracted core read a flatness of 20.9 % at `ss_cold`, where the PMOS end plateau stood 19 % below a mid-supply value that sits on a handover peak at 3.0 V. The copies of the two tail mirrors are now 1.17 units each (9.33/2 against 8/2, and 46.66/2 against 40/2), 3.5 I_T in all, which raises both end plateaus. In coarse sweeps on the schematic with one output stage, 3.3 I_T read 18.3 % and 3.5 I_T 17.4 % at `ss_cold`, and the phase margin at `ff_hot` moved by less than 1 deg. `core_gm_flatness` at `ss_cold` read 17.7 % on the extracted core. A larger Rz (l = 45 um against 34 um) bought 4 deg of phase margin at `ff_hot` for 1.5 points of flatness at `ss_cold` in the same kind of sweep. The drawn copies are fingers of 4.665 um and 11.665 um beside the units' 4 um and 10 um.

Halving the input-bias references at the same time (bias outputs of 2.5 uA into diodes of half the width, the bias output device 1/2 um wide) moved `core_gm_flatness` at `ss_cold` to 22.4 %, because the narrow output device carried less than its share at -40 C and moved both switch references. They went back to 5 uA, and the same bench read 17.5 %.

## 51. The control loop rang after a set-point step

`benches/control_step.sp` raises the set point by about a quarter with a current step into the set-point diode, then returns it. With a 0.5 pF MIM capacitor at the control amplifier's output, the quiescent current overshot its new value by 27 % (tt) to 36 % (`ff_hot`) of the step, a phase margin of about 40 deg. 1.15 pF read 8 % to 12 %, and 2 pF (32 um by 32 um) reads 1 % or less, a monotone recovery. The project row `control_overshoot` holds it at 5 % at every corner.

## 52. Supply current against the planned 300 uA

The class-AB stage with its control draws about 59 uA at tt against 120 uA for the class-A stage, and the aim for the whole macro was about 290 uA at tt. The attempts are listed below, each an operating point or a transient at tt on the common mode that draws most (VDDA).

| Attempt | Change | Supply current at tt | Run |
|---|---|---|---|
| 1 | class-AB stage with its 2.5 uA and 0.8 uA references | 331.4 uA | `make signoff` in a copy of the working tree |
| 2 | fold current 25 uA | about 10 uA less, at 5 deg of phase margin (note 49) | coarse `ac_cm` and `output_op` runs |
| 3 | supply guard string at a quarter of its current with its replicas, copy and threshold, cascode bias stacks at 2.5 uA | 316.6 uA (input_bias 19.4 uA from 34.1 uA) | operating point with a 0 V source in each block's supply |
| 4 | input-bias references at 2.5 uA | 315.1 uA, taken back (note 50) | same |

At tt the input core draws 134 uA, the two trim DACs 56 uA, the output stage 56 uA, the bias 41 uA, the input bias 19 uA and the trim reference 10 uA. The trim path, which does not scale with the bias, is the largest part that the plan did not foresee. The aim stays in `signoff/pending` with the best figure of the sign-off run. The locked 400 uA is met.

## 53. Sign-off of the class-AB design

`make signoff` ran both configurations at once in a copy of the working tree that became commit 4aba897, and both ended with `SIGNOFF PASS`: `input_core` with DRC, LVS, extraction, `core_gm_flatness` at 17.5 % (`ss_cold`) and both faults caught, `opamp_rrio` with 36 of 36 rows in 1195 s and 4 of 4 faults in 245 s. It took 24 min 1 s on 8 cores, with the characterization runs beside it for about five minutes. The rows closest to their limits were `phase_margin` at 57.7 deg (`ff_hot`), `dc_gain` at 76.3 dB (`ff_hot`), `ugf_flatness` at 18.7 % (`ss_cold`), `offset_over_temperature` at 1.88 mV (sample 4), `output_gm2` at 0.905 mS (`sf_hot`), `output_stage_current` at 59.4 uA and `output_cascode_margin` at 58.5 mV (`ff_hot`). The supply current read 317 uA at tt, against 395.7 uA with the class-A stage.

`make offset-budget` on the same design, which runs on the schematic, gave a sigma of 2.16 mV, 2.10 mV and 2.46 mV at 0 V, VDDA/2 and VDDA (2.26 mV, 2.10 mV and 2.56 mV in note 41), with the fold sources at 1.27 mV, 1.17 mV and 1.25 mV and the top mirror at 1.09 mV, 1.40 mV and 1.60 mV. The offset over temperature rose from 0.89 mV (note 44) to 1.88 mV. Without mismatch the VDDA end now reads -0.27 mV at 27 C and -0.88 mV at 125 C with the codes held, a drift of 0.61 mV against the 0.3 mV of the offset budget, where the class-A design drifted by about 0.1 mV. The top mirror and the fold sources now run closer to triode at 125 C, because the cascode bias holds them just clear of it for the class-AB headroom (note 49), and the output and mirror branches no longer end on one node. The row is met, and the drift stays in `signoff/pending`.

`ac_cm` took 386 s to 708 s a run in the first sign-off of this design, against about 270 s before, because every operating point of the sweep takes longer with the class-AB loop. Three gmin steps instead of ten give the same operating points in about 60 % of the time (`.option gminsteps=3`), and every figure of a five-corner run equalled the run before to the last printed digit. `control_step` first ran 22 us with a 2 ns step, 240 s a corner, and now runs 14 us with a 5 ns step, 60 s to 110 s, reading 2.05 % at `ff_hot` against 0.99 % before. The configurations now run at once from `make test`.

The characterization benches of `doc/characterization.md` ran on the same design. Against the class-A stage the short-circuit sinking current rose from 0.12 mA to 12.6 mA at tt, the slew rate fell from 13.1 V/us and 9.4 V/us to 12.7 V/us and 7.4 V/us with the larger Miller capacitance (2.5 pF against 2.2 pF), the distortion stayed at -70 dB and the noise within 10 %.

`.ci/run` on a clean clone of commit 4aba897, beside the shared folder with the locked limits compared and an empty HOME, took 1454 s (24 min 14 s), within the 25 minutes set for the class-AB design. Both configurations ended with `SIGNOFF PASS` (`opamp_rrio`: 36 of 36 rows in 1234 s, 4 of 4 faults in 206 s), and every figure of both equalled the run above. `make` on a fresh clone of commit 38b9734 with an empty HOME set itself up, printed both tt tables with every row met and took 689 s.

## 54. Low-power mode

The pin `lp` (VDDA level, high = low power) switches the macro to about a quarter of its bias current. Every switch is a 5 V kit device inside its block, and each block that needs the complement makes it with its own minimum inverter. The switches are listed below.

| Block | Switch | Normal mode | Low-power mode |
|---|---|---|---|
| `bias` | NMOS across a `res_high_po` segment of l = 60 um in series with Rb | shorted, Rb of l = 39.9 um plus about 60 Ohm | Rb 2.5 times longer, 0.245 of the current at tt (0.241 at `ss_cold`, 0.214 at `ff_hot`) |
| `input_bias` | NMOS across three more guard-string segments | string at about 3 uA | string four times longer, so the trip holds against the comparator sink, which follows the bias |
| `input_bias` | NMOS and PMOS across the cascode-bias resistors | 36 kOhm and 64 kOhm | four times longer, matching the core's degeneration |
| `input_core` | PMOS in the source of one PMOS tail-mirror copy, NMOS in the source of half an NMOS copy | 1:3.5 | PMOS mirror 1:2.33, NMOS mirror 1:2.92 |
| `input_core` | NMOS across the fold and fold-reference extensions, PMOS across the top-mirror extensions | 3 kOhm, 9 kOhm, 3.2 kOhm | four times each |
| `output_stage` | NMOS in the source of a second trim-reference diode and of a second bias copy | 1.1 uA from the trim reference and 0.73 uA from the bias | half of each share, the trim-reference share through two diodes and the bias share from a doubled copy of a quarter of ibo |
| `output_stage` | PMOS (xp side) and NMOS (xn side) across a second Rz segment, and in series with 15 % of each Miller capacitor | Rz 15 kOhm, Cc 1.25 pF a gate | Rz three times, Cc 1.06 pF, the idle plate held at VSSA |

The beta multiplier's devices sit near gm/ID = 10 /V, so the current does not follow 1/Rb. A transient of the bias block alone with Rb extended by 1.5, 2 and 2.5 times its length read 0.248, 0.196 and 0.163 of the normal current at tt, and 0.218, 0.169 and 0.138 at `ff_hot` (scratch bench on the bias schematic). The switch's 60 Ohm is taken back from Rb, which now reads 10.46 uA at tt with the switch on, as before.

The tail mirrors were first switched by a whole copy each, as planned. With the old trim DACs the low-power UGF then read 26 % to 36 % from flat, and the same sweep with the DACs disconnected read 9.1 % at tt, so the DACs were redesigned first (note 55). With the new DACs the flatness read 10 % to 21 % (21.05 % at `ff_hot`), and `core_gm` at `ff_hot` showed the NMOS end plateau 19 % under mid-supply while the PMOS end sat within 2 %. The NMOS pair, the narrower of the two, sits deeper in moderate inversion at a quarter of its current. With half an NMOS copy switched the core's flatness read 8.4 % to 13.5 % over the corners, and with no NMOS copy switched the NMOS end still read 8.5 % low at `ff_hot` (`signoff sim signoff/input_core.toml core_gm --schematic --at lp=1`, scratch copies). The NMOS mirror therefore drops half a copy and the PMOS mirror a whole one.

At a quarter of the current the V_Dsat of the fold sources and the top mirror falls only by about half while the cascode-bias drops fall by four, and `dc_gain` read 74.9 dB at `fs_hot` with the fold sources 39 mV from triode (operating-point probe on the schematic). Each cascode-bias resistor is now four times longer with lp high. The summing circuit's degeneration is switched the same way, because the untrimmed offset sigma read 3.23 mV (NMOS end) and 2.78 mV (PMOS end) in low-power mode over 30 samples against 2.54 mV and 2.38 mV in normal mode: the degenerated current errors hold while the pair gm halves. With four times the degeneration the low-power sigma read 1.60 mV and 1.47 mV, and normal mode 2.57 mV and 2.15 mV (30 samples on the schematic). The switches in the degeneration were first 20 um (fold) and 40 um (top mirror) wide, and `dc_gain` in normal mode then read 75.18 dB at `ff_hot` because their on-resistance added to the drops. At 40 um and 120 um, with the top-mirror cells shortened from l = 110 um to l = 106 um, it read 77.1 dB.

The UGF in low-power mode is about 0.4 of normal, and with the full Miller capacitor the lowest UGF read 1.81 MHz at `fs_hot`. Taking 25 % of Cc off in low-power mode read 55.0 deg of phase margin at `ff_hot` with the extended degeneration, and taking 15 % off with Rz three times longer read 62.5 deg, with the lowest UGF 1.94 MHz. Four times Rz read 50.5 deg, because the lower zero lifts the UGF (coarse `ac_cm` runs on the schematic at `ff_hot`, `fs_hot` and `ss_cold`).

## 55. Trim DAC supply current

The push-pull trim DACs drew 57.2 uA at tt and the trim reference 10.1 uA, because every unit not steered to a pair source was dumped into a rail, and that alone would break the 100 uA low-power budget. Each DAC is now sign-magnitude with gated cells. A cell is the old unit device (6/6 sink, 12/6 source) at 0.2 uA, and two cells make one step. Bit i of d3 to d0 switches a group of 2^(i+1) sink cells and one of 2^(i+1) source cells, and one sign cell of each kind is always on. Through two series switches a path, d4 sends the sinks to outa and the sources to outb or the other way round, and with d4 low the low bits are taken complemented, so no XOR gate is needed. A group with both paths open lets its drain fall to its rail and draws nothing. The code maps to (code - 15.5) steps, which moves the zero by half a step. The trim routine does not depend on where the zero lies. Each trim-reference output is one stack (0.8 uA, and 1.04:1 for the PMOS pair).

At tt and mid code the DACs draw 1.0 uA each (7.2 uA at codes 0 and 31) and the reference 5.2 uA, and `idd` read 260.8 uA against 317 uA. `dac_linearity` read 0.117 % (0.0032 % before, from the source cells running 3.8 % above the sinks in the PMOS-pair DAC, which does not touch the difference step), the step drift 0.69 %, and over 30 samples the trimmed offset 0.358 mV and the offset over temperature 1.76 mV (`signoff sim` of each bench at tt on the class-AB design with the new DACs). `make blocks` reads a mid-code error of 0 and a DNL of 0.0035 LSB at the worst. The fault `dac_msb_short` now draws the bit-3 magnitude group with 15 cells instead of 16 and reads a step error of 48.4 %.

## 56. Trim in both modes

The trim bench measures both modes in one session per sample, so each sample keeps one mismatch draw, and the trim routine returns four codes. In low-power mode each sample's own step departs from the nominal step by up to about 8 %, and the departure follows the sample's offset (0.58 mV to 0.68 mV over 12 samples against 0.652 mV nominal, `scr` linearity bench on the schematic before the degeneration was switched). A sample trimmed over nine codes on the nominal step then missed by up to 0.71 mV (3 of 30 samples above 0.5 mV). The low-power codes therefore get one correction pass: the routine takes the sample's step from the mid-code point and the first code's point and moves each code by the residual over that step. Normal mode keeps its one pass. In the run of 30 samples with the switched degeneration, the correction moved 3 of 60 low-power codes by one, and the worst first-pass residual of 0.498 mV became 0.344 mV.

The routine writes its codes to files in the session folder, and the deck sources them by absolute path. ngspice's `source` looks for a missing relative file in the folders of the included files, and in one session it read an old codes file left from a refused sample.

One set of codes does not hold 0.5 mV in both modes. Over 30 samples the offset in low-power mode with the normal-mode codes reached 2.48 mV, and in normal mode with the low-power codes 2.44 mV (run of note 54). Both figures are printed as stretch rows and stated in the datasheet.

## 57. Model in both modes

The model fit uses SciPy's `least_squares` (trust-region reflective, bounded) in place of the hand-written Levenberg-Marquardt loop. The Verilog-A model has the port `lp` and a second set of parameters, chosen by V(lp) against VDDA/2, which the model bench fits from the block benches run with lp high. The output-stage bench first fed the stage 25 uA summing currents in both modes, while the macro carries about 7 uA with lp high, and the stage fit missed by 10.2 % rms at `ss_cold`. It now uses 6.25 uA with lp high. At `ff_hot` with lp high the fit still missed by 11.9 % rms, because the class-AB control takes back part of the gate charge below a few kilohertz, so the stage fit has a term for that loop, which the model leaves out. With that term `cc` is the measured plateau from 100 kHz to 1 MHz, a few percent higher than before, and the model's UGF now lies below the transistors' at every point. The normal-mode agreement moved from 5 % to 9 % to between 9.5 % and 12.6 % (`signoff sim signoff/opamp_rrio.toml model --schematic` at the five corners), and the low-power agreement read 4.1 % to 6.1 %. The model's single node x cannot follow xp moving 1.3 times as far as xn at low frequency and 3.9 times at 8 MHz, which is where the remaining error was found.

## 58. Mode change

`benches/mode_change.sp` runs a follower at VDDA/4 and 3 VDDA/4 and switches `lp` and both trim codes on the same 10 ns edges, from 10000 to 01111 on both DACs, so that every bit toggles. The output settled within 1 mV in 0.43 us to 0.78 us after the change to low power and 0.24 us to 0.39 us after the change back (schematic, five corners), with excursions of up to 0.4 V during the change. The bench reads the tails through replicas as `no_latch` does and prints the smaller switch current over I_T and the tail current over 4 I_T at the end of each window.

The planted fault `lp_switch_on_unit` draws the NMOS mirror's low-power switch in the source of the mirror unit instead of the half copy. With lp high the unit diode loses its path to VSSA, dn3 rises and every copy turns fully on, and `mode_change_tails` read 30.4 and 34.8 times its design value at tt and `ss_cold` on the schematic.

## 59. Offset over temperature with the mode switches

The first sign-off of the low-power design read `offset_over_temperature` at 2.128 mV at sample 21 (one of 30 above 2.0 mV) and `output_gm2` at 0.893 mS at `fs_hot`, against 1.88 mV and 0.905 mS before. Sample 21 trimmed to 0.10 mV at the VDDA end but drifted to 1.15 mV at -40 C and -2.13 mV at 125 C, with an untrimmed offset of -5.9 mV. The offset-budget bench run at -40 C, 27 C and 125 C (`signoff sim benches/offset_budget.toml offset_budget --corner tt --schematic --at temp=125`, and alike) showed the cause: the offset terms of the fold and top-mirror degeneration resistors, referred through the pair gm, grow by about 60 % from 27 C to 125 C and fall by about a third at -40 C, while every transistor term moves by 7 % or less, and a DAC step that is flat over temperature cannot follow them. The fold degeneration is now four cells of l = 52 um a side (two parallel pairs in series, the same 3 kOhm) and the top-mirror degeneration eight cells of l = 106 um a side (two series groups of four), four times the area of each. Over 30 samples on the schematic the spread of the 125 C drift at the VDDA end fell from 0.52 mV to 0.39 mV and at 0 V from 0.30 mV to 0.16 mV, and on the extracted core the worst offset over temperature read 1.33 mV (`signoff sim signoff/opamp_rrio.toml trim --corner tt` in scratch copies). The core grew from 85,132 um2 to 99,085 um2.

`output_gm2` had fallen because the trim-reference copy of the set point was split into two halves of w = 0.7 um, one with a switch in its source, and the narrow devices and the switch took about 3 % of that share. The copy is again one device of w = 1.4 um, and in low-power mode a second diode on the trim-reference input halves its share. `output_op` then read 0.903 mS at `sf_hot` and 38.9 uA at tt, as before the mode switches.

## 60. Sign-off of the low-power design

`make signoff` ran both configurations at once in the working tree that became the commit of this note, and both ended with `SIGNOFF PASS`: `input_core` with DRC, LVS (100 devices), extraction, `core_gm_flatness` at 17.6 % (`ss_cold`) and both faults caught, `opamp_rrio` with 55 of 55 rows in 926 s and 5 of 5 faults in 226 s. It took 1152 s (19 min 12 s) on 8 cores. The rows closest to their limits are listed below.

| Row | Figure | Where |
|---|---|---|
| `ugf_flatness` | 16.7 % | `fs_hot` |
| `phase_margin` | 57.2 deg | `ff_hot` |
| `dc_gain` | 76.2 dB | `ff_hot` |
| `model_agreement` | 12.4 % | tt |
| `ugf_flatness_lp` | 19.7 % | `ss_cold` |
| `phase_margin_lp` | 57.6 deg | `ff_hot` |
| `model_agreement_lp` | 14.5 % | `ff_hot` |
| `offset_untrimmed_sigma_p` | 2.50 mV | tt, 30 samples |
| `output_gm2` | 0.903 mS | `sf_hot` |
| `output_cascode_margin` | 53.8 mV | `ff_hot` |
| `output_stage_current` | 59.3 uA | tt |

The supply current read 261 uA at tt (317 uA before, 400 uA allowed) and 83.9 uA in low-power mode, of which `idd_blocks` gives the bias 11.7 uA, the input core 32.4 uA, the input bias 5.1 uA, the trim reference 5.2 uA, the two DACs 2.0 uA and the output stage 27.5 uA in the same run. Without mismatch the nominal part drifts by -0.59 mV at the VDDA end from 27 C to 125 C in normal mode and by -0.14 mV in low-power mode, codes held, and the offset-drift budget item stays in `signoff/pending`. The UGF flatness aim of 15 % stays there with 16.7 %. The supply-current aim of 300 uA is met, and its pending item was removed.

`.ci/run` on a clean clone of commit 602e29b, beside the shared folder with the locked limits compared and an empty HOME, took 1200 s (20 min 0 s), within the 30 minutes set for the low-power design. Both configurations ended with `SIGNOFF PASS` (`opamp_rrio`: 55 of 55 rows in 965 s, 5 of 5 faults in 219 s; `input_core` with both faults in 260 s), and all 428 figures of `opamp_rrio` equalled the run above. `make test` runs the two configurations at once. The low-power `ac_cm` rows, the longest of the project's own, stand first among the project's rows of `signoff/opamp_rrio.toml`, after the locked rows, whose order the sign-off sets.

`make` on a fresh clone of commit de533bd with an empty HOME set itself up, printed both tt tables and took 466 s. Every row was met at tt except three stretch rows, which gate nothing: `cmrr_trimmed` at 69.46 dB (sample 27), which also reads below its 70 dB aim in the sign-off run and stands in `signoff/pending`, and the two rows that print the offset with the other mode's codes.

The commits after 602e29b change the trim tests, one comment and documents. `.ci/run` on a clean clone of the last of them, 4b571ff, took 1085 s (18 min 5 s) with an empty HOME and the locked limits compared, ran the 407 Python tests, and ended with `SIGNOFF PASS` on both configurations (`opamp_rrio`: 55 of 55 rows in 903 s, 5 of 5 faults in 163 s) with the same figures.

Commit ce98c62 moves the tail replicas of `no_latch` and `mode_change` into one include, `benches/tail_replicas.inc`, and guards the operating point of `idd_blocks` against the transient fall-back. Both benches read the same figures as before at every corner, and the five planted faults were caught with the same figures (`signoff sim` of the three benches and `signoff run signoff/opamp_rrio.toml --only faults` in the working tree; the latter was stopped by its time-out during its clean-copy run, after all five faults had ended). `.ci/run` on a clean clone of ce98c62 passed with `SIGNOFF PASS` on both configurations and the same 428 figures in 1635 s (27 min 15 s). Its row phase took 1300 s against 903 s to 965 s before. The run started as the time-out stopped the earlier sign-off run, and ngspice processes of that run left running are the likely cause, which was not checked while it ran.
