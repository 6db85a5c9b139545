# opamp_rrio: trimmed rail-to-rail operational amplifier

## 1. Description

`opamp_rrio` is a two-stage CMOS operational amplifier on SKY130 5 V devices for the analog front end of a microcontroller. It takes inputs from ground to VDDA, drives its output to within 50 mV of either rail into 10 pF in parallel with 50 kOhm, and runs from 3.0 V to 3.6 V over -40 C to 125 C. It buffers pins and drives the on-chip ADC and comparator inputs.

The input stage holds its transconductance constant over the whole common-mode range. An NMOS and a PMOS pair are placed in parallel, and two current switches with two 1:3 tail mirrors give the remaining pair about four times its tail current whenever the other pair is switched off near a rail. The unity-gain frequency therefore stays within 20 % of its mid-supply value from 0 V to VDDA, and the bandwidth is not lost at the rails. Each pair has its own 5-bit trim DAC, which acts only while that pair conducts, so trimming each pair at its own end also removes the offset step where the pairs hand over. The trim codes are static pins, and the macro contains no logic. The output stage is class AB with feedback bias control: a minimum selector holds the smaller of the push and pull currents at a set value, so the stage idles at about 39 uA a device and sources or sinks 1 mA within 0.25 V of either rail. A static pin `lp` selects a low-power mode, in which the macro draws about a third of its normal supply current with about half its bandwidth (section 5).

The block diagram is shown below.

```
            +-------------------------------------------------------------+
  inp ------+--> NMOS pair --+      folded-cascode  xp  +--> class-AB ----+---- out
  inn ------+--> PMOS pair --+----> summing circuit ----+    output stage |
            |      |   |             ^        ^      xn   (2 Cc, 2 Rz) --+
            |  switches, 1:3 mirrors |        |                          |
            |  guard, cross inhibit  |        |                          |
            |      |   |             |        |                          |
            |  pair sources <-- trim_dac_n  trim_dac_p <-- trim_reference |
            |                        ^        ^                          |
            |            trimn4..0 --+        +-- trimp4..0              |
            |                                                            |
            |  bias: beta multiplier and start-up --> every block        |
            +-------------------------------------------------------------+
```

The macro is made of the blocks in the next table. Only `input_core` is drawn; the others are simulated from their SPICE netlists in every figure of this datasheet.

| Block | Contents |
|---|---|
| `bias` | beta multiplier with `res_high_po`, start-up, 10 uA, 5 uA and 2.5 uA outputs |
| `input_core` | both pairs with their source degeneration, the current switches, the 1:3 mirrors and the folded-cascode summing circuit, whose output branch ends at the two output gates xp and xn (drawn) |
| `input_bias` | switch references, supply guard, cross inhibit, cascode bias |
| `trim_reference` | unit current V0/R from a PNP current-mode bandgap, with its own start-up, and part of the output stage's set point |
| `trim_dac_n`, `trim_dac_p` | 5-bit sign-magnitude DACs with gated cells into each pair's degenerated sources |
| `output_stage` | common-source PMOS and NMOS output devices, floating class-AB control in both summing branches, minimum selector and control amplifier, a Miller capacitor with series zero resistor from each gate |

## 2. Ports

The ports are listed in the order of the subcircuit.

| Port | Direction | Description |
|---|---|---|
| `vdda` | supply | 3.0 V to 3.6 V |
| `vssa` | supply | ground |
| `inp`, `inn` | input | 0 V to VDDA |
| `out` | output | rail-to-rail |
| `trimp4` to `trimp0` | input | PMOS-pair trim code, static CMOS levels referred to VDDA, bit 4 the MSB |
| `trimn4` to `trimn0` | input | NMOS-pair trim code, same levels |
| `lp` | input | low-power mode, static CMOS level referred to VDDA, high for low power |

## 3. Operating conditions

The figures of section 4 hold under the conditions below.

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDDA | 3.0 | 3.3 | 3.6 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Input common mode | 0 | | VDDA | V |
| Load | | 10 pF in parallel with 50 kOhm to VDDA/2 | | |
| Source resistance at each input | | 1 | | kOhm |
| Trim code, each pair | 0 | 16 | 31 | |

The five corners of the sign-off are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, res and cap low), ff_hot (3.6 V, 125 C, res and cap low), sf_hot and fs_hot (3.0 V, 125 C, res and cap high). In the kit's models `sf` makes the NMOS fast and the PMOS slow.

## 4. Electrical characteristics

The table below gives every row of the sign-off with its condition and limit. Min, Typ and Max are taken over the five corners of section 3 (Typ at tt) or, for the offset rows, over the 30 fixed-seed mismatch samples at tt (Typ the median). Worst at names the corner or sample closest to the limit. Every figure comes from the sign-off run of design note 60 (`make signoff` on the low-power design, both configurations `SIGNOFF PASS`), with `input_core` simulated from its extracted layout and every other block from its schematic. Rows ending in `_lp` run with `lp` high. `model_agreement` compares the Verilog-A model, with its parameters from block benches, against that netlist. The table was typed out from that run's `values.csv` by `plots/characteristics.py` (`make characteristics`).

| Row | Condition | Limit | Min | Typ | Max | Unit | Worst at | From |
|---|---|---|---|---|---|---|---|---|
| `ugf_flatness` | worst deviation of the unity-gain frequency from its mid-supply value, common mode 0 V to VDDA, extracted core | <= 20 | 9.82 | 9.82 | 16.7 | % | fs_hot | extracted core |
| `ugf_min` | lowest unity-gain frequency, common mode 0 V to VDDA, extracted core | >= 3 | 3.43 | 4.69 | 5.99 | MHz | sf_hot | extracted core |
| `phase_margin` | lowest phase margin of the unity-gain loop, common mode 0 V to VDDA, extracted core | >= 55 | 57.2 | 64.4 | 69.3 | deg | ff_hot | extracted core |
| `dc_gain` | lowest open-loop DC gain, common mode 0 V to VDDA | >= 75 | 76.2 | 87.9 | 90.7 | dB | ff_hot | extracted core |
| `offset_trimmed` | worst absolute offset at 0 V and VDDA common mode after trim, 27 C | <= 0.5 | 0.102 | 0.237 | 0.372 | mV | tt sample 27 | extracted core |
| `offset_over_temperature` | worst absolute offset at 0 V and VDDA common mode at -40 C and 125 C, codes found at 27 C held | <= 2.0 | 0.268 | 0.624 | 1.33 | mV | tt sample 7 | extracted core |
| `offset_untrimmed` | worst absolute offset at 0 V and VDDA common mode at mid code, reported | reported, stretch | 0.16 | 1.85 | 6.99 | mV | tt sample 2 | extracted core |
| `cmrr_trimmed` | common-mode rejection over 0 V to VDDA after trim | >= 70, stretch | 69.5 | 78.6 | 90.8 | dB | tt sample 27 | extracted core |
| `swing_low` | lowest output into 10 pF and 50 kOhm to VDDA/2 | <= 150 | 1.54 | 1.99 | 2.95 | mV | fs_hot | extracted core |
| `swing_high` | VDDA less the highest output into 10 pF and 50 kOhm to VDDA/2 | <= 150 | 2.26 | 2.75 | 3.76 | mV | sf_hot | extracted core |
| `supply_current` | quiescent supply current from a transient, output held at VDDA/2, worst of 0 V, VDDA/2 and VDDA common mode | <= 400 | 261 | 261 | 261 | uA | tt | extracted core |
| `follower` | unity-gain follower, 1 ms input ramp from 0 V to VDDA, worst error for outputs 0.2 V to VDDA - 0.2 V | <= 5 | 0.403 | 0.444 | 0.513 | mV | ff_hot | extracted core |
| `settling` | unity-gain follower, 1 V step up and down, time to stay within 1 mV | <= 1.0 | 0.447 | 0.447 | 0.447 | us | tt | extracted core |
| `startup` | unity-gain followers with inputs at VDDA/4 and 3 VDDA/4, worst output error after a 1 ms supply ramp from 0 V | <= 10 | 0.249 | 0.313 | 0.615 | mV | ff_hot | extracted core |
| `model_agreement` | Verilog-A model against transistors, unity-gain frequency at 0 V, VDDA/2 and VDDA common mode | <= 15 | 11.2 | 12.4 | 12.4 | % | tt | model and extracted core |
| `ugf_flatness_lp` | low-power mode: largest deviation of the UGF over 0 V to VDDA from its mid-supply value | <= 20 | 6.7 | 12 | 19.7 | % | ss_cold lp=1 | extracted core |
| `ugf_min_lp` | low-power mode: lowest UGF over 0 V to VDDA | >= 1.5 | 1.92 | 2.38 | 3.12 | MHz | fs_hot lp=1 | extracted core |
| `phase_margin_lp` | low-power mode: lowest phase margin over 0 V to VDDA | >= 55 | 57.6 | 66.4 | 70.3 | deg | ff_hot lp=1 | extracted core |
| `dc_gain_lp` | low-power mode: lowest DC gain over 0 V to VDDA | >= 75 | 83.1 | 91.8 | 94 | dB | fs_hot lp=1 | extracted core |
| `offset_trimmed_lp` | low-power mode with its own codes: worse of the NMOS pair at VDDA and the PMOS pair at 0 V, 27 C | <= 0.5 | 0.0672 | 0.232 | 0.323 | mV | tt sample 6 | extracted core |
| `offset_over_temperature_lp` | low-power mode, its codes held: worst offset at -40 C and 125 C at both ends | <= 2.0 | 0.128 | 0.313 | 0.878 | mV | tt sample 13 | extracted core |
| `offset_untrimmed_sigma_n` | sigma of the mid-code offset at VDDA, so that the worst of 30 samples stays inside the span's 9.75 mV side | <= 2.6 | 2.28 | 2.28 | 2.28 | mV | tt, sigma of 30 samples | extracted core |
| `offset_untrimmed_sigma_p` | sigma of the mid-code offset at 0 V | <= 2.6 | 2.5 | 2.5 | 2.5 | mV | tt, sigma of 30 samples | extracted core |
| `offset_untrimmed_sigma_n_lp` | low-power mode: sigma of the mid-code offset at VDDA | <= 2.6 | 1.52 | 1.52 | 1.52 | mV | tt, sigma of 30 samples | extracted core |
| `offset_untrimmed_sigma_p_lp` | low-power mode: sigma of the mid-code offset at 0 V | <= 2.6 | 1.82 | 1.82 | 1.82 | mV | tt, sigma of 30 samples | extracted core |
| `offset_other_codes_lp` | low-power mode with the normal-mode codes, worse end, which the datasheet states | <= 0.5, stretch | 0.15 | 0.817 | 2.73 | mV | tt sample 27 | extracted core |
| `offset_other_codes` | normal mode with the low-power codes, worse end, which the datasheet states | <= 0.5, stretch | 0.161 | 0.733 | 2.67 | mV | tt sample 27 | extracted core |
| `model_agreement_lp` | low-power mode: largest UGF error of the model against the transistors at 0 V, VDDA/2 and VDDA | <= 15 | 6.75 | 6.75 | 14.5 | % | ff_hot lp=1 | model and extracted core |
| `swing_low_lp` | low-power mode: lowest output into the stated load | <= 150 | 1.51 | 1.96 | 2.87 | mV | fs_hot lp=1 | extracted core |
| `swing_high_lp` | low-power mode: VDDA less the highest output into the stated load | <= 150 | 2.23 | 2.71 | 3.67 | mV | sf_hot lp=1 | extracted core |
| `supply_current_lp` | low-power mode: supply current from a transient, worst of 0 V, VDDA/2 and VDDA common mode | <= 100 | 83.9 | 83.9 | 83.9 | uA | tt lp=1 | extracted core |
| `supply_blocks_lp` | low-power mode: sum of the blocks' own supply currents at VDDA common mode, which the bench prints block by block | <= 100 | 83.9 | 83.9 | 83.9 | uA | tt lp=1 | extracted core |
| `mode_change_to_lp` | follower at VDDA/4 and 3 VDDA/4, lp and the codes switched together to low power: time until the output stays within 1 mV | <= 10 | 0.436 | 0.59 | 0.863 | us | sf_hot | extracted core |
| `mode_change_to_normal` | the same, switched back to normal mode | <= 5 | 0.292 | 0.317 | 0.388 | us | fs_hot | extracted core |
| `mode_change_overlap` | smaller of the two switch currents over I_T at the end of each mode window, since the design never lets both conduct | <= 0.1 | 0.000553 | 0.000553 | 0.00212 | x | sf_hot | extracted core |
| `mode_change_tails` | tail currents at the end of each mode window over their largest design value of 4 I_T | <= 1.2 | 0.828 | 0.872 | 0.908 | x | ff_hot | extracted core |
| `no_latch` | input-stage tail currents after a supply ramp from 0 V, inputs at VDDA/2, over their largest design value of 4 I_T | <= 1.2 | 0.253 | 0.253 | 0.404 | x | ss_cold | extracted core |
| `no_switch_overlap` | smaller of the two switch currents over I_T after the same ramp, since the design never lets both conduct | <= 0.1 | 0.000294 | 0.000294 | 0.0146 | x | sf_hot | extracted core |
| `ugf_flatness_3v0` | UGF deviation over 0 V to VDDA at 3.0 V, so the supply guard must stay off at the lowest supply | <= 20 | 11.1 | 11.1 | 12.8 | % | ff_hot vdd=3.0 | extracted core |
| `large_step` | follower steps between 0.15 V and VDDA - 0.15 V, up and down, time after which the output stays within 1 mV of its final value until the next step | <= 1.5 | 0.633 | 0.864 | 0.864 | us | fs_hot | extracted core |
| `trim_reference_start` | trim reference current 0.2 ms after a 1 ms supply ramp over its operating-point value, from the voltage across R2; a dead reference reads 0 and a 10 % error would use the whole step-drift budget | >= 0.9, <= 1.1 | 1 | 1 | 1 | x | ff_hot | extracted core |
| `dac_linearity` | worst step of either trim DAC between neighbouring codes against its mean step over the 31 steps, at the pair's own end, without mismatch | <= 10 | 0.119 | 0.119 | 0.119 | % | tt | extracted core |
| `trim_step_drift` | worst change of either DAC step at -40 C and 125 C against its 27 C value, codes 0 and 31, without mismatch | <= 10 | 0.689 | 0.689 | 0.689 | % | tt | extracted core |
| `pair_gmid` | gm/ID of one NMOS pair device at its mid-supply current, so that four times the tail current doubles the pair's gm | <= 10 | 4.16 | 7.35 | 9.54 | /V | ss_cold | extracted core |
| `pair_gmid_p` | gm/ID of one PMOS pair device at its mid-supply current | <= 10 | 4.84 | 7.97 | 9.71 | /V | ss_cold | extracted core |
| `stage_headroom` | V_GS,n + V_SG,p of the pairs to their tail nodes, degeneration included, plus both tails' V_Dsat, at mid-supply, so the two switches stay apart at 3.0 V | <= 2.75 | 2.72 | 2.72 | 2.72 | V | ss_cold | extracted core |
| `output_quiescent_min` | smaller of the two output devices' quiescent currents, follower at VDDA/2 | >= 30 | 38.9 | 38.9 | 38.9 | uA | tt | extracted core |
| `output_quiescent_max` | larger of the two output devices' quiescent currents, follower at VDDA/2 | <= 40 | 38.9 | 38.9 | 38.9 | uA | tt | extracted core |
| `output_quiescent_low` | smaller output quiescent current, at least 0.6 times the 39 uA design value at tt | >= 23.4 | 36.7 | 38.9 | 57.7 | uA | sf_hot | extracted core |
| `output_quiescent_high` | larger output quiescent current, at most 1.6 times the 39 uA design value at tt | <= 62.4 | 36.7 | 38.9 | 57.7 | uA | ff_hot | extracted core |
| `output_gm2` | gm of both output devices together at the quiescent point, which sets the second pole with 10 pF | >= 0.9 | 0.903 | 1.2 | 1.6 | mS | sf_hot | extracted core |
| `output_stage_current` | current that the output stage and its control draw from VDDA, its two reference inputs included, follower at VDDA/2 | <= 60 | 59.3 | 59.3 | 59.3 | uA | tt | extracted core |
| `output_cascode_margin` | smallest V_DS - V_Dsat of the output-branch cascodes, follower output at 0.15 V and at VDDA - 0.15 V | >= 50 | 53.8 | 519 | 729 | mV | ff_hot | extracted core |
| `output_cascode_margin_3v0` | the same margin at 3.0 V, where the fast hot devices leave the least room under the output gates | >= 50 | 108 | 108 | 108 | mV | ff_hot vdd=3.0 | extracted core |
| `output_drive_source` | VDDA less the output with 1 mA drawn from it, 100 mV input overdrive | <= 250 | 77.8 | 85.7 | 131 | mV | sf_hot | extracted core |
| `output_drive_sink` | output with 1 mA pushed into it, 100 mV input overdrive | <= 250 | 52.7 | 62 | 103 | mV | fs_hot | extracted core |
| `push_pull_min` | smaller of push and pull during the follower ramp, outputs 0.2 V to VDDA - 0.2 V, over their value at VDDA/2 | >= 20 | 77.5 | 84 | 87.8 | % | fs_hot | extracted core |
| `control_overshoot` | overshoot of the quiescent current beyond its new value after a step of the class-AB set point by a quarter, up and down, as a share of the step | <= 5 | 0 | 0.746 | 2.26 | % | ff_hot | extracted core |
| `follower_thd` | follower distortion at 10 kHz, 0.3 V to VDDA - 0.3 V into the stated load, harmonics 2 to 20 | <= -60 | -70.1 | -70.1 | -70.1 | dB | tt | extracted core |
| `core_gm_flatness` | worst deviation of the input core's transconductance into the output gates xp and xn from its mid-supply value, common mode 0 V to VDDA | <= 20 | 10.9 | 10.9 | 17.6 | % | ss_cold | extracted core |

## 5. Low-power mode

With `lp` high the beta multiplier's resistor is 2.5 times longer, so every bias-fed block runs at about a quarter of its current, and the trim reference keeps its own. The supply guard's string, the cascode bias resistors and the summing circuit's degeneration are four times longer, so their drops hold. The PMOS tail mirror drops one of its three copies and the NMOS mirror half of one, the output stage's set point halves, Rz triples and 15 % of each Miller capacitor is switched out. The table below compares both modes on the same run as section 4, at the same corners and samples. The mode can be changed while the amplifier runs, together with its trim codes.

| Quantity | Condition | lp low | lp high | Unit |
|---|---|---|---|---|
| Supply current | tt, worst of 0 V, VDDA/2 and VDDA common mode | 261 | 83.9 | uA |
| Unity-gain frequency at VDDA/2 | tt | 5.20 | 2.70 | MHz |
| Lowest unity-gain frequency | every corner, 0 V to VDDA | 3.43 | 1.92 | MHz |
| UGF flatness | every corner, 0 V to VDDA | 16.7 | 19.7 | % |
| Lowest phase margin | every corner, 0 V to VDDA | 57.2 | 57.6 | deg |
| Lowest DC gain | every corner, 0 V to VDDA | 76.2 | 83.1 | dB |
| Output swing, low / high | every corner, stated load | 2.95 / 3.76 | 2.87 / 3.67 | mV |
| Output quiescent current, each device | tt | 38.9 | 20.1 | uA |
| Offset after trim, own codes | 30 samples, 27 C | 0.372 | 0.323 | mV |
| Offset over temperature, own codes | 30 samples, -40 C and 125 C | 1.33 | 0.878 | mV |
| Untrimmed offset sigma, VDDA / 0 V end | 30 samples | 2.28 / 2.50 | 1.52 / 1.82 | mV |
| Offset with the other mode's codes | 30 samples, 27 C | 2.67 | 2.73 | mV |
| Trim step, NMOS / PMOS pair | tt, 27 C, no mismatch | 0.652 / 0.658 | 0.661 / 0.653 | mV |
| Model agreement | every corner | 12.4 | 14.5 | % |
| Input noise density, 1 kHz / 10 kHz | tt, follower | 142 / 69.7 | 116 / 73.0 | nV/sqrt(Hz) |
| PSRR, 10 kHz | tt, follower | 58.4 | 52.4 | dB |
| Slew rate, rising / falling | tt, 0.5 V to 2.8 V | 7.67 / 6.68 | 2.80 / 2.24 | V/us |
| Follower THD, 10 kHz | tt, 0.3 V to 3.0 V | -70.1 | -67.4 | dB |

A follower at VDDA/4 and 3 VDDA/4 with `lp` and both code sets switched on the same edge settles within 1 mV in at most 0.86 us into low-power mode and 0.39 us back, at every corner, and neither tail latches (rows `mode_change_to_lp`, `mode_change_to_normal`, `mode_change_overlap` and `mode_change_tails`). In low-power mode the blocks draw 11.7 uA (bias), 32.4 uA (input core), 5.1 uA (input bias), 5.2 uA (trim reference), 2.0 uA (both DACs) and 27.5 uA (output stage) at tt. The output quiescent current comes from `signoff sim signoff/opamp_rrio.toml output_op --corner tt --at lp=1` on the same design, and the noise, PSRR, slew and THD figures from `make characterize` (`doc/characterization.md`, section 8).

## 6. Trim

Each pair is trimmed at its own end of the common-mode range in each mode, with the output held at VDDA/2 in the fixture of section 4. The register bank holds a pair of codes for each mode and drives the pair that belongs to the state of `lp`.

1. Set all codes to 16 (10000).
2. In each mode, measure the input offset with the common mode at 0 V (PMOS pair, `vos_p_mv`, `vos_p_lp_mv`) and at VDDA (NMOS pair, `vos_n_mv`, `vos_n_lp_mv`). The offset is V(inp) - V(inn) that holds the output at VDDA/2, in mV, as the project's trim bench measures it; in that sense it rises with the code, and the steps of step 3 are positive. A follower's error, out - in, is its negative: enter it with its sign changed, or the routine moves each code the wrong way.
3. Take the nominal step of each DAC in each mode from characterisation (0.652 mV and 0.658 mV in normal mode, 0.661 mV and 0.653 mV in low-power mode, at 27 C), or measure it as the offset change between codes 0 and 31 divided by 31.
4. Run the trim routine, which returns four codes:

```
python3 -m trim --measured measured.txt
```

where `measured.txt` holds the eight lines `vos_n_mv`, `vos_p_mv`, `step_n_mv`, `step_p_mv` and the same names with `_lp` before `_mv`, each as `name = value`. For each pair and mode the routine picks the code nearest to 16 - vos/step, which leaves the smaller residual, assuming only that the offset is linear in the code with the given step. It refuses an offset that no code can correct (about -9.9 mV to +10.1 mV with 0.65 mV steps), a step of implausible size and an unreadable line.
5. Apply the low-power codes in low-power mode and measure both offsets again (`trimmed_n_lp_mv`, `trimmed_p_lp_mv`), then run the routine a second time with those figures and the first codes in a second file:

```
python3 -m trim --measured measured.txt --first-pass first_pass.txt
```

It takes each pair's own low-power step from the two measured points and moves the code by the residual over that step. A sample's step in low-power mode departs from the nominal step by up to about 8 %, which over nine codes or more can leave more than 0.5 mV.
6. Store the four codes. They are held from then on, and in each mode the offset stays within that mode's over-temperature figure.

The offset with the other mode's codes is not trimmed: over the 30 samples it reached 2.73 mV in low-power mode with the normal-mode codes and 2.67 mV in normal mode with the low-power codes (stretch rows `offset_other_codes_lp` and `offset_other_codes`).

## 7. Application notes

**Driving the ADC.** As a unity-gain follower into the 10 pF sampling load, a 1 V step settles to within 1 mV in 0.45 us at tt, and a step between 0.15 V and VDDA - 0.15 V in at most 0.86 us at the worst corner. Give the ADC an acquisition time of at least 1.5 us after a full-scale input change. When a discharged 5 pF sampling capacitor is connected to the follower's output through a transmission gate, the output is back within 1 mV of its settled value after 291 ns at VDDA/4, 160 ns at VDDA/2 and 132 ns at 3 VDDA/4 at tt with `lp` low, and after 275, 328 and 315 ns with `lp` high (`make characterize` on the working tree of design note 60, characterization, section 8). At `ss_cold` and `ff_hot` the same fixture gave at most 258 ns, but on the class-AB design before the low-power mode (the corner run of characterization, section 4, on the working tree of design note 53); it has not been run at those corners on the present design.

**Input range and drive.** The follower error stays below 0.9 mV for outputs from 0.2 V to VDDA - 0.2 V at every corner. The output reaches within 3 mV of ground and 4 mV of VDDA into the stated load, and it sources or sinks 1 mA within 131 mV of either rail at every corner. Into a short it delivers about 12.8 mA (sourcing) and 12.6 mA (sinking) at tt. The smaller of the two output currents stays at 77 % or more of its quiescent value over a full follower ramp, and the follower's distortion at 10 kHz, 0.3 V to VDDA - 0.3 V, is -70 dB.

**Comparators.** The input offset after trim and the offset over temperature with the codes held are figures of the two ends of the range, where the trim acts (rows `offset_trimmed`, `offset_over_temperature` and their `_lp` rows in section 4). Inside the range the trim does not hold the offset to those figures: there the offset after trim moves by up to VDDA over the CMRR after trim, which is 69.5 dB at tt, 27 C and 3.3 V in the run of section 4 (row `cmrr_trimmed`, a stretch row listed as missed, worst at sample 27, measured in normal mode only), or about 1.1 mV. A comparator threshold set inside the range carries that error as well.

**Supply.** The macro starts from a supply ramp of 1 ms from 0 V at every corner with its own bias start-up, and its trim reference starts with it. The quiescent current is 261 uA at tt, of which the output stage with its control draws 59 uA, and 83.9 uA in low-power mode. Its rejection of supply ripple is 98 dB at 100 Hz, 59 dB at 10 kHz, 39 dB at 100 kHz and 19 dB at 1 MHz in a follower at tt, and the input-referred noise is 143, 71 and 55 nV/sqrt(Hz) at 1, 10 and 100 kHz (estimates of the devices' noise from `.noise`).

## 8. Layout

`input_core` is drawn by `layout/input_core.py` and checked for DRC (KLayout deck and Magic's full rules), LVS against `spice/input_core.spice` and capacitance extraction by `signoff run signoff/input_core.toml`. Every figure of section 4 simulates the core from that extraction. The NMOS pair sits in an isolated p-well over deep n-well with its body at the common source, the PMOS pair in its own n-well, both cross-coupled in two rows with dummies at the ends. The 1:3 mirrors are interdigitated about their unit, the top mirror and the fold sources are common-centroid, and each pair's degeneration resistors are interleaved. The pairs are long devices (NMOS 13.6/8.2, PMOS 33/7) in strong inversion, drawn as four fingers a side. The low-power switches sit at the ends of the mirror and tail rows, and the low-power degeneration extensions in their own resistor row. The block measures 319.4 um by 310.3 um (99,085 um2 in the LVS check). The macro's area, estimated from its netlists with the undrawn blocks at four times their device area, is 0.218 mm2 (`doc/characterization.md`, section 8).

![input_core layout](input_core_layout.png)

## 9. Plots

The plots below are drawn by `make plots` from the figures that the benches print, on the extracted core, from the sign-off run of section 4 and the bode and step benches of `benches/plots.toml` run on the same design.

![UGF and phase margin over the common mode](ugf_pm_cm.png)

![Open-loop gain and phase at mid-supply](open_loop.png)

![Offset before and after trim](offset_trim.png)

![Follower step response](follower_step.png)

## 10. Model

`model/opamp_rrio.va` is a behavioural Verilog-A model with the macro's ports, compiled by OpenVAF (`make model`). Its parameters are taken at each corner by the model bench from simulations of the blocks (the input core's gm over the common mode, the admittance at node x, and the output stage with its compensation network), and none from the macro's loop. The two gates of the class-AB stage are one node x in the model. It has the port `lp` and a second parameter set for low-power mode, fitted from the same block benches run with `lp` high. Its unity-gain frequency agrees with the transistors' within 12.4 % at 0 V, VDDA/2 and VDDA at every corner in normal mode and within 14.5 % in low-power mode (worst at tt and at `ff_hot`, in the run of section 4). `model/README.md` gives its equations and parameters.

The model carries the records that CI cannot afford (`doc/records.md`), rerun on the design of section 4 in normal mode. Over 10,000 synthetic parts at tt, drawn from the offsets of the 30 mismatch samples and the spread of the fitted steps and trimmed in one pass by the trim routine, 9,994 met 0.5 mV at both ends, with a median of 0.231 mV and a largest residual of 0.741 mV, and no code was clipped. The six misses combine a large offset with a step far from the nominal one, which the low-power correction pass would take out. The records also give the follower error and the open-loop transfer over the full input and output range at the five corners.
